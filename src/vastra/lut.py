"""Device tables: one device at one length and one corner, over VGS, VDS and VBS."""
import json
import math
import os
import re
import shutil
import subprocess
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .specification import read_corners

FREQUENCY = 10e6
COLUMNS = ("id", "gm", "gds", "gmb", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "cdb",
           "cbg", "cbd", "cbb", "gm_id", "id_w", "ft", "gain")
FORMAT = 2


class TableError(Exception):
    """A table that cannot be built, or one that does not serve the caller."""


def grid(highest_vdd):
    """Bias axes of a kit's tables, as magnitudes that hold for either polarity.

    VDS is dense where the tail and the pair sit, and VBS reaches the highest supply so that
    the compensation device can be read at a source and drain on VCAS.
    """
    top = math.ceil(highest_vdd / 0.05 - 1e-9) * 0.05
    vgs = np.arange(-0.7, top + 1e-9, 0.05)
    low = [0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8]
    vds = np.concatenate([low, np.arange(1.0, top - 0.1, 0.2), [top]])
    vbs = -np.linspace(0, top, 6 if top < 1.5 else 7)
    return tuple(np.round(axis, 6) + 0.0 for axis in (vgs, vds, vbs))


def table_path(root, kit, device, length, corner):
    return Path(root) / "build" / "lut" / kit.file_name / f"{device}_l{length:g}_{corner}.npz"


def _expand(text):
    if "PDK_ROOT" not in os.environ:
        raise TableError("PDK_ROOT is not set")
    return os.path.expandvars(text)


def model_lines(kit, process):
    """The model statements of a process corner, only the FET part where the kit names one."""
    library = Path(_expand(kit.model_library))
    section = kit.model_section.format(process=process)
    if not library.is_file():
        raise TableError(f"{library}: no such model library")
    if not kit.fet_includes:
        return [f".lib {library} {section}"]

    # The full sky130A library takes about 7 s to load, nearly all of it models that a FET does
    # not use, so the section's parameters and FET files are included alone.
    _, lines = section_lines(library, section, kit.fet_includes)
    if not any(line.startswith(".include") for line in lines):
        raise TableError(f"{library}: no FET models in section '{section}'")
    return lines


def section_lines(library, section, keep, rename=lambda name: name):
    """Whether a library has the section, and the section's .param lines and the includes whose
    renamed file matches `keep`, with whole paths."""
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".lib"] and words[1:] == [section]:
            inside = True
        elif words[:1] == [".endl"] and inside:
            break
        elif inside and words[:1] == [".param"]:
            lines.append(line)
        elif inside and words[:1] == [".include"]:
            name = rename(words[1].strip("\"'"))
            if re.fullmatch(keep, name):
                lines.append(f".include {library.parent / name}")
    return inside, lines


def instance_line(kit, name, nodes, device, width, length, fingers):
    return (f"{name} {nodes} {device} "
            + kit.instance.format(w=f"{width:g}", l=f"{length:g}", nf=f"{fingers:d}"))


def operating_point(kit, instance, device, quantity):
    return kit.operating_point.format(instance=instance, device=device,
                                      quantity=kit.quantities[quantity])


def write_deck(kit, device, length, corner, width, fingers, axes, folder):
    """The sweep's netlist and control script, written into its run folder."""
    polarity = kit.devices[device]
    vgs, vds, vbs = axes
    lines = [f"* vastra lut {kit.name} {device} L={length:g} {corner['name']}"]
    lines += model_lines(kit, corner["process"])
    lines.append(f".temp {corner['temp']:g}")

    # Three copies of one instance a gate voltage, each copy driven in AC at one terminal.
    # Drains and bulks hang on one source a copy through 0 V probes, so that one alter moves
    # the whole copy.
    for copy in "gdb":
        for index, value in enumerate(vgs):
            lines.append(instance_line(kit, f"X{copy}{index}", f"d{copy}{index} g{copy}{index} 0 "
                                       f"b{copy}{index}", device, width, length, fingers))
            excited = " AC 1" if copy == "g" else ""
            lines.append(f"VG{copy}{index} g{copy}{index} 0 DC {polarity * value:.4f}{excited}")
            lines.append(f"VD{copy}{index} nd{copy} d{copy}{index} 0")
            lines.append(f"VB{copy}{index} nb{copy} b{copy}{index} 0")
        lines.append(f"VDS{copy} nd{copy} 0 DC 0" + (" AC 1" if copy == "d" else ""))
        lines.append(f"VBS{copy} nb{copy} 0 DC 0" + (" AC 1" if copy == "b" else ""))

    # The AC plot keeps the operating point's saved device quantities, so no op runs. Each
    # plot is written whole and then dropped, because naming vectors or keeping old plots
    # makes every write slower.
    saved = [f"i(v{terminal}{copy}{index})" for copy in "gdb" for terminal in "gdb"
             for index in range(len(vgs))]
    saved += [operating_point(kit, f"xg{index}", device, quantity)
              for quantity in ("id", "vdsat") for index in range(len(vgs))]
    lines += [".control", "set num_threads=1", "set filetype=binary", "set appendwrite",
              "save " + " ".join(saved)]
    for bulk in vbs:
        for drain in vds:
            for copy in "gdb":
                lines.append(f"alter vds{copy} dc = {polarity * drain:.4f}")
                lines.append(f"alter vbs{copy} dc = {polarity * bulk:.4f}")
            lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            lines.append("write sweep.raw")
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")


