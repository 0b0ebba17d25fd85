"""The load resistor of the fine stage: resistance and own capacitance of a poly strip."""
import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .lut import FREQUENCY, TableError, _expand, read_raw, run_ngspice, section_lines
from .specification import SpecificationError, read_corners


class ResistorError(Exception):
    """A strip that the kit does not allow, a corner that cannot be composed, or a failed run."""


WIDTHS = {"sky130A": (0.35, 0.69, 1.41, 2.85, 5.73), "ihp-sg13g2": None}

# The sky130A widths are those of the kit's device generators sky130_fd_pr__res_high_po_0p35 to
# _5p73 in libs.tech/magic/sky130A.tcl, whose lmin gives the least length. On ihp-sg13g2 the
# least width and length are the rules Rppd.a (GatPoly width) and Rppd.e (SalBlock length) of
# libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json.
LEAST_WIDTH = {"sky130A": WIDTHS["sky130A"][0], "ihp-sg13g2": 0.5}
LEAST_LENGTH = {"sky130A": 0.5, "ihp-sg13g2": 0.5}

# as the kits' xschem symbols write them, with the body on ground
INSTANCES = {
    "sky130A": "{name} {top} {bottom} 0 {device} W={width} L={length} mult=1 m=1",
    "ihp-sg13g2": "{name} {top} {bottom} 0 {device} w={width}u l={length}u m=1 b=0",
}
PASSIVE_CORNERS = {"sky130A": ("typ", "low", "high"), "ihp-sg13g2": ("typ", "bcs", "wcs")}

# The section's parameter files, the global models, the resistors and the capacitor that the
# sky130A resistor instantiates, found in models_capacitors.
SKY130_INCLUDES = (r"continuous/(parameters_\w+|models_global|models_resistors"
                   r"|models_capacitors)\.spice")

LINE_LENGTHS = (1.0, 5.0)
OUTPUT = "resistor.raw"


@dataclass(frozen=True)
class Resistance:
    """A strip at one corner.

    ohms is the DC resistance between the two ends. capacitance_f is Im(Y)/(2 pi f) at 10 MHz at
    the bottom end, with the top end at AC ground and the body at ground. Both kits lump the
    strip's capacitance in two equal halves, one at each end. On sky130A the halves sit on the
    terminals, so capacitance_f is half of the total. The rppd model of ihp-sg13g2 puts each half
    behind its end's contact resistance rc, so the end sees its own half times ((R - rc)/R)^2
    plus the far half times (rc/R)^2, about 43% of the total for a strip 2 um by 1.5 um.
    """

    ohms: float
    capacitance_f: float


def _known(kit):
    if kit.name not in WIDTHS:
        raise ResistorError(f"no poly resistor is known on kit '{kit.name}': the kits are "
                            f"{', '.join(WIDTHS)}")


def _on_grid(kit, value):
    return round(round(value / kit.grid_um) * kit.grid_um, 6)


def _number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def snap_width(kit, width_um):
    """The drawable width nearest to width_um."""
    _known(kit)
    allowed = WIDTHS[kit.name]
    if allowed:
        return min(allowed, key=lambda width: abs(width - width_um))
    return max(_on_grid(kit, width_um), LEAST_WIDTH[kit.name])


def _check_width(kit, width_um):
    _known(kit)
    allowed = WIDTHS[kit.name]
    if width_um < LEAST_WIDTH[kit.name] - 1e-9:
        raise ResistorError(f"width {width_um:g} um of {kit.resistor} is below the least of "
                            f"{kit.name}, {LEAST_WIDTH[kit.name]:g} um")
    if allowed and not any(abs(width_um - width) < 1e-9 for width in allowed):
        raise ResistorError(f"width {width_um:g} um is not an allowed width of {kit.resistor}: "
                            f"the widths are {', '.join(f'{width:g}' for width in allowed)} um, "
                            f"and snap_width gives {snap_width(kit, width_um):g} um")
    if abs(width_um - _on_grid(kit, width_um)) > 1e-9:
        raise ResistorError(f"width {width_um:g} um is off the {kit.grid_um:g} um grid of "
                            f"{kit.name}; snap_width gives {snap_width(kit, width_um):g} um")


def _check_length(kit, length_um):
    if length_um < LEAST_LENGTH[kit.name] - 1e-9:
        raise ResistorError(f"length {length_um:g} um of {kit.resistor} is below the least of "
                            f"{kit.name}, {LEAST_LENGTH[kit.name]:g} um")
    if abs(length_um - _on_grid(kit, length_um)) > 1e-9:
        raise ResistorError(f"length {length_um:g} um is off the {kit.grid_um:g} um grid of "
                            f"{kit.name}")


def _limits_corners(root, kit):
    try:
        return read_corners(root, kit)
    except SpecificationError as error:
        raise ResistorError(str(error)) from None


