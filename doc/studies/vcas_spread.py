"""Spread of VCAS over mismatch at tt: the op bench's tt deck with the kit's mismatch sections.

    signoff sim signoff/vga_fine_KIT.toml op --schematic
    PYTHONPATH=src python3 doc/studies/vcas_spread.py KIT 40

Each sample is one ngspice operating point with its own seed (1 to N), in a temporary folder.
"""
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
INIT = {"sky130": "sky130A/libs.tech/ngspice/spinit", "sg13g2": "ihp-sg13g2/libs.tech/ngspice/.spiceinit"}
PDK = {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}


def mismatch(deck, kit):
    """The tt deck with the kit's mismatch sections in place of the nominal ones."""
    if kit == "sg13g2":
        deck = re.sub(r"(cornerMOS[lh]v\.lib) mos_tt$", r"\1 mos_tt_mismatch", deck, flags=re.M)
        return re.sub(r"(cornerRES\.lib) res_typ$", r"\1 res_typ_mismatch", deck, flags=re.M)
    return deck.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


def main(kit, samples):
    run = ROOT / "build" / "signoff" / f"vga_fine_{kit}.sim.op" / "spec" / "op" / "tt"
    deck = mismatch((run / "run.sp").read_text(), kit)
    deck = deck[:deck.index(".control")] + ".control\nop\nprint v(xdut.vcas)\n.endc\n.end\n"
    values = []
    with tempfile.TemporaryDirectory() as scratch:
        shutil.copyfile(run / "cells.spice", Path(scratch) / "cells.spice")
        shutil.copyfile(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / INIT[kit],
                        Path(scratch) / ".spiceinit")
        for seed in range(1, samples + 1):
            (Path(scratch) / "deck.sp").write_text(
                re.sub(r"^\.option seed=\d+", f".option seed={seed}", deck, flags=re.M))
            shown = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=scratch, text=True,
                                   capture_output=True, check=True,
                                   env=dict(os.environ, PDK=PDK[kit])).stdout
            values.append(float(re.search(r"v\(xdut\.vcas\) = (\S+)", shown).group(1)))
    print(f"{kit}: {samples} samples, VCAS mean {statistics.mean(values):.4f} V, sigma "
          f"{statistics.stdev(values) * 1e3:.1f} mV, from {min(values):.4f} to "
          f"{max(values):.4f} V")


if __name__ == "__main__":
    main(sys.argv[1], int(sys.argv[2]))