def read_raw(path):
    """Plots of an ngspice binary raw file, each as a dict of vector name to values."""
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no output")
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data):
        end = data.find(b"Binary:\n", position)
        if end < 0:
            raise TableError(f"{path}: a plot without data at byte {position}")
        header = data[position:end].decode(errors="replace").splitlines()
        position = end + len(b"Binary:\n")
        fields = dict(line.split(":", 1) for line in header if ":" in line and line[0] != "\t")
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
            width = 2 if "complex" in fields["Flags"] else 1
            names = [line.split()[1] for line in header if line.startswith("\t")]
        except (KeyError, ValueError, IndexError):
            raise TableError(f"{path}: cannot read a plot header") from None
        size = count * points * width
        if len(names) != count or position + 8 * size > len(data):
            raise TableError(f"{path}: a plot is cut short")
        values = np.frombuffer(data, dtype="<f8", count=size, offset=position)
        position += 8 * size
        values = values.reshape(points, count, width)
        if width == 2:
            values = values[..., 0] + 1j * values[..., 1]
        else:
            values = values[..., 0]
        plots.append(dict(zip(names, values.T)))
    return plots


def _ngspice_version():
    try:
        shown = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"cannot run ngspice: {error}") from None
    found = re.search(r"ngspice-(\S+)", shown.stdout)
    if not found:
        raise TableError("cannot read the version of ngspice")
    return found.group(1)


def run_ngspice(folder, kit):
    """Run deck.sp in its folder as one batch ngspice with one thread."""
    shutil.copyfile(_expand(kit.spiceinit), folder / ".spiceinit")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.name)
    try:
        subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder,
                       env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                       check=True)
    except OSError as error:
        raise TableError(f"cannot run ngspice: {error}") from None
    except subprocess.CalledProcessError as error:
        raise TableError(f"ngspice stopped with status {error.returncode}, see "
                         f"{folder / 'ngspice.log'}") from None
    for line in (folder / "ngspice.log").read_text(errors="replace").splitlines():
        if re.search(r"\berror\b|aborted|singular|no convergence", line, re.IGNORECASE):
            raise TableError(f"{folder / 'ngspice.log'}: {line.strip()}")


def plan(kit, device, length, root=".", corner=None):
    """The kit's full name of a device and the corners to tabulate it at: the one corner asked
    for, or every corner of the kit's limits file. Stops on a device, length or corner that the
    kit does not have, before anything is written."""
    full = kit.device_name(device)
    if full not in kit.devices:
        short = {name: alias for alias, name in kit.short_names.items()}
        known = ", ".join(f"{name} ({short[name]})" if name in short else name
                          for name in kit.devices)
        raise TableError(f"unknown device '{device}' on {kit.name}: the devices are {known}")
    if length < kit.min_length_um - 1e-9:
        raise TableError(f"length {length:g} um is below the least of {kit.name}, "
                         f"{kit.min_length_um:g} um")
    corners = read_corners(root, kit)
    if corner is None:
        return full, list(corners)
    if corner not in corners:
        raise TableError(f"unknown corner '{corner}' on {kit.name}: the corners are "
                         f"{', '.join(corners)}")
    return full, [corner]


