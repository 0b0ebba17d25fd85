from pathlib import Path

import pytest

from vastra import report
from vastra.cli import main

CASES = Path(__file__).parent / "cases" / "report"


def test_each_output_sums_its_capacitors_to_every_other_net():
    elements = report.capacitors(CASES / "wiring.spice")
    total, parts = report.net_wiring(elements, "OUTP")
    assert total == pytest.approx(5.5e-15)
    assert parts == pytest.approx({"VSS": 2e-15, "OUTN": 0.5e-15, "shield": 3e-15})
    total, parts = report.net_wiring(elements, "OUTN")
    assert total == pytest.approx(3.0e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_neighbour_is_found_in_either_order(tmp_path, root, capsys, order):
    lines = (CASES / "wiring.spice").read_text().splitlines()
    body = [line for line in lines if line.startswith("C")]
    others = [line for line in lines if not line.startswith("C")]
    netlist = tmp_path / "cell.spice"
    netlist.write_text("\n".join(others[:-1] + body[::order] + others[-1:]) + "\n")
    assert main(["report", "wiring", "cell", "--kit", "sky130A", "--netlist", str(netlist),
                 "--root", str(root)]) == 0
    out = capsys.readouterr().out
    assert "| OUTP | 5.50 fF | 0.50 fF | 6.00 fF | 3.00 fF to shield |" in out
    assert "| OUTN | 3.00 fF | 0.50 fF | 3.50 fF | 1.50 fF to VSS |" in out


@pytest.mark.parametrize("text, message", [
    (None, "no extracted netlist"),
    (".subckt cell OUTP OUTN VSS\nC0 OUTP VSS 2fF\n.ends\n", "cannot read"),
    (".subckt cell OUTP OUTN VSS\nC0 OUTP 2e-15\n.ends\n", "cannot read"),
    (".subckt cell OUTN VSS\nC0 OUTN VSS 2e-15\n.ends\n", "has no port OUTP"),
    (".subckt cell OUTP OUTN VSS\nC0 OUTN VSS 2e-15\n.ends\n", "no capacitor on OUTP"),
])
def test_a_missing_or_garbled_netlist_fails(tmp_path, root, capsys, text, message):
    netlist = tmp_path / "cell.spice"
    if text is not None:
        netlist.write_text(text)
    assert main(["report", "wiring", "cell", "--kit", "sky130A", "--netlist", str(netlist),
                 "--root", str(root)]) == 2
    assert message in capsys.readouterr().err


def report_on(root, netlist, *extra):
    return main(["report", "wiring", "cell", "--kit", "sky130A", "--netlist", str(netlist),
                 "--root", str(root), *extra])


@pytest.mark.parametrize("case, over, under", [("load_outp_over", "OUTP", "OUTN"),
                                               ("load_outn_over", "OUTN", "OUTP")])
def test_a_load_just_over_the_limit_fails_on_either_side(root, capsys, case, over, under):
    assert report_on(root, CASES / f"{case}.spice") == 1
    out = capsys.readouterr().out
    assert f"| {over} | 19.10 fF | 1.00 fF | 20.10 fF | 16.10 fF to VSS |" in out
    assert f"{over} puts 20.10 fF on the pole" in out
    assert f"{under} puts" not in out


def test_loads_just_under_the_limit_pass(root, capsys):
    assert report_on(root, CASES / "load_under.spice") == 0
    out = capsys.readouterr().out
    for net in ("OUTP", "OUTN"):
        assert f"| {net} | 18.90 fF | 1.00 fF | 19.90 fF |" in out
    assert "both outputs within the limit of 20.00 fF a side" in out


@pytest.mark.parametrize("value", [None, "0", "\"20\""])
def test_a_specification_without_a_positive_limit_fails(tmp_path, root, capsys, value):
    spec = tmp_path / "vga_fine.toml"
    lines = (root / "specs" / "vga_fine.toml").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("output_load_ff")]
    assert len(kept) == len(lines) - 1
    if value is not None:
        kept.insert(0, f"output_load_ff = {value}")
    spec.write_text("\n".join(kept) + "\n")
    assert report_on(root, CASES / "load_under.spice", "--spec", str(spec)) == 2
    assert "no positive output_load_ff" in capsys.readouterr().err


DRAWN = {"wire_run_um": 200.0, "wire_spine_um": 50.0, "wire_drops_um": 40.0}


def test_floorplan_figures_within_a_tenth_of_the_drawing_hold():
    own = {"wire_run_um": 219.9, "wire_spine_um": 45.1, "wire_drops_um": 40.0}
    assert all(row[-1] for row in report.floorplan_rows(own, DRAWN))


@pytest.mark.parametrize("name, value", [("wire_run_um", 220.2), ("wire_run_um", 179.8),
                                         ("wire_spine_um", 55.1), ("wire_drops_um", 35.9)])
def test_a_floorplan_figure_just_past_a_tenth_fails(name, value):
    own = dict(DRAWN, **{name: value})
    failed = [row[0] for row in report.floorplan_rows(own, DRAWN) if not row[-1]]
    assert failed == [name]


@pytest.mark.parametrize("own, holds", [(0.0, True), (0.1, False)])
def test_a_part_that_the_block_does_not_draw_holds_only_at_zero(own, holds):
    drawn = dict(DRAWN, wire_spine_um=0.0)
    rows = report.floorplan_rows(dict(DRAWN, wire_spine_um=own), drawn)
    assert [row[-1] for row in rows] == [True, holds, True]


@pytest.mark.parametrize("drawn, message", [
    ({"wire_run_um": 200.0, "wire_spine_um": 50.0}, "gives no wire_drops_um"),
    (dict(DRAWN, wire_spine_um=-1.0), "wire_spine_um = -1.0"),
    (dict(DRAWN, wire_run_um=float("nan")), "wire_run_um = nan"),
])
def test_a_missing_or_empty_drawn_figure_fails(drawn, message):
    with pytest.raises(report.ReportError, match=message):
        report.floorplan_rows(DRAWN, drawn)
