import copy
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from vastra import lut, resistor, size
from vastra.cli import main
from vastra.kits import get_kit
from vastra.params import read_params
from vastra.specification import read_corners, read_limits

KIT = get_kit("ihp-sg13g2")


def square_law():
    path = Path(__file__).parent / "cases" / "size" / "square_law.py"
    spec = importlib.util.spec_from_file_location("square_law", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LAW = square_law()
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
DESIGN = size.Design(unit_current=50e-6, drop=0.3, pair_w=2.0, pair_l=0.13, cascode_w=2.0,
                     cascode_l=0.13, compensation_w=0.0, compensation_l=0.13, tail_w=20.0,
                     tail_l=0.5, vcm=0.9, vcas=1.5)


@pytest.fixture(scope="module")
def spec(root):
    return size.read_spec(root / "specs" / "vga_fine.toml", KIT)


def stage(folder, spec, capacitance=5e-15, wiring=20e-15, **options):
    path = folder / "square_law.npz"
    LAW.write(path, KIT.name, KIT.nmos, 0.13, "tt", **options)
    curves = size.Curves(lut.read_table(path, KIT, KIT.nmos, 0.13, "tt"))
    devices = {role: {"tt": curves} for role in ("pair", "cascode", "tail", "compensation")}
    return size.Stage(spec, KIT, CORNER, devices, {"scale": 1.0, "capacitance": capacitance},
                      wiring, 150)


def hand(design, capacitance):
    """Pair gm, load resistance and output capacitance of the square-law stage at code 0, from
    the closed-form square law."""
    ohms = design.drop / (21 * design.unit_current)
    overdrive = math.sqrt(design.unit_current / 2 / design.pair_w / LAW.K)
    gm = 2 * LAW.K * overdrive * design.pair_w
    output = 50e-15 + 42 * LAW.ON * design.cascode_w + capacitance
    return gm, ohms, output


def test_gain_and_poles_match_the_hand_calculation(tmp_path, spec):
    model = stage(tmp_path, spec)
    gm, ohms, output = hand(DESIGN, 5e-15)
    assert model.evaluate_gain(DESIGN) == pytest.approx(20 * math.log10(42 * gm * ohms), abs=0.1)
    schematic, layout = model.poles(DESIGN)
    assert schematic == pytest.approx(1 / (2 * math.pi * ohms * output), rel=0.02)
    assert layout == pytest.approx(1 / (2 * math.pi * ohms * (output + 20e-15)), rel=0.02)
    assert layout < schematic


def test_halving_the_resistor_takes_6_db(tmp_path, spec):
    model = stage(tmp_path, spec)
    full = model.evaluate_gain(DESIGN)
    half = model.evaluate_gain(size.replace(DESIGN, drop=DESIGN.drop / 2))
    assert full - half == pytest.approx(6.02, abs=0.1)


def test_supply_current_counts_the_units_and_the_bias_branches(tmp_path, spec):
    model = stage(tmp_path, spec)
    branches = spec["bias"]["branches"]
    assert model.evaluate_current(DESIGN) == pytest.approx((42 + branches) * 50e-3)


def test_compression_matches_the_square_law_pair(tmp_path, spec):
    # a higher density keeps the swing off the table's kink at VT
    model = stage(tmp_path, spec)
    design = size.replace(DESIGN, unit_current=200e-6)
    width, current = design.pair_w, design.unit_current
    angle = (np.arange(4096) + 0.5) * 2 * math.pi / 4096

    def ratio(amplitude):
        # both devices conduct while v/2 stays below the overdrive of the pair at rest
        v = amplitude * np.sin(angle)
        root = np.sqrt(np.maximum(current / (2 * width * LAW.K) - v**2 / 4, 0))
        difference = np.where(np.abs(v) < math.sqrt(2 * current / (width * LAW.K)),
                              2 * width * LAW.K * v * root, np.sign(v) * current)
        fundamental = 2 * np.mean(difference * np.sin(angle))
        return fundamental / (2 * width * LAW.K * math.sqrt(current / (2 * width * LAW.K))
                              * amplitude)

    low, high = 0.001, 0.5
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) > 10 ** (-1 / 20) else (low, middle)
    assert model.compression(design) == pytest.approx(low * 1e3, rel=0.02)