def _resolve(kit, corner, root, listed):
    """A corner dict with res and cap, checked against what the kit and sign-off accept.

    A corner without res takes res and cap from the limits file's corner of the same name, so
    that sizing cannot miss a resistor corner that sign-off applies.
    """
    if not isinstance(corner, dict):
        raise ResistorError(f"a corner must be a dict with name, process, vdd and temp, not "
                            f"{corner!r}")
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
    if missing:
        raise ResistorError(f"corner {corner.get('name', corner)!r} lacks {', '.join(missing)}")
    name = corner["name"]
    if not re.fullmatch(r"\w[\w.+-]*", str(name)):
        raise ResistorError(f"corner name {name!r} must be letters, digits and _ . + -")

    resolved = dict(corner)
    if "res" not in corner:
        if listed is None:
            listed = _limits_corners(root, kit)
        if name not in listed:
            raise ResistorError(f"corner '{name}' gives no res, and the limits file of {kit.name} "
                                f"names no such corner: the corners are {', '.join(listed)}")
        resolved["res"] = listed[name].get("res", "typ")
        resolved.setdefault("cap", listed[name].get("cap", "typ"))
    resolved.setdefault("cap", "typ")

    choices = PASSIVE_CORNERS[kit.name]
    for part in ("res", "cap"):
        if resolved[part] not in choices:
            raise ResistorError(f"corner '{name}': {part} '{resolved[part]}' is not one of "
                                f"{', '.join(choices)} on {kit.name}")
    if kit.name == "sky130A" and (resolved["res"] == "typ") != (resolved["cap"] == "typ"):
        raise ResistorError(f"corner '{name}': sky130A moves res and cap together, so give both "
                            f"as low or high")
    return resolved, listed


def _resolve_all(kit, corners, root):
    if isinstance(corners, dict) and "name" not in corners:
        corners = list(corners.values())
    elif isinstance(corners, dict):
        raise ResistorError("measure takes a list of corner dicts, not one corner")
    resolved, listed = [], None
    for corner in corners:
        entry, listed = _resolve(kit, corner, root, listed)
        resolved.append(entry)
    names = [entry["name"] for entry in resolved]
    if not names:
        raise ResistorError("no corner to measure")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ResistorError(f"corners named twice: {', '.join(repeated)}")
    return resolved


def model_lines(kit, corner):
    """The model statements of a resolved corner's resistor, as the sign-off tool composes them."""
    library = Path(_expand(kit.model_library))
    if kit.name == "ihp-sg13g2":
        library = library.with_name("cornerRES.lib")
        if not library.is_file():
            raise ResistorError(f"{library}: no such model library")
        return [f".lib {library} res_{corner['res']}"]

    # The sign-off tool swaps the passive corner into the process section, because the kit pairs
    # it with typical transistors only. The resistor needs only a few of the section's files,
    # which load in 0.03 s against 0.2 s for the whole section.
    if not library.is_file():
        raise ResistorError(f"{library}: no such model library")
    section, res, cap = corner["process"], corner["res"], corner["cap"]

    def rename(name):
        if res == "typ":
            return name
        return name.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
    inside, lines = section_lines(library, section, SKY130_INCLUDES, rename)
    if not inside:
        raise ResistorError(f"{library}: no section '{section}' for corner '{corner['name']}'")
    included = [Path(line.split()[1]) for line in lines if line.startswith(".include")]
    expected = [f"parameters_res_{'nom' if res == 'typ' else res}.spice", "models_resistors.spice",
                "models_capacitors.spice"]
    absent = [name for name in expected if name not in [path.name for path in included]]
    if absent:
        raise ResistorError(f"{library}: section '{section}' does not give {', '.join(absent)}")
    for path in included:
        if not path.is_file():
            raise ResistorError(f"{path}: no such model file")
    return lines


def write_deck(kit, corner, width_um, lengths, drop_v, folder):
    """One strip a length, each with its top at the corner's supply and its bottom driven."""
    top = corner["vdd"]
    lines = [f"* vastra resistor {kit.name} {kit.resistor} W={_number(width_um)} {corner['name']}"]
    lines += model_lines(kit, corner)
    lines.append(f".temp {corner['temp']:g}")
    for index, length in enumerate(lengths):
        lines.append(INSTANCES[kit.name].format(
            name=f"XR{index}", top=f"t{index}", bottom=f"b{index}", device=kit.resistor,
            width=_number(width_um), length=_number(length)))
        lines.append(f"VT{index} t{index} 0 DC {_number(top)}")
        lines.append(f"VB{index} b{index} 0 DC {_number(top - drop_v)} AC 1")
    tops = " ".join(f"i(vt{index})" for index in range(len(lengths)))
    bottoms = " ".join(f"i(vb{index})" for index in range(len(lengths)))
    lines += [".control", "set num_threads=1", "set filetype=binary", "set appendwrite",
              "op", f"write {OUTPUT} {tops}",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"write {OUTPUT} {bottoms}",
              "quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")


