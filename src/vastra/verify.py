"""The fine stage's benches through signoff, against sizing's prediction, and the bias after
extraction against its schematic."""
import json
import math
import re
import statistics
import subprocess
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
BENCHES = ("op", "ac")

# the bias bench's figures, each held within extraction_v of the schematic
BIAS_FIGURES = ("vcas_v", "vtail_v", "replica_v")


class VerifyError(Exception):
    """A run that failed, a missing or unreadable figure, or a prediction that cannot be read."""


def read_figures(path):
    """Every figure that a run printed as 'name = number', in order, by name."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: the run left no log")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise VerifyError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not math.isfinite(value):
            raise VerifyError(f"{path}:{number}: '{line.strip()}' is not a number")
        figures.setdefault(found.group(1), []).append(value)
    return figures


def bench_figures(folder):
    """The figures of one run, with those of the bench's post script where it has one."""
    figures = read_figures(Path(folder) / "run.log")
    if (Path(folder) / "post.log.cmd").is_file():
        for name, values in read_figures(Path(folder) / "post.log").items():
            figures.setdefault(name, []).extend(values)
    return figures


def comparisons(corner, figures, prediction, tolerance):
    """Each compared figure at one corner: name, simulated, predicted, distance, allowed, unit,
    and whether it holds."""
    predicted = prediction["corners"][corner]
    point = predicted["operating_point"]
    missing = predicted.get("missing", {})
    wanted = [
        ("gain", "ac", "gain_db", "gain_db", "dB", tolerance["gain_db"], False),
        ("bandwidth", "ac", "bw_ghz", "bandwidth_ghz", "GHz", tolerance["bandwidth"], True),
        ("supply current", "op", "idd_ma", "supply_ma", "mA", tolerance["current"], True),
        ("pair VGS", "op", "pair_vgs_v", "operating_point.pair_vgs", "V",
         tolerance["operating_point_v"], False),
        ("tail node", "op", "tail_v", "operating_point.tail_node", "V",
         tolerance["operating_point_v"], False),
        ("VCAS", "op", "vcas_v", "operating_point.vcas", "V", tolerance["vcas_v"], False),
        ("output common mode", "op", "output_cm_v", "operating_point.output", "V",
         tolerance["operating_point_v"], False),
    ]
    rows = []
    for name, bench, figure, key, unit, allowed, relative in wanted:
        values = figures.get(bench, {}).get(figure)
        if not values:
            raise VerifyError(f"{corner}: the {bench} bench printed no {figure}")
        simulated = values[0]
        expected = point.get(key.split(".")[1]) if "." in key else predicted.get(key)

        # a figure that the prediction lacks fails, with the prediction's reason
        if expected is None:
            rows.append((name, simulated, None, missing.get(key, "not in the prediction"),
                         allowed, unit, relative, False))
            continue
        distance = simulated / expected - 1 if relative else simulated - expected
        rows.append((name, simulated, expected, distance, allowed, unit, relative,
                     abs(distance) <= allowed))
    return rows


def simulate(root, arguments):
    """One `signoff sim` with its arguments, which must leave its runs' logs."""
    try:
        done = subprocess.run(["signoff", "sim", *arguments], cwd=root, capture_output=True,
                              text=True)
    except OSError as error:
        raise VerifyError(f"cannot run signoff: {error}") from None
    # signoff sim exits 1 when a specification row is missed; the figures are still there
    if done.returncode not in (0, 1):
        raise VerifyError(f"signoff sim stopped with status {done.returncode}: "
                          f"{(done.stdout + done.stderr).strip()[-400:]}")
    return done


def run(kit, root, corners, samples, seed, benches=BENCHES):
    """Run the benches through `signoff sim` and return the figures by bench and corner, and the
    worst step errors of the mismatch samples."""
    root = Path(root)
    config = f"signoff/vga_fine_{kit.file_name}.toml"
    out = root / "build" / "verify" / kit.file_name / "vga_fine"
    done = simulate(root, [config, *benches, "--schematic", "--corner", ",".join(corners),
                           "--samples", str(samples), "--seed", str(seed), "--out", str(out)])
    figures = {}
    for corner in corners:
        for bench in benches:
            figures.setdefault(corner, {})[bench] = bench_figures(out / "spec" / bench / corner)
    worst = []
    if samples and "tt" in corners:
        folders = sorted((out / "spec" / "ac").glob("tt_sample_*"))
        if len(folders) != samples:
            raise VerifyError(f"signoff ran {len(folders)} of {samples} samples at tt")
        for folder in folders:
            sample = bench_figures(folder)
            if "step_err_worst_db" not in sample:
                raise VerifyError(f"{folder.name} printed no step_err_worst_db")
            worst.append(sample["step_err_worst_db"][0])
    return figures, worst, done.stdout