def test_step_error_terms_follow_their_formulas(tmp_path, spec):
    model = stage(tmp_path, spec, modulation=2.0)
    figures = model.evaluate(DESIGN)
    code = figures["codes"][5]
    units = code["units"]
    gm, ohms, output = hand(DESIGN, 5e-15)

    unit, _ = model.unit(DESIGN, 42, dumped=False)
    conductance = unit.ports(size.GAIN_FREQUENCY)[1].real
    resistive = 8.686 * (42 - units) * ohms * conductance
    assert code["step_resistive_db"] == pytest.approx(resistive, rel=0.1)

    pole = 1 / (2 * math.pi * ohms * output)
    x = size.STEP_FREQUENCY / pole
    swing = (LAW.ON - LAW.OFF) * DESIGN.cascode_w
    capacitive = 8.686 * x**2 / (1 + x**2) * (42 - units) * swing / output
    assert code["step_capacitive_db"] == pytest.approx(capacitive, rel=0.1)
    assert code["step_resistive_db"] > 0 and code["step_capacitive_db"] > 0


def test_swapped_on_and_off_capacitance_turns_the_step_error_over(tmp_path, spec):
    swapped = stage(tmp_path, spec, on=LAW.OFF, off=LAW.ON)
    code = swapped.evaluate(DESIGN)["codes"][5]
    assert code["step_capacitive_db"] < 0
    assert code["step_error_db"] < 0


def passing(spec):
    corner = {"gain_db": 8.0, "bandwidth_ghz": 4.0, "layout_pole_ghz": 3.5,
              "step_error_worst_db": 0.1, "supply_ma": 3.0, "p1db_mv": 200.0,
              "vcas_window": {"low": 1.0, "high": 1.1, "above_low": 0.05, "below_high": 0.05},
              "operating_point": {"headroom": {"tail": 0.0, "pair": 0.05, "cascode": 0.2,
                                               "output": 0.05}}}
    names = ("tt", "ss", "ss_rlow", "ff", "ff_rhigh")
    return {"design": size.replace(DESIGN, vcas=1.05),
            "corners": {name: copy.deepcopy(corner) for name in names}}


@pytest.fixture(scope="module")
def limits(root):
    return read_limits(root, KIT)[1]


def test_a_design_inside_every_target_passes(spec, limits):
    assert size.check(passing(spec), spec, limits)


@pytest.mark.parametrize("corner, figure, value, row", [
    ("ss_rlow", "gain_db", 6.59, "gain at ss_rlow"),
    ("tt", "gain_db", 5.99, "gain at tt"),
    ("ss", "bandwidth_ghz", 3.39, "bandwidth at ss"),
    ("tt", "bandwidth_ghz", 2.69, "bandwidth at tt"),
    ("ss", "layout_pole_ghz", 3.09, "bandwidth after layout at ss"),
    ("ss", "step_error_worst_db", 0.181, "step_error at ss"),
    ("ff_rhigh", "step_error_worst_db", -0.181, "step_error at ff_rhigh"),
    ("ff", "supply_ma", 3.61, "supply_current at ff"),
    ("ff_rhigh", "p1db_mv", 174.9, "input_p1db at ff_rhigh"),
    ("tt", "p1db_mv", 149.9, "input_p1db at tt"),
])
def test_a_figure_just_past_its_target_is_refused_by_row_and_corner(spec, limits, corner, figure,
                                                                    value, row):
    result = passing(spec)
    result["corners"][corner][figure] = value
    with pytest.raises(size.SizingError, match=f"^{row}:"):
        size.check(result, spec, limits)


@pytest.mark.parametrize("node, value, passes", [
    ("pair", -0.001, False), ("cascode", -0.001, False), ("output", -0.001, False),
    ("tail", -0.071, False), ("tail", -0.069, True), ("output", 0.001, True)])
def test_the_stack_is_refused_where_a_node_runs_out_of_headroom(spec, limits, node, value,
                                                                passes):
    result = passing(spec)
    result["corners"]["ss"]["operating_point"]["headroom"][node] = value
    if passes:
        size.check(result, spec, limits)
    else:
        with pytest.raises(size.SizingError, match=f"^stack at the {node} at ss:"):
            size.check(result, spec, limits)


