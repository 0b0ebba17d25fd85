"""Study: VCAS on ihp-sg13g2 from a PMOS copy of IBIAS into an rppd of the reference's type.

    PDK_ROOT=/opt/pdk python3 doc/studies/vcas_mirror.py

Each corner of the limits file runs one ngspice operating point in a temporary folder and prints
VCAS. IBIAS is the benches' model, 0.4 V across the reference resistor of vga_fine.bias.sp. The
VCAS resistor is sized for 1.043 V at the tt current, the centre of the window that sizing
predicts.
"""
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
MIRRORS = ((4, 0.5), (40, 0.5), (40, 2.0))
DECK = """* VCAS from a PMOS copy of IBIAS
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.temp {temp}
VDD vdd 0 {vdd}
Vref r 0 0.4
XRref r rb 0 rppd w=2u l=61.875u m=1 b=0
Vsense rb 0 0
F1 gate 0 Vsense 1
XP1 gate gate vdd vdd sg13_lv_pmos w={width}u l={length}u ng=1 m=1
XP2 vcas gate vdd vdd sg13_lv_pmos w={width}u l={length}u ng=1 m=1
XRv vcas 0 0 rppd w=2u l=161.7u m=1 b=0
.control
op
print v(vcas)
.endc
.end
"""


def main():
    limits = tomllib.loads((ROOT / "signoff/vga_fine_sg13g2.limits.toml").read_text())
    init = MODELS.parent / ".spiceinit"
    print("| PMOS W/L (um) | corner | VDD | VCAS |")
    print("|---|---|---|---|")
    for width, length in MIRRORS:
        for corner in limits["corner"]:
            with tempfile.TemporaryDirectory() as folder:
                shutil.copyfile(init, Path(folder) / ".spiceinit")
                (Path(folder) / "deck.sp").write_text(DECK.format(
                    models=MODELS, process=corner["process"], res=corner.get("res", "typ"),
                    temp=corner["temp"], vdd=corner["vdd"], width=width, length=length))
                shown = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, text=True,
                                       capture_output=True, check=True,
                                       env=dict(os.environ, PDK="ihp-sg13g2"))
            vcas = float(re.search(r"v\(vcas\) = (\S+)", shown.stdout).group(1))
            print(f"| {width:g}/{length:g} | {corner['name']} | {corner['vdd']:g} V | "
                  f"{vcas:.3f} V |")


if __name__ == "__main__":
    main()