def build_corners(kit, device, length, corners, jobs=None, **options):
    """Build a device's table at each corner, one ngspice a worker, and yield each corner with
    its table's path, or with the error that stopped it."""
    if len(corners) == 1:
        try:
            yield corners[0], build(kit, device, length, corners[0], **options), None
        except Exception as error:
            yield corners[0], None, error
        return

    workers = min(jobs or os.cpu_count() or 1, len(corners))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(build, kit, device, length, corner, **options): corner
                   for corner in corners}
        for future in as_completed(futures):
            try:
                yield futures[future], future.result(), None
            except Exception as error:
                yield futures[future], None, error


def build(kit, device, length, corner_name, root=".", width=1.0, fingers=1):
    """Sweep one device and write its table, returning the table's path. The device may be
    given by the short name of the kit's symbol; the table carries the full name."""
    device, _ = plan(kit, device, length, root, corner_name)
    corners = read_corners(root, kit)
    corner = corners[corner_name]
    axes = grid(max(entry["vdd"] for entry in corners.values()))
    version = _ngspice_version()

    path = table_path(root, kit, device, length, corner_name)
    folder = path.parent / "run" / path.stem
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    write_deck(kit, device, length, corner, width, fingers, axes, folder)
    run_ngspice(folder, kit)
    plots = read_raw(folder / "sweep.raw")
    data = reduce(kit, device, axes, plots, width)

    header = {
        "format": FORMAT, "kit": kit.name, "device": device, "polarity": kit.devices[device],
        "length_um": length, "width_um": width, "fingers": fingers, "corner": corner_name,
        "process": corner["process"], "temperature_c": corner["temp"], "vdd": corner["vdd"],
        "models": model_lines(kit, corner["process"]), "ngspice": version,
        "frequency_hz": FREQUENCY,
    }
    write_table(path, header, axes, data)
    return path


def reduce(kit, device, axes, plots, width):
    """Table columns from the AC plots, each over (VGS, VDS, VBS)."""
    vgs, vds, vbs = axes
    if len(plots) != len(vds) * len(vbs):
        raise TableError(f"ngspice wrote {len(plots)} of {len(vds) * len(vbs)} bias points")

    def cube(template):
        rows = []
        for index in range(len(vgs)):
            name = template.format(index=index).lower()
            # ngspice wraps a device quantity in v() or i() by its kind
            found = [key for key in (name, f"v({name})", f"i({name})") if key in plots[0]]
            if not found:
                raise TableError(f"the sweep's output lacks {name}")
            try:
                rows.append([plot[found[0]][0] for plot in plots])
            except KeyError:
                raise TableError(f"a bias point's output lacks {name}") from None
        return np.array(rows).reshape(len(vgs), len(vbs), len(vds)).transpose(0, 2, 1)

    def admittance(terminal, copy):
        # current into the terminal: the gate's source is outside the device, the probes inside
        current = cube(f"i(v{terminal}{copy}{{index}})")
        return -current if terminal == "g" else current

    omega = 2 * math.pi * FREQUENCY
    gate, drain, bulk = (admittance("d", copy) for copy in "gdb")
    data = {
        # both kits' models give the drain current in the channel's own sense, positive for
        # either polarity
        "id": cube(operating_point(kit, "xg{index}", device, "id")).real,
        "vdsat": np.abs(cube(operating_point(kit, "xg{index}", device, "vdsat")).real),
        "gm": gate.real,
        "gds": drain.real,
        "gmb": bulk.real,
        "cgg": admittance("g", "g").imag / omega,
        "cgd": -admittance("g", "d").imag / omega,
        "cgb": -admittance("g", "b").imag / omega,
        "cdg": -gate.imag / omega,
        "cdd": drain.imag / omega,
        "cdb": -bulk.imag / omega,
        "cbg": -admittance("b", "g").imag / omega,
        "cbd": -admittance("b", "d").imag / omega,
        "cbb": admittance("b", "b").imag / omega,
    }
    data["cgs"] = data["cgg"] - data["cgd"] - data["cgb"]
    with np.errstate(divide="ignore", invalid="ignore"):
        data["gm_id"] = np.where(data["id"] > 0, data["gm"] / data["id"], np.nan)
        data["id_w"] = data["id"] / width
        data["ft"] = data["gm"] / (2 * math.pi * data["cgg"])
        data["gain"] = np.where(data["gds"] > 0, data["gm"] / data["gds"], np.nan)
    return data