@pytest.mark.parametrize("edge", ["above_low", "below_high"])
def test_vcas_one_millivolt_outside_its_band_is_refused_and_inside_passes(spec, limits, edge):
    result = passing(spec)
    result["corners"]["ss_rlow"]["vcas_window"][edge] = 0.024
    with pytest.raises(size.SizingError, match="^VCAS window at ss_rlow:"):
        size.check(result, spec, limits)
    result["corners"]["ss_rlow"]["vcas_window"][edge] = 0.026
    size.check(result, spec, limits)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_figures_pick_the_same_corner_in_either_order(order):
    values = {"tt": dict(gain_db=8.0, bandwidth_ghz=4.0, layout_pole_ghz=3.5, p1db_mv=200,
                         supply_ma=2.0, phase_spread_deg=1.0, step_error_worst_db=-0.12),
              "ss": dict(gain_db=7.0, bandwidth_ghz=3.5, layout_pole_ghz=3.2, p1db_mv=210,
                         supply_ma=1.8, phase_spread_deg=1.5, step_error_worst_db=0.10)}
    worst = size.worst_figures({name: values[name] for name in order})
    assert worst["gain_db"]["corner"] == "ss"
    assert worst["bandwidth_ghz"]["corner"] == "ss"
    assert worst["p1db_mv"]["corner"] == "tt"
    assert worst["supply_ma"]["corner"] == "tt"
    assert worst["phase_spread_deg"]["corner"] == "ss"
    assert worst["step_error_worst_db"] == {"value": -0.12, "corner": "tt"}


@pytest.fixture
def project(tmp_path, root):
    """A project with the real limits and a square-law table at every path sizing reads."""
    (tmp_path / "signoff").symlink_to(root / "signoff")
    (tmp_path / "specs").mkdir()
    (tmp_path / "specs" / "vga_fine.toml").write_text(
        (root / "specs" / "vga_fine.toml").read_text())
    spec = size.read_spec(tmp_path / "specs" / "vga_fine.toml", KIT)
    for device, length, corner in size.required_tables(KIT, spec, read_corners(root, KIT)):
        path = lut.table_path(tmp_path, KIT, device, length, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        LAW.write(path, KIT.name, device, length, corner)
    return tmp_path


def sized(project, *extra):
    return main(["size", "vga-fine", "--kit", KIT.name, "--spec", "specs/vga_fine.toml",
                 "--root", str(project), *extra])


def outputs(project):
    folder = project / "build" / KIT.file_name
    return sorted(path.name for path in folder.iterdir()) if folder.exists() else []


def test_tables_lists_every_table_that_sizing_reads(project, capsys):
    assert sized(project, "--tables") == 0
    listed = capsys.readouterr().out.split()
    assert "sg13_lv_nmos:0.13:ss_rlow" in listed and "sg13_lv_pmos:0.13:tt" in listed
    assert len(listed) == len(set(listed))


@pytest.mark.parametrize("damage, message", [
    ("missing", "no such table"),
    ("other kit", "a table of kit 'sky130A', not 'ihp-sg13g2'"),
    ("other corner", "a table of corner 'tt', not 'ss'"),
    ("other length", "a table of length 0.26 um, not 0.13 um"),
])
def test_a_wrong_or_missing_table_stops_sizing_and_writes_nothing(project, capsys, damage,
                                                                  message):
    path = lut.table_path(project, KIT, KIT.nmos, 0.13, "ss")
    if damage == "missing":
        path.unlink()
    elif damage == "other kit":
        LAW.write(path, "sky130A", KIT.nmos, 0.13, "ss")
    elif damage == "other corner":
        LAW.write(path, KIT.name, KIT.nmos, 0.13, "tt")
    else:
        LAW.write(path, KIT.name, KIT.nmos, 0.26, "ss")
    assert sized(project) == 2
    assert message in capsys.readouterr().err
    assert outputs(project) == []


@pytest.mark.parametrize("text, message", [
    (None, "no such specification file"),
    ("counts = [24, 3,\n", "vga_fine.toml"),
    ("counts = [24, 3, 3, 4, 4, 4]\nload_ff = 50\n", "[margin] lacks"),
])
def test_a_missing_or_garbled_spec_stops_sizing(project, capsys, text, message):
    spec = project / "specs" / "vga_fine.toml"
    if text is None:
        spec.unlink()
    else:
        spec.write_text(text)
    assert sized(project) == 2
    assert message in capsys.readouterr().err
    assert outputs(project) == []


@pytest.mark.parametrize("argv, message", [
    (["size", "vga-fine", "--kit", "nokit", "--spec", "specs/vga_fine.toml"], "unknown kit"),
    (["size", "nocell", "--kit", "ihp-sg13g2", "--spec", "specs/vga_fine.toml"],
     "unknown block 'nocell'"),
])
def test_unknown_kit_or_block_stops_sizing(project, capsys, argv, message):
    assert main(argv + ["--root", str(project)]) == 2
    assert message in capsys.readouterr().err
    assert outputs(project) == []


@pytest.fixture
def built(tmp_path, root):
    """A project that reads the device tables of `make tables`, with one candidate a ratio."""
    (tmp_path / "signoff").symlink_to(root / "signoff")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "lut").symlink_to(root / "build" / "lut")
    (tmp_path / "specs").mkdir()
    text = (root / "specs" / "vga_fine.toml").read_text()
    kit = text[text.index("[kit.ihp-sg13g2]"):]
    line = next(line for line in kit.splitlines() if line.startswith("tail_vds_v"))
    narrowed = kit.replace(line, "tail_vds_v = [0.11]")
    (tmp_path / "specs" / "vga_fine.toml").write_text(text.replace(kit, narrowed))
    spec = size.read_spec(tmp_path / "specs" / "vga_fine.toml", KIT)["kit"][KIT.name]
    assert len(list(size.candidates(spec))) == 2
    return tmp_path