def verify(kit, root, corners, samples, seed):
    root = Path(root)
    prediction_path = root / "build" / kit.file_name / "vga_fine.prediction.json"
    spec_path = root / "specs" / "vga_fine.toml"
    try:
        prediction = json.loads(prediction_path.read_text())
        tolerance = tomllib.loads(spec_path.read_text())["tolerance"]
    except (OSError, ValueError, KeyError) as error:
        raise VerifyError(f"cannot read the prediction or the tolerances: {error}") from None
    unknown = [corner for corner in corners if corner not in prediction["corners"]]
    if unknown:
        raise VerifyError(f"no prediction at {', '.join(unknown)}")

    figures, worst, _ = run(kit, root, corners, samples, seed)
    failed = []
    for corner in corners:
        ac, op = figures[corner]["ac"], figures[corner]["op"]
        print(f"{kit.name} {corner}")
        for figure in ("step_err_db", "idd_ma"):
            values = (ac if figure == "step_err_db" else op).get(figure, [])
            print(f"  {figure} by code: " + ", ".join(f"{value:.4g}" for value in values))
        for figure in ("phase_spread_deg", "cin_ff", "step_err_worst_db"):
            if figure in ac:
                print(f"  {figure} = {ac[figure][0]:.4g}")
        for name, simulated, expected, distance, allowed, unit, relative, holds in \
                comparisons(corner, figures[corner], prediction, tolerance):
            if expected is None:
                print(f"  {name}: {simulated:.4g} {unit}, no prediction ({distance})  "
                      f"PAST TOLERANCE")
                failed.append(f"{name} at {corner} (no prediction)")
                continue
            shown = (f"{distance * 100:+.1f}% of {allowed * 100:.0f}%" if relative else
                     f"{distance * (1e3 if unit == 'V' else 1):+.3g} "
                     f"{'mV' if unit == 'V' else unit} of "
                     f"{allowed * (1e3 if unit == 'V' else 1):.3g}")
            print(f"  {name}: {simulated:.4g} {unit}, predicted {expected:.4g} {unit}, "
                  f"{shown}{'' if holds else '  PAST TOLERANCE'}")
            if not holds:
                failed.append(f"{name} at {corner}")
    if worst:
        mean, sigma = statistics.mean(worst), statistics.stdev(worst)
        print(f"{kit.name} tt, {len(worst)} samples with seed {seed}: worst step error mean "
              f"{mean:+.4f} dB, 3 sigma {3 * sigma:.4f} dB")
    if failed:
        raise VerifyError("past tolerance: " + ", ".join(failed))
    return 0


def bias_moves(corner, schematic, extracted, tolerance):
    """Each bias figure's move from the schematic to the extracted netlist at one corner: name,
    schematic, extracted, move, allowed, and whether it holds."""
    rows = []
    for name in BIAS_FIGURES:
        values = []
        for side, figures in (("schematic", schematic), ("extracted", extracted)):
            found = figures.get(name)
            if not found:
                raise VerifyError(f"{corner}: the bias bench on the {side} printed no {name}")
            values.append(found[0])
        before, after = values
        allowed = tolerance["extraction_v"]
        rows.append((name, before, after, after - before, allowed,
                     abs(after - before) <= allowed))
    return rows


def drawn(root, kit, cell):
    """Whether a cell has a layout in the kit's sign-off configuration."""
    path = Path(root) / "signoff" / f"vga_fine_{kit.file_name}.toml"
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise VerifyError(f"cannot read {path}: {error}") from None
    library = config.get("library", {})
    if cell not in library.get("cells", []):
        return False
    for entry in config.get("cell", []):
        if entry.get("name") == cell and "layout" in entry:
            return entry["layout"] != ""
    return library.get("layout", "") != ""


def simulate_bias(kit, root, corners, extracted):
    root = Path(root)
    side = "extracted" if extracted else "schematic"
    out = root / "build" / "verify" / kit.file_name / "vga_bias" / side
    arguments = [f"signoff/vga_fine_{kit.file_name}.toml", "bias", "--corner", ",".join(corners),
                 "--samples", "0", "--out", str(out)]
    simulate(root, arguments + ([] if extracted else ["--schematic"]))
    return {corner: read_figures(out / "spec" / "bias" / corner / "run.log")
            for corner in corners}


def verify_bias(kit, root, corners):
    """The bias bench on the schematic and on the extracted netlist, and each figure's move."""
    root = Path(root)
    if not drawn(root, kit, "vga_bias"):
        raise VerifyError(f"vga_bias has no layout on {kit.name}, so it has no extracted netlist")
    spec_path = root / "specs" / "vga_fine.toml"
    try:
        tolerance = tomllib.loads(spec_path.read_text())["tolerance"]
    except (OSError, ValueError, KeyError) as error:
        raise VerifyError(f"cannot read the tolerances: {error}") from None

    schematic = simulate_bias(kit, root, corners, extracted=False)
    extracted = simulate_bias(kit, root, corners, extracted=True)
    failed = []
    for corner in corners:
        print(f"{kit.name} {corner}")
        for name, before, after, move, allowed, holds in \
                bias_moves(corner, schematic[corner], extracted[corner], tolerance):
            verdict = "" if holds else "  PAST TOLERANCE"
            print(f"  {name}: schematic {before:.5g} V, extracted {after:.5g} V, "
                  f"{move * 1e3:+.2f} mV of {allowed * 1e3:.0f}{verdict}")
            if not holds:
                failed.append(f"{name} at {corner}")
    if failed:
        raise VerifyError("moved past tolerance after extraction: " + ", ".join(failed))
    return 0
