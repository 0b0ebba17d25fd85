"""Mismatch of a device's drain current from a short fixed-seed Monte Carlo."""
import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import lut

TEMPERATURE = 25
OUTPUT = "spread.txt"

# The sign-off tool's mismatch sections, as processes that lut.model_lines composes.
PROCESSES = {"sky130A": "tt_mm", "ihp-sg13g2": "tt_mismatch"}

# Instance parameters that take the reference device's own mismatch draw away. The sky130A
# models scale their threshold draw by 1/sqrt(l*w*mult) and use the symbol's mult for nothing
# else, so a mult of 1e12 leaves a millionth of the draw.
MISMATCH_OFF = {"sky130A": {"mult": "1e12"}, "ihp-sg13g2": {"mm_ok": "0"}}

START_FRACTION = 0.5
ITERATIONS = 40
LARGEST_STEP_V = 0.3
SETTLED = 1e-9
MATCHED = 1e-6
PER_PRINT = 20


class MismatchError(Exception):
    """A spread that cannot be simulated or read."""


@dataclass(frozen=True)
class Spread:
    """The drain current over mismatch samples, with sigma relative to the samples' mean."""

    sigma: float
    mean_a: float
    gate_v: float
    samples: int
    seed: int


def run_folder(root, kit, device, width_um, length_um, current_a, vds, samples, seed, fingers):
    name = (f"{device}_w{width_um:g}_l{length_um:g}_nf{fingers:d}_i{current_a:g}_vds{vds:g}"
            f"_n{samples:d}_seed{seed:d}")
    return Path(root) / "build" / "size" / kit.file_name / "mismatch" / name


def current_spread(kit, device, width_um, length_um, current_a, vds, root=".", samples=200,
                   seed=7, fingers=1):
    """The spread of the drain current of `samples` mismatch draws of one device.

    Every sample sits at the gate voltage where a mismatch-free device of the same size carries
    current_a, with its drain at vds and its source and bulk at ground. The voltages are
    magnitudes, and gate_v is returned with the device's sign. sigma is the sample standard
    deviation relative to the mean.
    """
    check(kit, device, width_um, length_um, current_a, vds, samples, seed, fingers)
    folder = run_folder(root, kit, device, width_um, length_um, current_a, vds, samples, seed,
                        fingers)
    try:
        text = deck(kit, device, width_um, length_um, current_a, vds, samples, seed, fingers)
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(text)
        lut.run_ngspice(folder, kit)
    except lut.TableError as error:
        raise MismatchError(str(error)) from None
    gate, reference, currents = read_output(folder / OUTPUT, samples)

    if abs(reference - current_a) > MATCHED * current_a:
        raise MismatchError(f"the mismatch-free device carries {reference:.6g} A at "
                            f"{gate:.4g} V, not {current_a:.6g} A, see {folder / 'deck.sp'}")
    mean = sum(currents) / samples
    variance = sum((current - mean) ** 2 for current in currents) / (samples - 1)
    return Spread(math.sqrt(variance) / mean, mean, gate, samples, seed)


def coefficient(spread, width_um, length_um):
    """sigma * sqrt(W*L) as a fraction times um, constant over area at one W/L ratio."""
    if width_um <= 0 or length_um <= 0:
        raise MismatchError(f"a device of {width_um:g} um by {length_um:g} um has no area")
    return spread.sigma * math.sqrt(width_um * length_um)


def check(kit, device, width_um, length_um, current_a, vds, samples, seed, fingers):
    if kit.name not in PROCESSES:
        raise MismatchError(f"no mismatch section is known for kit '{kit.name}': the kits are "
                            f"{', '.join(sorted(PROCESSES))}")
    if device not in kit.devices:
        raise MismatchError(f"unknown device '{device}' on {kit.name}: the devices are "
                            f"{', '.join(kit.devices)}")
    if not isinstance(samples, int) or samples < 2:
        raise MismatchError(f"{samples} samples give no spread: at least 2 are needed")

    # ngspice skips a seed below 1 with a warning and then draws from the clock
    if not isinstance(seed, int) or seed < 1:
        raise MismatchError(f"seed {seed} is not a whole number of 1 or more")
    if not isinstance(fingers, int) or fingers < 1:
        raise MismatchError(f"{fingers} fingers: a device needs a whole number of 1 or more")
    if width_um <= 0 or length_um < kit.min_length_um - 1e-9:
        raise MismatchError(f"a device of {width_um:g} um by {length_um:g} um: the width must "
                            f"be positive and the length at least {kit.min_length_um:g} um")
    if current_a <= 0 or vds <= 0:
        raise MismatchError(f"a current of {current_a:g} A at {vds:g} V: both are magnitudes "
                            f"above zero")