def test_a_current_target_out_of_reach_stops_with_the_row_and_writes_nothing(built, capsys):
    spec = built / "specs" / "vga_fine.toml"
    spec.write_text(spec.read_text().replace("current_ma = 0.4", "current_ma = 3.99"))
    assert sized(built) == 2
    error = capsys.readouterr().err
    assert "no candidate meets its targets" in error
    assert "supply_current at tt" in error
    assert outputs(built) == []


def test_sky130_load_resistor_takes_an_allowed_width(root):
    sky130 = get_kit("sky130A")
    spec = size.read_spec(root / "specs" / "vga_fine.toml", sky130)
    width = resistor.snap_width(sky130, spec["kit"]["sky130A"]["resistor_width_um"])
    assert width in (0.35, 0.69, 1.41, 2.85, 5.73)
    committed = read_params(root / "cells" / "sky130" / "vga_fine.param")
    assert committed["resistor_w"] in (0.35, 0.69, 1.41, 2.85, 5.73)


def test_wiring_allowance_adds_the_line_the_units_and_the_trunk():
    own = {"wire_af_per_um": 144, "wire_run_um": 30.0, "wire_spine_um": 0.0,
           "wire_drops_um": 50.0, "unit_output_ff": 0.1, "trunk_af_per_um": 183,
           "trunk_length_um": 20.0}
    hand = 144e-18 * 80.0 + 42 * 0.1e-15 + 183e-18 * 20.0
    assert size.wiring_allowance(own, 42) == pytest.approx(hand, rel=1e-9)
    assert size.wiring_allowance(dict(own, trunk_length_um=0.0), 42) == pytest.approx(
        hand - 3.66e-15, rel=1e-9)


def test_trunk_drop_is_the_whole_side_current_on_the_trunk_and_an_eighth_on_the_line(tmp_path,
                                                                                       spec):
    model = stage(tmp_path, spec)
    model.own = dict(model.own, trunk_ohm_per_square=0.05, trunk_width_um=1.0,
                     trunk_length_um=20.0, line_ohm_per_square=0.125, line_width_um=0.4,
                     wire_run_um=32.0, wire_spine_um=0.0)
    side = 21 * DESIGN.unit_current
    hand = side * (0.05 * 20.0 / 1.0 + 0.125 * 32.0 / 0.4 / 8)
    assert model.trunk_drop(DESIGN) == pytest.approx(hand, rel=1e-6)
    # a trunk twice as long drops its part twice over
    model.own["trunk_length_um"] = 40.0
    assert model.trunk_drop(DESIGN) == pytest.approx(hand + side * 1.0, rel=1e-6)
