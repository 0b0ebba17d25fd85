"""DC study of vga_fine: the op bench's decks at each corner, with the stack's devices probed.

    signoff sim signoff/vga_fine_KIT.toml op --schematic
    PYTHONPATH=src python3 doc/studies/dc_study.py KIT

The first command leaves one run folder a corner. This script runs each corner's deck again at
code 0 with its own control block, which reads the node voltages and each stack device's
saturation voltage and current, and prints one table row a corner. The VCAS window of each
corner is sizing's, from build/KIT/vga_fine.prediction.json.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from vastra.kits import get_kit
from vastra.lut import operating_point

ROOT = Path(__file__).resolve().parents[2]
KITS = {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}
INIT = {"sky130": "sky130A/libs.tech/ngspice/spinit", "sg13g2": "ihp-sg13g2/libs.tech/ngspice/.spiceinit"}
DEVICES = {"tail": "xdut.xtails.xt0.xmt", "pair": "xdut.xcore.xc0.xmp",
           "cascode": "xdut.xcore.xc0.xmln", "replica": "xdut.xbias.xrep.xtail.xmt",
           "on": "xdut.xcore.xc1.xmcp", "dumped": "xdut.xcore.xc1.xmcp"}
NODES = ("xdut.cs0", "xdut.xcore.xc0.dp", "outp", "xdut.vcas", "xdut.xbias.xrep.cs")


def main(folder_name):
    kit = get_kit(KITS[folder_name])
    runs = ROOT / "build" / "signoff" / f"vga_fine_{folder_name}.sim.op" / "spec" / "op"
    prediction = json.loads((ROOT / "build" / folder_name / "vga_fine.prediction.json").read_text())
    counts = re.search(r"cell0_units=(\d+)", (ROOT / "cells" / folder_name / "vga_counts.param")
                       .read_text())
    units = int(counts.group(1))
    probes = {name: {quantity: operating_point(kit, path, kit.nmos, quantity)
                     for quantity in ("id", "vdsat")} for name, path in DEVICES.items()}
    threshold = operating_point(kit, DEVICES["on"], kit.nmos, "id").replace(
        f"[{kit.quantities['id']}]", "[vth]")
    print("| corner | tail node | pair drain | output | VCAS | VCAS window | headroom of tail, "
          "pair, cascode | unit tail against replica | compensation VGS less VT, on and dumped |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in ("tt", "ss", "ss_rlow", "ff", "ff_rhigh"):
        deck = (runs / corner / "run.sp").read_text()
        saved = " ".join(probe for device in probes.values() for probe in device.values())
        # the compensation device of cell 1 is read with its unit on (code 0) and dumped (code 5)
        control = (f".control\nsave all {saved} {threshold}\nop\nprint "
                   + " ".join(f"v({node})" for node in NODES)
                   + f" {saved}\nlet on = v(outp) - v(xdut.gload1) - {threshold}\nprint on\n"
                   f"alterparam code=5\nreset\nop\n"
                   f"let dumped = v(outp) - v(xdut.gload1) - {threshold}\nprint dumped\n"
                   ".endc\n.end\n")
        with tempfile.TemporaryDirectory() as scratch:
            shutil.copyfile(runs / corner / "cells.spice", Path(scratch) / "cells.spice")
            shutil.copyfile(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / INIT[folder_name],
                            Path(scratch) / ".spiceinit")
            (Path(scratch) / "deck.sp").write_text(deck[:deck.index(".control")] + control)
            shown = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=scratch, text=True,
                                   capture_output=True, check=True,
                                   env=dict(os.environ, PDK=kit.name)).stdout
        value = {name.lower(): float(number) for name, number in
                 re.findall(r"^(\S+) = (\S+)", shown, re.M)}
        node = {name: value[f"v({name})"] for name in NODES}

        def device(name, quantity):
            return value[probes[name][quantity].lower()]
        source, drain = node["xdut.cs0"], node["xdut.xcore.xc0.dp"]
        tail = source - device("tail", "vdsat")
        pair = drain - source - device("pair", "vdsat")
        cascode = node["outp"] - drain - device("cascode", "vdsat")
        ratio = device("tail", "id") / units / device("replica", "id") - 1
        window = prediction["corners"][corner]["vcas_window"]
        print(f"| {corner} | {source:.3f} V | {drain:.3f} V | "
              f"{node['outp']:.3f} V | {node['xdut.vcas']:.4f} V | {window['low']:.3f} to "
              f"{window['high']:.3f} V | {tail * 1e3:.0f}, {pair * 1e3:.0f}, {cascode * 1e3:.0f} mV"
              f" | {ratio * 100:+.2f}% | {value['on'] * 1e3:+.0f}, {value['dumped'] * 1e3:+.0f} mV |")


if __name__ == "__main__":
    main(sys.argv[1])
