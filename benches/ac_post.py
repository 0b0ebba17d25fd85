"""Step errors and phase spread of the ac bench, from the gains it printed at 2.5 GHz."""
import math
import os
import re
import sys
from pathlib import Path

# units on the load at codes 0 to 5, the bench's own copy (architecture, section 1.1)
UNITS = (42, 38, 34, 30, 27, 24)
REPEAT_DB = 0.001


def figures(text):
    """The printed figures from the gains and phases of code 0 measured twice, then codes 1 to 5."""
    gains = [float(value) for value in re.findall(r"^code_gain_db = (\S+)", text, re.M)]
    phases = [float(value) for value in re.findall(r"^code_phase_deg = (\S+)", text, re.M)]
    if len(gains) != len(UNITS) + 1 or len(phases) != len(gains):
        raise ValueError(f"expected {len(UNITS) + 1} gains and phases, found {len(gains)} and "
                         f"{len(phases)}")
    if abs(gains[0] - gains[1]) > REPEAT_DB:
        raise ValueError(f"code 0 gave {gains[0]:.4f} and {gains[1]:.4f} dB in one sample")
    gains, phases = gains[1:], phases[1:]
    errors = [gains[code] - gains[0] - 20 * math.log10(UNITS[code] / UNITS[0])
              for code in range(1, len(UNITS))]
    worst = max(errors, key=abs)

    # relative to code 0 and wrapped into (-180, 180], so that codes either side of the
    # +-180 degree seam read as neighbours
    relative = [180.0 - (180.0 - (phase - phases[0])) % 360.0 for phase in phases]
    spread = max(relative) - min(relative)
    return errors, worst, spread


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        errors, worst, spread = figures(log.read_text())
    except (OSError, ValueError) as error:
        print(f"ac_post: {error}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"step_err_db = {error:.6f}")
    print(f"step_err_worst_db = {worst:.6f}")
    print(f"phase_spread_deg = {spread:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
