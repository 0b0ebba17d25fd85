"""Study: the replica's tail loop on ihp-sg13g2, with a source follower from the replica's
cascode drain to the tail-gate line.

    PDK_ROOT=/opt/pdk python3 doc/studies/tail_loop.py

IBIAS, 0.4 V across the reference resistor, flows into the replica's cascode drain. A follower
from that node drives the tail-gate line, which a diode-connected tail finger loads. VCM and VCAS
are ideal at the values of cells/sg13g2/vga_fine.bias.sp, and the devices have the sizes of
cells/sg13g2/vga_fine.param. Each corner runs one operating point and is printed beside sizing's
prediction from build/sg13g2/vga_fine.prediction.json.
"""
import json
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

from vastra.params import read_param_lines, read_params

ROOT = Path(__file__).resolve().parents[2]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
DECK = """* replica tail loop with a source follower
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.temp {temp}
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
VCAS vcas 0 {vcas}
Vref r 0 {vref}
XRref r rb 0 rppd w={reference_w}u l={reference_l}u m=1 b=0
Vsense rb 0 0
F1 vdd ro Vsense 1
XLC ro vcas dp 0 sg13_lv_nmos w={cascode_w}u l={cascode_l}u ng=1 m=2
XDC vdd 0 dp 0 sg13_lv_nmos w={cascode_w}u l={cascode_l}u ng=1 m=2
XP dp cm tail 0 sg13_lv_nmos w={pair_w}u l={pair_l}u ng=1 m=2
XT tail vtail 0 0 sg13_lv_nmos w={tail_w}u l={tail_l}u ng={tail_nf} m=1
XF vdd ro vtail 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XS vtail vtail 0 0 sg13_lv_nmos w={finger}u l={tail_l}u ng=1 m=1
.control
op
print v(ro) v(vtail) v(tail) v(dp)
.endc
.end
"""


def main():
    limits = tomllib.loads((ROOT / "signoff/vga_fine_sg13g2.limits.toml").read_text())
    sizes = read_params(ROOT / "cells/sg13g2/vga_fine.param")
    bias = read_param_lines(ROOT / "cells/sg13g2/vga_fine.bias.sp")
    prediction = json.loads((ROOT / "build/sg13g2/vga_fine.prediction.json").read_text())
    values = dict(sizes, **bias, finger=round(sizes["tail_w"] / sizes["tail_nf"], 3),
                  tail_nf=int(sizes["tail_nf"]))
    print("| corner | tail node | predicted | pair drain | predicted | tail gate | predicted |"
          " cascode drain |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in limits["corner"]:
        with tempfile.TemporaryDirectory() as folder:
            shutil.copyfile(MODELS.parent / ".spiceinit", Path(folder) / ".spiceinit")
            (Path(folder) / "deck.sp").write_text(DECK.format(
                models=MODELS, process=corner["process"], res=corner.get("res", "typ"),
                temp=corner["temp"], vdd=corner["vdd"], **values))
            shown = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, text=True,
                                   capture_output=True, check=True,
                                   env=dict(os.environ, PDK="ihp-sg13g2"))
        node = {name: float(value) for name, value in
                re.findall(r"v\((\w+)\) = (\S+)", shown.stdout)}
        point = prediction["corners"][corner["name"]]["operating_point"]
        print(f"| {corner['name']} | {node['tail']:.3f} V | {point['tail_node']:.3f} V | "
              f"{node['dp']:.3f} V | {point['pair_drain']:.3f} V | {node['vtail']:.3f} V | "
              f"{point['tail_vgs']:.3f} V | {node['ro']:.3f} V |")


if __name__ == "__main__":
    main()