def reference_line(kit, line):
    """An instance line with the device's own mismatch switched off."""
    for name, value in MISMATCH_OFF[kit.name].items():
        line, count = re.subn(rf"(?<= ){name}=\S+", f"{name}={value}", line)
        if not count:
            line += f" {name}={value}"
    return line


def deck(kit, device, width_um, length_um, current_a, vds, samples, seed, fingers):
    """The Monte Carlo netlist and its control script."""
    polarity = kit.devices[device]
    lines = [f"* vastra mismatch {kit.name} {device} W={width_um:g} L={length_um:g} "
             f"{samples} samples"]
    lines += lut.model_lines(kit, PROCESSES[kit.name])
    lines += [f".temp {TEMPERATURE}", f".option seed={seed}",
              f"VG g 0 DC {polarity * START_FRACTION * kit.vdd:.4f}",
              f"VD d 0 DC {polarity * vds:.6g}"]
    lines.append(reference_line(kit, lut.instance_line(kit, "XR", "d g 0 0", device, width_um,
                                                        length_um, fingers)))
    lines += [lut.instance_line(kit, f"XS{index}", "d g 0 0", device, width_um, length_um,
                                fingers) for index in range(samples)]

    # Newton steps on ln(ID) of the mismatch-free device, with the gate kept between ground
    # and the supply. ln(ID) is concave in VGS, so after the first step the gate approaches
    # from below without overshoot. Vectors made before the first op live in the const plot
    # and so outlast each new op plot.
    current = lut.operating_point(kit, "xr", device, "id")
    transconductance = kit.operating_point.format(instance="xr", device=device, quantity="gm")
    lines += [".control", "set num_threads=1", "set numdgt=12",
              f"let target = {current_a:.12g}",
              f"let gate = {START_FRACTION * kit.vdd:.4f}",
              f"repeat {ITERATIONS}",
              f"  alter vg dc = {polarity} * gate",
              "  op",
              f"  let shortfall = ln(target / {current})",
              f"  if abs(shortfall) lt {SETTLED:g}",
              "    break",
              "  end",
              f"  let step = shortfall * {current} / {transconductance}",
              f"  if abs(step) gt {LARGEST_STEP_V}",
              f"    let step = {LARGEST_STEP_V} * step / abs(step)",
              "  end",
              "  let gate = gate + step",
              f"  if gate gt {kit.vdd:g}",
              f"    let gate = {kit.vdd:g}",
              "  end",
              "  if gate lt 0",
              "    let gate = 0",
              "  end",
              "end",
              "let applied = v(g)",
              f"let reference = {current}",
              f"let currents = vector({samples})"]
    lines += [f"let currents[{index}] = "
              + lut.operating_point(kit, f"xs{index}", device, "id") for index in range(samples)]
    lines.append(f"print applied reference > {OUTPUT}")
    for first in range(0, samples, PER_PRINT):
        names = [f"currents[{index}]" for index in range(first, min(first + PER_PRINT, samples))]
        lines.append(f"print {' '.join(names)} >> {OUTPUT}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_output(path, samples):
    """The gate voltage, the mismatch-free current and the samples' currents of a run."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: ngspice wrote no output")
    values, currents = {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(applied|reference|currents\[(\d+)\])\s*=\s*"
                             r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*", line)
        if not found:
            raise MismatchError(f"{path}:{number}: cannot read '{line.strip()}'")
        value = float(found.group(3))
        if found.group(2) is None:
            values[found.group(1)] = value
        elif int(found.group(2)) != len(currents):
            raise MismatchError(f"{path}:{number}: sample {found.group(2)} where sample "
                                f"{len(currents)} was due")
        else:
            currents.append(value)

    missing = [name for name in ("applied", "reference") if name not in values]
    if missing:
        raise MismatchError(f"{path}: lacks {' and '.join(missing)}")
    if len(currents) != samples:
        raise MismatchError(f"{path}: {len(currents)} samples, not {samples}")

    # both kits' models give the drain current in the channel's own sense
    if min(currents) <= 0:
        raise MismatchError(f"{path}: a sample carries no current")
    return values["applied"], values["reference"], currents