def read_output(path, drop_v, count):
    """The strips of one run from its operating point and its AC point."""
    try:
        plots = read_raw(Path(path))
    except TableError as error:
        raise ResistorError(str(error)) from None
    if len(plots) != 2 or "frequency" not in plots[1]:
        raise ResistorError(f"{path}: {len(plots)} plots, not an operating point and an AC point")
    operating, small_signal = plots
    frequency = small_signal["frequency"][0].real
    if not math.isclose(frequency, FREQUENCY, rel_tol=1e-9):
        raise ResistorError(f"{path}: AC point at {frequency:g} Hz, not {FREQUENCY:g} Hz")

    strips = []
    for index in range(count):
        try:
            # ngspice gives a source's current into its positive node
            current = -float(operating[f"i(vt{index})"][0].real)
            admittance = -complex(small_signal[f"i(vb{index})"][0])
        except (KeyError, IndexError):
            raise ResistorError(f"{path}: the output lacks strip {index}") from None
        capacitance = admittance.imag / (2 * math.pi * frequency)
        if not (current > 0 and math.isfinite(current) and capacitance > 0
                and math.isfinite(capacitance)):
            raise ResistorError(f"{path}: strip {index} gives current {current:g} A and "
                                f"capacitance {capacitance:g} F")
        strips.append(Resistance(drop_v / current, capacitance))
    return strips


def _simulate(kit, corner, width_um, lengths, drop_v, root, name):
    if not 0 < drop_v < corner["vdd"]:
        raise ResistorError(f"drop {drop_v:g} V must lie between 0 and the corner's "
                            f"{corner['vdd']:g} V")
    folder = Path(root) / "build" / "size" / kit.file_name / "resistor" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        spiceinit = Path(_expand(kit.spiceinit))
        if not spiceinit.is_file():
            raise ResistorError(f"{spiceinit}: no such ngspice start-up file")
        write_deck(kit, corner, width_um, lengths, drop_v, folder)
        run_ngspice(folder, kit)
    except TableError as error:
        raise ResistorError(str(error)) from None
    return read_output(folder / OUTPUT, drop_v, len(lengths))


def measure(kit, corners, width_um, length_um, root=".", drop_v=0.3):
    """Resistance and own capacitance of one strip at each corner, by corner name.

    corners holds corner dicts, or is the mapping that read_corners returns. Width and length
    must be drawable: an allowed or on-grid width from snap_width, and an on-grid length. Each
    corner runs in a deck of its own, because both kits set a corner by global parameters that
    one deck cannot hold twice.
    """
    _check_width(kit, width_um)
    _check_length(kit, length_um)
    results = {}
    for corner in _resolve_all(kit, corners, root):
        name = f"{corner['name']}_w{_number(width_um)}_l{_number(length_um)}"
        strip, = _simulate(kit, corner, width_um, [length_um], drop_v, root, name)
        results[corner["name"]] = strip
    return results


def length_for(kit, corner, width_um, ohms, root=".", drop_v=0.3):
    """The length, on the grid, whose resistance is ohms at one corner.

    corner is a corner dict or the name of a corner of the kit's limits file. Resistance is a
    straight line in length on both kits (within 0.002% from 0.5 um to 40 um), so two strips
    of one run give it.
    """
    _check_width(kit, width_um)
    if not (ohms > 0 and math.isfinite(ohms)):
        raise ResistorError(f"resistance {ohms!r} ohm must be a positive number")
    listed = None
    if isinstance(corner, str):
        listed = _limits_corners(root, kit)
        if corner not in listed:
            raise ResistorError(f"unknown corner '{corner}' on {kit.name}: the corners are "
                                f"{', '.join(listed)}")
        corner = listed[corner]
    corner, _ = _resolve(kit, corner, root, listed)

    name = f"{corner['name']}_w{_number(width_um)}_line"
    short, long = _simulate(kit, corner, width_um, LINE_LENGTHS, drop_v, root, name)
    slope = (long.ohms - short.ohms) / (LINE_LENGTHS[1] - LINE_LENGTHS[0])
    if not slope > 0:
        raise ResistorError(f"resistance does not rise with length at corner '{corner['name']}'")
    length = _on_grid(kit, LINE_LENGTHS[0] + (ohms - short.ohms) / slope)
    least = LEAST_LENGTH[kit.name]
    if length < least - 1e-9:
        shortest = short.ohms + slope * (least - LINE_LENGTHS[0])
        raise ResistorError(f"{ohms:g} ohm is below the {shortest:.4g} ohm of the least length, "
                            f"{least:g} um, of a {width_um:g} um {kit.resistor} at corner "
                            f"'{corner['name']}'")
    return length