def write_table(path, header, axes, data):
    """Write a table under a temporary name and move it into place."""
    off = np.flatnonzero(np.isclose(axes[0], 0))
    if len(off) != 1:
        raise TableError("the VGS axis misses 0 V, where the off-state capacitance is read")
    header = dict(header, columns=list(COLUMNS))
    # the temporary name does not end in .npz, so that no glob of tables finds a half-written one
    temporary = path.with_name(path.name + ".partial")
    try:
        with open(temporary, "wb") as stream:
            np.savez(stream, header=np.array(json.dumps(header)), vgs=axes[0], vds=axes[1],
                     vbs=axes[2], cdd_off=data["cdd"][off[0]],
                     **{name: data[name] for name in COLUMNS})
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


@dataclass
class Table:
    header: dict
    vgs: np.ndarray
    vds: np.ndarray
    vbs: np.ndarray
    columns: dict
    cdd_off: np.ndarray

    def at(self, column, vgs, vds, vbs=0.0):
        """A column at one bias point, interpolated linearly between grid points."""
        if column not in self.columns:
            raise TableError(f"no column '{column}': the columns are {', '.join(self.columns)}")
        return _interpolate(self.columns[column], (self.vgs, self.vds, self.vbs),
                            (vgs, vds, vbs))

    def off_capacitance(self, vds, vbs=0.0):
        """Drain capacitance with the gate at the source."""
        return _interpolate(self.cdd_off, (self.vds, self.vbs), (vds, vbs))


def _axis_weights(axis, value):
    """The two grid indices around a value on an axis, with their weights."""
    ascending = axis if axis[-1] > axis[0] else axis[::-1]
    if not ascending[0] - 1e-9 <= value <= ascending[-1] + 1e-9:
        raise TableError(f"bias {value:g} V lies outside the table's {axis[0]:g} to "
                         f"{axis[-1]:g} V")
    upper = int(np.clip(np.searchsorted(ascending, value), 1, len(axis) - 1))
    fraction = (value - ascending[upper - 1]) / (ascending[upper] - ascending[upper - 1])
    if ascending is not axis:
        upper, fraction = len(axis) - upper, 1 - fraction
    return ((upper - 1, 1 - fraction), (upper, fraction))


def _interpolate(values, axes, point):
    weights = [_axis_weights(axis, value) for axis, value in zip(axes, point)]
    total = 0.0
    for corner in np.ndindex(*(2,) * len(axes)):
        index = tuple(weights[axis][side][0] for axis, side in enumerate(corner))
        weight = np.prod([weights[axis][side][1] for axis, side in enumerate(corner)])
        if weight:
            total += weight * values[index]
    return float(total)


def read_table(path, kit, device, length, corner):
    """Read a table, refusing one that was built for another kit, device, length or corner."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table; build it with `vastra lut`")
    try:
        with np.load(path, allow_pickle=False) as stored:
            header = json.loads(str(stored["header"]))
            axes = [np.array(stored[name]) for name in ("vgs", "vds", "vbs")]
            columns = {name: np.array(stored[name]) for name in header["columns"]}
            cdd_off = np.array(stored["cdd_off"])
    except (OSError, ValueError, KeyError, TypeError, zipfile.BadZipFile, EOFError) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None

    asked = {"kit": kit.name, "device": device, "corner": corner}
    for key, value in asked.items():
        if header.get(key) != value:
            raise TableError(f"{path}: a table of {key} '{header.get(key)}', not '{value}'")
    if not isinstance(header.get("length_um"), (int, float)) or \
            abs(header["length_um"] - length) > 1e-9:
        raise TableError(f"{path}: a table of length {header.get('length_um')} um, "
                         f"not {length:g} um")
    if header.get("format") != FORMAT:
        raise TableError(f"{path}: table format {header.get('format')}, not {FORMAT}")
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise TableError(f"{path}: lacks the columns {', '.join(missing)}")
    shape = tuple(len(axis) for axis in axes)
    wrong = [name for name, values in columns.items() if values.shape != shape]
    if wrong or cdd_off.shape != shape[1:]:
        raise TableError(f"{path}: columns do not match the bias axes")
    return Table(header, *axes, columns, cdd_off)


def load(root, kit, device, length, corner):
    return read_table(table_path(root, kit, device, length, corner), kit, device, length, corner)
