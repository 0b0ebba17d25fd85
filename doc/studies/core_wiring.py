"""The floorplan figures of the wiring allowance, from the drawn core block and its extraction.

    make layout
    signoff run signoff/vga_fine_sky130.toml --only drc,lvs,pex -j 2
    PYTHONPATH=src python3 doc/studies/core_wiring.py [NETLIST]

NETLIST is the block's extracted netlist, by default signoff's of the run above. It prints each output's drawn figures and extracted load, and the lines of specs/vga_fine.toml's
[kit.sky130A] that the allowance would take. The capacitance per um is that of the drawn output
line alone: a probe of the channel, the block's two lines at their width and clearance PROBE_UM
long inside a substrate ring, which signoff extracts against a schematic of its ports. Each
unit's own output wiring is the rest of the block's load, less the line and the drain straps at
that figure, over the units. Every load counts the part between the outputs twice, as the
differential pole sees it.
"""
import subprocess
import sys
from pathlib import Path

from vastra import report
from vastra.kits import get_kit
from vastra.layout import vga_core_array, vga_unit
from vastra.layout.primitives import Drawing, Rect, guard_ring
from vastra.params import read_params

ROOT = Path(__file__).resolve().parents[2]
PROBE_UM = 100.0
PROBE_CELL = "core_line_probe"


def probe(kit, folder):
    """The extracted load on the pole of each of the probe's lines, per um."""
    d = Drawing(vga_unit.rules_for(kit), PROBE_CELL)
    width, gap = vga_core_array.LINE_WIDTH, vga_core_array.CLEARANCE
    lines = {"OUTN": Rect(0, 0, PROBE_UM, width), "OUTP": Rect(0, width + gap, PROBE_UM,
                                                             2 * width + gap)}
    for net, rect in lines.items():
        d.box("met1", rect)
        d.label("met1_label", net, rect.cx, rect.cy)
    inner = Rect(-gap, -gap, PROBE_UM + gap, 2 * width + 2 * gap)
    outer = guard_ring(d, inner, vga_core_array.RING_WIDTH)
    d.label("met1_label", "VSS", (outer.x0 + inner.x0) / 2, inner.cy)
    folder.mkdir(parents=True, exist_ok=True)
    d.write(folder / f"{PROBE_CELL}.gds")
    schematic = folder / f"{PROBE_CELL}.schematic.spice"
    schematic.write_text(f".subckt {PROBE_CELL} OUTP OUTN VSS\n.ends\n")
    config = folder / f"{PROBE_CELL}.toml"
    config.write_text(f'kind = "analog"\nkit = "{kit.signoff_name}"\n\n[library]\n'
                      f'cells = ["{PROBE_CELL}"]\nlayout = "{folder}/{{cell}}.gds"\n'
                      f'schematic = "{schematic}"\n\n[[cell]]\nname = "{PROBE_CELL}"\n'
                      f'ports = "OUTP OUTN VSS"\n')
    done = subprocess.run(["signoff", "extract", str(config), PROBE_CELL, "--out",
                           str(folder / "out"), "--to", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    netlist = folder / f"{PROBE_CELL}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise SystemExit(f"signoff extract of the probe failed: {done.stdout + done.stderr}")
    loads = report.output_loads(report.capacitors(netlist))
    return {net: loads[net][0] / PROBE_UM for net in loads}


def main(netlist):
    kit = get_kit("sky130A")
    folder = ROOT / "cells" / kit.file_name
    params = read_params(folder / "vga_core.param") | read_params(folder / "vga_counts.param")
    units = sum(int(params[f"cell{index}_units"]) for index in range(vga_core_array.CELLS))
    drawn = vga_core_array.geometry(kit, params)
    loads = report.output_loads(report.capacitors(netlist))
    per_um = probe(kit, ROOT / "build" / "core_wiring")

    print("| output | run | drain straps | heads | gate poly | to everything else | "
          "to the other output | load on the pole |")
    print("|---|---|---|---|---|---|---|---|")
    for net in report.OUTPUTS:
        figures = drawn[net]
        load, total, mutual, _ = loads[net]
        print(f"| {net} | {figures['run_um']:.2f} um | {figures['drop_count']} of "
              f"{figures['drops_um']:.2f} um | {figures['head_count']} | "
              f"{figures['gate_poly_um']:.2f} um | {total * 1e15:.2f} fF | "
              f"{mutual * 1e15:.2f} fF | {load * 1e15:.2f} fF |")

    # the worse side sets the figures
    net = max(report.OUTPUTS, key=lambda name: loads[name][0])
    figures = drawn[net]
    length = figures["run_um"] + figures["drops_um"]
    own = (loads[net][0] - per_um[net] * length) / units
    print(f"# {net}: the line alone {per_um[net] * 1e18:.1f} aF/um on the pole "
          f"({PROBE_UM:g} um probe), and {units} units")
    print(f"wire_af_per_um = {per_um[net] * 1e18:.0f}")
    print(f"wire_run_um = {figures['run_um']:.2f}")
    print("wire_spine_um = 0")
    print(f"wire_drops_um = {figures['drops_um']:.2f}")
    print(f"unit_output_ff = {own * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else report.extracted_path(
        ROOT, get_kit("sky130A"), "vga_core_array")))
