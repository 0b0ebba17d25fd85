import copy

import pytest

from vastra import verify
from vastra.cli import main

TOLERANCE = {"gain_db": 0.5, "bandwidth": 0.15, "current": 0.10, "operating_point_v": 0.05,
             "vcas_v": 0.02}
PREDICTION = {"corners": {"tt": {
    "gain_db": 8.4, "bandwidth_ghz": 4.0, "supply_ma": 2.3,
    "operating_point": {"pair_vgs": 0.66, "tail_node": 0.11, "vcas": 1.043, "output": 0.89}}}}


def figures(**changes):
    ac = {"gain_db": [8.6], "bw_ghz": [4.05]}
    op = {"idd_ma": [2.35, 2.35], "pair_vgs_v": [0.657], "tail_v": [0.113], "vcas_v": [1.053],
          "output_cm_v": [0.889]}
    for name, value in changes.items():
        (ac if name in ac else op)[name] = [value]
    return {"ac": ac, "op": op}


def holds(rows):
    return {row[0]: row[-1] for row in rows}


def test_figures_within_their_tolerances_hold():
    assert all(holds(verify.comparisons("tt", figures(), PREDICTION, TOLERANCE)).values())


@pytest.mark.parametrize("name, value, row", [
    ("gain_db", 8.91, "gain"), ("gain_db", 7.89, "gain"),
    ("bw_ghz", 4.61, "bandwidth"), ("bw_ghz", 3.39, "bandwidth"),
    ("idd_ma", 2.54, "supply current"), ("vcas_v", 1.064, "VCAS"), ("vcas_v", 1.022, "VCAS"),
    ("tail_v", 0.161, "tail node"), ("pair_vgs_v", 0.609, "pair VGS"),
])
def test_a_figure_just_past_its_tolerance_is_refused(name, value, row):
    result = holds(verify.comparisons("tt", figures(**{name: value}), PREDICTION, TOLERANCE))
    assert result[row] is False
    assert sum(not value for value in result.values()) == 1


def test_a_missing_figure_fails():
    broken = figures()
    del broken["op"]["vcas_v"]
    with pytest.raises(verify.VerifyError, match="printed no vcas_v"):
        verify.comparisons("tt", broken, PREDICTION, TOLERANCE)


@pytest.mark.parametrize("figure, row", [("gain_db", "gain"), ("operating_point.tail_node",
                                                                  "tail node")])
def test_a_figure_that_the_prediction_lacks_fails_with_its_reason(figure, row):
    prediction = copy.deepcopy(PREDICTION)
    tt = prediction["corners"]["tt"]
    if "." in figure:
        tt["operating_point"][figure.split(".")[1]] = None
    else:
        tt[figure] = None
    tt["missing"] = {figure: "VGS 1.575 V lies outside the table"}
    rows = {row[0]: row for row in verify.comparisons("tt", figures(), prediction, TOLERANCE)}
    assert rows[row][-1] is False
    assert rows[row][3] == "VGS 1.575 V lies outside the table"
    assert sum(not found[-1] for found in rows.values()) == 1


def test_logs_are_read_strictly(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\ngain_db = 8.6\ngain_db = 8.7\nbw_ghz = 4.0e+00\n")
    assert verify.read_figures(log) == {"gain_db": [8.6, 8.7], "bw_ghz": [4.0]}
    log.write_text("gain_db = eight\n")
    with pytest.raises(verify.VerifyError, match="cannot read"):
        verify.read_figures(log)
    log.write_text("gain_db = nan\n")
    with pytest.raises(verify.VerifyError, match="not a number"):
        verify.read_figures(log)
    with pytest.raises(verify.VerifyError, match="left no log"):
        verify.bench_figures(tmp_path / "absent")


def test_post_script_figures_join_the_run(tmp_path):
    (tmp_path / "run.log").write_text("gain_db = 8.6\n")
    (tmp_path / "post.log.cmd").write_text("python3 benches/ac_post.py\n")
    (tmp_path / "post.log").write_text("step_err_db = 0.01\nstep_err_db = -0.02\n")
    assert verify.bench_figures(tmp_path)["step_err_db"] == [0.01, -0.02]
    (tmp_path / "post.log").unlink()
    with pytest.raises(verify.VerifyError, match="left no log"):
        verify.bench_figures(tmp_path)


@pytest.mark.parametrize("argv, message", [
    (["verify", "vga-fine", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["verify", "nocell", "--kit", "sky130A"], "unknown block 'nocell'"),
])
def test_unknown_kit_or_block_stops_verify(argv, message, tmp_path, capsys):
    assert main(argv + ["--root", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


BIAS_TOLERANCE = {"extraction_v": 0.010}
BIAS = {"vcas_v": [1.575], "vtail_v": [0.762], "replica_v": [1.421]}


def bias(**changes):
    return dict(BIAS, **{name: [value] for name, value in changes.items()})


def test_bias_figures_that_hold_after_extraction_pass():
    rows = verify.bias_moves("tt", BIAS, bias(vcas_v=1.5849, replica_v=1.4111), BIAS_TOLERANCE)
    assert all(row[-1] for row in rows)


@pytest.mark.parametrize("schematic, extracted, row", [
    (BIAS, bias(vcas_v=1.5851), "vcas_v"), (bias(vcas_v=1.5851), BIAS, "vcas_v"),
    (BIAS, bias(vtail_v=0.7519), "vtail_v"),
    (BIAS, bias(replica_v=1.4311), "replica_v"), (bias(replica_v=1.4311), BIAS, "replica_v"),
])
def test_a_bias_figure_just_past_its_move_fails_in_either_order(schematic, extracted, row):
    result = {found[0]: found[-1] for found in verify.bias_moves("tt", schematic, extracted,
                                                                  BIAS_TOLERANCE)}
    assert result[row] is False
    assert sum(not value for value in result.values()) == 1


def test_a_bias_figure_missing_on_either_side_fails():
    broken = dict(BIAS)
    del broken["replica_v"]
    for schematic, extracted in ((broken, BIAS), (BIAS, broken)):
        with pytest.raises(verify.VerifyError, match="printed no replica_v"):
            verify.bias_moves("tt", schematic, extracted, BIAS_TOLERANCE)


def test_the_bias_is_not_compared_where_the_kit_has_no_layout(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "vga_fine_sg13g2.toml").write_text(
        '[library]\ncells = ["vga_bias"]\nlayout = "build/sg13g2/gds/{cell}.gds"\n'
        '[[cell]]\nname = "vga_bias"\nlayout = ""\n')
    assert main(["verify", "vga-bias", "--kit", "ihp-sg13g2", "--root", str(tmp_path)]) == 2
    assert "vga_bias has no layout on ihp-sg13g2" in capsys.readouterr().err
