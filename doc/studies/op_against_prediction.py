"""The op bench's figures at tt and ss against sizing's prediction.

    signoff sim signoff/vga_fine_KIT.toml op --schematic
    python3 doc/studies/op_against_prediction.py KIT

It reads each corner's run.log under build/signoff/vga_fine_KIT.sim.op/spec/op/ and the
prediction in build/KIT/vga_fine.prediction.json, and prints the distances with the tolerances
of specs/vga_fine.toml.
"""
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main(kit):
    prediction = json.loads((ROOT / "build" / kit / "vga_fine.prediction.json").read_text())
    tolerance = tomllib.loads((ROOT / "specs/vga_fine.toml").read_text())["tolerance"]
    print("| corner | figure | simulated | predicted | distance | tolerance |")
    print("|---|---|---|---|---|---|")
    for corner in ("tt", "ss"):
        log = (ROOT / "build/signoff" / f"vga_fine_{kit}.sim.op" / "spec/op" / corner /
               "run.log").read_text()
        printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}
        point = prediction["corners"][corner]["operating_point"]
        current = prediction["corners"][corner]["supply_ma"]
        rows = [("pair VGS", printed["pair_vgs_v"], point["pair_vgs"], "V",
                 tolerance["operating_point_v"]),
                ("tail node", printed["tail_v"], point["tail_node"], "V",
                 tolerance["operating_point_v"]),
                ("VCAS", printed["vcas_v"], point["vcas"], "V", tolerance["vcas_v"]),
                ("output common mode", printed["output_cm_v"], point["output"], "V",
                 tolerance["operating_point_v"])]
        for name, simulated, predicted, unit, allowed in rows:
            print(f"| {corner} | {name} | {simulated:.4f} {unit} | {predicted:.4f} {unit} | "
                  f"{(simulated - predicted) * 1e3:+.1f} mV | {allowed * 1e3:.0f} mV |")
        idd = printed["idd_ma"]
        print(f"| {corner} | supply current at code 0 | {idd:.3f} mA | {current:.3f} mA | "
              f"{(idd / current - 1) * 100:+.1f}% | {tolerance['current'] * 100:.0f}% |")


if __name__ == "__main__":
    main(sys.argv[1])
