"""The floorplan figures of the wiring allowance, from the drawn array of whole units and its
extraction. The fine configurations list the array up to commit 84b0738, so its GDS and
extraction come from that commit, and the script then reads the split stage's sizes files:

    make layout
    signoff run signoff/vga_fine_sky130.toml --only drc,lvs,pex
    PYTHONPATH=src python3 doc/studies/array_wiring.py

It prints the lines of specs/vga_fine.toml's [kit.sky130A] that the allowance takes. The
capacitance per um is the array's extracted output load, with the part between the outputs
counted twice as the differential pole sees it, less the units' own wiring, over the drawn
length of run, spine and drops.
"""
import sys
from pathlib import Path

from vastra import report
from vastra.kits import get_kit
from vastra.layout import vga_array
from vastra.params import read_params

ROOT = Path(__file__).resolve().parents[2]


def main():
    kit = get_kit("sky130A")
    params = {}
    for name in ("vga_core", "vga_tail", "vga_counts"):
        params.update(read_params(ROOT / "cells" / "sky130" / f"{name}.param"))
    drawn = vga_array.geometry(kit, params)
    units = sum(int(params[f"cell{index}_units"]) for index in range(6))

    elements = report.capacitors(report.extracted_path(ROOT, kit, "vga_unit"))
    unit_output = max(report.net_wiring(elements, net)[0] for net in report.OUTPUTS)

    elements = report.capacitors(report.extracted_path(ROOT, kit, "vga_array"))
    rows = []
    for net in report.OUTPUTS:
        total, parts = report.net_wiring(elements, net)
        other = report.OUTPUTS[1 - report.OUTPUTS.index(net)]
        length = drawn["run_um"][net] + drawn["spine_um"][net] + drawn["drops_um"][net]
        load = total + parts.get(other, 0.0)
        rows.append((load, net, length, total, parts.get(other, 0.0)))
    load, net, length, total, mutual = max(rows)

    per_um = (load - units * unit_output) / length
    print(f"# {net}: {total * 1e15:.2f} fF to everything else, {mutual * 1e15:.2f} fF of it to "
          f"the other output, {load * 1e15:.2f} fF as the pole sees it")
    print(f"wire_af_per_um = {per_um * 1e18:.0f}")
    print(f"wire_run_um = {drawn['run_um'][net]:.2f}")
    print(f"wire_spine_um = {drawn['spine_um'][net]:.2f}")
    print(f"wire_drops_um = {drawn['drops_um'][net]:.2f}")
    print(f"unit_output_ff = {unit_output * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
