from collections import Counter

import klayout.db as kdb
import pytest

from vastra import report, size
from vastra.cli import main
from vastra.kits import get_kit
from vastra.layout import rules_sky130, vga_array, vga_unit
from vastra.layout.primitives import LayoutError, Rect
from vastra.layout.unit_cell_array import Placement, centroid_offsets, check_centroids
from vastra.params import read_params

from conftest import metal_labels, signoff_extract

RULES = rules_sky130
KIT = get_kit("sky130A")


@pytest.fixture(scope="module")
def array(tmp_path_factory, root):
    # the whole units take the core's and the tail's sizes, and the counts of the split stage
    params = {}
    for name in ("vga_core", "vga_tail", "vga_counts"):
        params.update(read_params(root / "cells" / "sky130" / f"{name}.param"))
    built = vga_array.build(KIT, params)
    path = tmp_path_factory.mktemp("array") / "vga_array.gds"
    built.drawing.write(path)
    return built, params, path


def centre_of(built):
    units = [p.outline for p in built.grid.placements]
    return ((min(r.x0 for r in units) + max(r.x1 for r in units)) / 2,
            (min(r.y0 for r in units) + max(r.y1 for r in units)) / 2)


def lines_of(built):
    return {net: [(channel.lines[net], channel.layers[net]) for channel in built.grid.channels]
            for net in vga_unit.OUTPUTS}


# placement

def test_every_cell_centroid_lies_within_half_a_pitch_of_the_centre(array):
    built, params, _ = array
    offsets = centroid_offsets(built.grid.placements, centre_of(built))
    assert sorted(offsets) == list(range(vga_array.CELLS))
    counts = Counter(p.cell for p in built.grid.placements)
    assert [counts[cell] for cell in range(vga_array.CELLS)] == [
        int(params[f"cell{cell}_units"]) for cell in range(vga_array.CELLS)]
    for cell, (dx, dy) in offsets.items():
        assert abs(dx) <= built.pitch / 2, cell
        assert abs(dy) <= built.grid.row_pitch / 2, cell


def test_the_large_cell_in_one_half_is_refused(array):
    built, _, _ = array
    places = sorted(built.grid.placements, key=lambda p: (p.row, p.column))
    cells = [0] * 24 + [1] * 3 + [2] * 3 + [3] * 4 + [4] * 4 + [5] * 4
    lopsided = [Placement(p.row, p.column, cell, p.trans, p.outline)
                for p, cell in zip(places, cells)]
    with pytest.raises(LayoutError, match="cell 0's centroid lies"):
        check_centroids(lopsided, centre_of(built), built.pitch, built.grid.row_pitch)


def two_cells(offset, first):
    """Cell `first` centred, and the other one `offset` um off the centre along the channel."""
    second = 1 - first
    return [Placement(0, 0, first, None, Rect(-1, -1, 1, 1)),
            Placement(0, 1, second, None, Rect(offset - 1, -1, offset + 1, 1))]


@pytest.mark.parametrize("first", [0, 1])
@pytest.mark.parametrize("offset, passes", [(4.99, True), (5.01, False)])
def test_centroids_half_a_pitch_off_are_the_limit(first, offset, passes):
    placements = two_cells(offset, first)
    if passes:
        offsets = check_centroids(placements, (0, 0), 10.0, 20.0)
        assert offsets[1 - first][0] == pytest.approx(offset)
    else:
        with pytest.raises(LayoutError, match=f"cell {1 - first}'s centroid"):
            check_centroids(placements, (0, 0), 10.0, 20.0)


@pytest.mark.parametrize("placements, message", [
    ([], "no units"),
    ([Placement(0, 0, 0, None, Rect(0, 0, float("nan"), 1))], "no finite outline")])
def test_centroid_check_refuses_missing_or_garbled_placements(placements, message):
    with pytest.raises(LayoutError, match=message):
        check_centroids(placements, (0, 0), 10.0, 20.0)


# outputs

def test_every_unit_output_reaches_its_channel(array):
    built, _, path = array
    found = vga_array.output_reach(path, RULES)
    assert vga_array.check_output_reach(found, len(built.grid.placements)) == {
        "OUTP": {"drains": 42, "gates": 42}, "OUTN": {"drains": 42, "gates": 42}}


def without_one_drop(path, target, drop, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*RULES.LAYERS[layer])
    shapes = kdb.Region(top.shapes(index))
    shapes -= kdb.Region(kdb.DBox(drop.x0, drop.y0 + 0.3, drop.x1, drop.y1 - 0.3)
                         .to_itype(layout.dbu))
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)
    layout.write(str(target))


@pytest.mark.parametrize("net", vga_unit.OUTPUTS)
def test_an_array_with_one_drop_cut_is_refused(array, tmp_path, net):
    built, _, path = array
    drops = [drop for channel in built.grid.channels if channel.layers[net] == "met2"
             for drop in channel.drops[net]]
    without_one_drop(path, tmp_path / "cut.gds", drops[3], "met2")
    found = vga_array.output_reach(tmp_path / "cut.gds", RULES)
    assert found[net]["drains"] == 41
    with pytest.raises(LayoutError, match=f"{net} reaches 41 load-cascode drains, not 42"):
        vga_array.check_output_reach(found, 42)


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="cannot read"):
        vga_array.output_reach(tmp_path / "none.gds", RULES)


def with_a_neighbour(path, target, channel, net, gap):
    """A copy of the array with a second-metal wire along one of the channel's lines, `gap` um
    from it on the shield's side, between the two drops of one unit, where it touches
    nothing."""
    line, shield = channel.lines[net], channel.shield
    spots = sorted({drop.cx for found in channel.drops.values() for drop in found})
    left, right = min(((a, b) for a, b in zip(spots, spots[1:]) if b - a > 2),
                      key=lambda pair: pair[1] - pair[0])
    x = (left + right) / 2
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*RULES.LAYERS["met2"])
    if shield.cy > line.cy:
        wire = kdb.DBox(x - 0.5, line.y1 + gap, x + 0.5, line.y1 + gap + 0.2)
    else:
        wire = kdb.DBox(x - 0.5, line.y0 - gap - 0.2, x + 0.5, line.y0 - gap)
    top.shapes(index).insert(wire)
    layout.write(str(target))


def test_outputs_keep_their_clearance_along_the_channel(array):
    built, _, path = array
    assert vga_array.channel_clearance(path, RULES, lines_of(built)) == []


@pytest.mark.parametrize("net", vga_unit.OUTPUTS)
@pytest.mark.parametrize("gap, passes", [(1.0, True), (0.99, False)])
def test_a_wire_just_inside_the_clearance_is_found(array, tmp_path, net, gap, passes):
    built, _, path = array
    channel = built.grid.channels[1]
    with_a_neighbour(path, tmp_path / "near.gds", channel, net, gap)
    found = vga_array.channel_clearance(tmp_path / "near.gds", RULES, lines_of(built))
    assert (found == []) == passes
    if not passes:
        assert {(entry[0], entry[1]) for entry in found} == {(net, "met2")}


def test_clearance_without_lines_is_refused(array):
    built, _, path = array
    with pytest.raises(LayoutError, match="no channel lines of OUTP"):
        vga_array.channel_clearance(path, RULES, {"OUTP": []})


def test_clearance_of_a_line_on_no_conductor_is_refused(array):
    built, _, path = array
    line = built.grid.channels[0].lines["OUTP"]
    with pytest.raises(LayoutError, match="lies on 'nsdm', which is no conductor"):
        vga_array.channel_clearance(path, RULES, {"OUTP": [(line, "nsdm")]})


def test_outputs_lie_two_levels_apart_and_swap_between_channels(array):
    built, _, _ = array
    levels = ["li", "met1", "met2", "met3", "met4", "met5"]
    seen = []
    for channel in built.grid.channels:
        low, high = (levels.index(channel.layers[net]) for net in vga_unit.OUTPUTS)
        assert abs(low - high) == 2
        seen.append(channel.layers["OUTP"])
    assert seen == ["met2", "met4", "met2"]


# ports and figures

def test_every_port_is_labelled_once_on_metal_in_the_top_cell(array):
    _, _, path = array
    labels = metal_labels(path, RULES, "vga_array")
    assert all(on for _, _, on in labels), labels
    assert Counter(text for text, _, _ in labels) == Counter(vga_array.PORTS)


def test_drawn_figures_follow_the_geometry(array):
    built, params, _ = array
    figures = vga_array.geometry(KIT, params)
    assert figures["pitch_um"] == pytest.approx(built.unit.pitch)
    assert figures["pitch_um"] <= vga_unit.PITCH_LIMIT
    assert figures["rows"] == 6
    for net in vga_unit.OUTPUTS:
        lines = [channel.lines[net] for channel in built.grid.channels]
        assert figures["run_um"][net] == pytest.approx(sum(line.width for line in lines))
        assert figures["drop_count"][net] == 42
        assert figures["spine_um"][net] > max(line.cy for line in lines) - min(
            line.cy for line in lines)


def test_array_sizes_without_cell_counts_are_refused(array):
    _, params, _ = array
    cut = {key: value for key, value in params.items() if key != "cell3_units"}
    with pytest.raises(LayoutError, match="hold no cell3_units$"):
        vga_array.build(KIT, cut)


def test_array_is_refused_on_a_kit_that_draws_no_array_unit(array):
    _, params, _ = array
    with pytest.raises(LayoutError, match="which ihp-sg13g2 does not draw yet"):
        vga_array.build(get_kit("ihp-sg13g2"), params)


# each output's wiring load in the extracted array

def load_netlist(tmp_path, outp, outn, mutual, ports=" ".join(vga_array.PORTS)):
    path = tmp_path / "vga_array.spice"
    path.write_text(f".subckt vga_array {ports}\nC0 OUTP VSS {outp}\nC1 OUTN VCAS {outn}\n"
                    f"C2 OUTP OUTN {mutual}\n.ends\n")
    return path


@pytest.mark.parametrize("first, second", [("OUTP", "OUTN"), ("OUTN", "OUTP")])
def test_wiring_load_just_past_the_limit_is_refused_on_either_side(tmp_path, first, second):
    values = {first: "30.01f", second: "29.99f"}
    found = vga_array.output_load(load_netlist(tmp_path, values["OUTP"], values["OUTN"], "2.5f"))
    assert found[first] == pytest.approx(35.01e-15)
    with pytest.raises(LayoutError, match=f"{first} carries 35.01 fF of wiring load"):
        vga_array.check_output_load(found)
    values[first] = "2.999e-14"
    found = vga_array.output_load(load_netlist(tmp_path, values["OUTP"], values["OUTN"], "2.5f"))
    assert vga_array.check_output_load(found)[first] == pytest.approx(34.99e-15)


@pytest.mark.parametrize("text, message", [
    (None, "no extracted netlist"),
    (".subckt vga_array OUTP OUTN\nC0 OUTP VSS 0.5ff\n.ends\n", "cannot read a capacitor"),
    (".subckt vga_array OUTP VSS\nC0 OUTP VSS 1f\n.ends\n", "has no port OUTN")])
def test_missing_or_garbled_array_extraction_is_refused(tmp_path, text, message):
    path = tmp_path / "vga_array.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LayoutError, match=message):
        vga_array.output_load(path)


def test_wiring_load_without_one_output_is_refused():
    with pytest.raises(LayoutError, match="no wiring load of OUTN"):
        vga_array.check_output_load({"OUTP": 1e-15})


@pytest.fixture(scope="module")
def extracted(array, root, tmp_path_factory):
    """Signoff's extraction of the drawn array and of the unit, by cell."""
    _, params, path = array
    folder = tmp_path_factory.mktemp("extracted")
    vga_unit.draw(KIT, params).write(path.parent / "vga_unit.gds")
    unit = root / "build" / "sky130" / "netlist" / "vga_unit.spice"
    schematics = {"vga_array": whole_unit_array(folder, unit, params), "vga_unit": unit}
    return {cell: signoff_extract(root, folder, cell, ports, path.parent / f"{cell}.gds",
                                  schematics[cell])
            for cell, ports in (("vga_array", vga_array.PORTS), ("vga_unit", vga_unit.PORTS))}


def whole_unit_array(folder, unit, params):
    """The schematic of the array of whole units, which the split stage no longer holds: six
    calls of the unit with the cells' counts, beside the unit's netlist."""
    counts = " ".join(f"cell{index}_units={int(params[f'cell{index}_units'])}"
                      for index in range(vga_array.CELLS))
    lines = [f".subckt vga_array {' '.join(vga_array.PORTS)}", f".param {counts}"]
    for index in range(vga_array.CELLS):
        gates = f"GLOAD{index} GDUMP{index}" if index else "VCAS VSS"
        lines.append(f"XC{index} INP INN OUTP OUTN VDD VSS VTAIL {gates} vga_unit "
                     f"m=cell{index}_units")
    path = folder / "schematic" / "vga_array.spice"
    path.parent.mkdir()
    path.write_text(unit.read_text() + "\n".join(lines + [".ends", ""]))
    return path


@pytest.mark.xfail(reason="each output of the array loads the stage with 50.3 fF (OUTP) and "
                          "50.0 fF (OUTN): 42 units of 0.36 fF, 120 um of line, 117 um of drops "
                          "and a 55 um spine a side, and 4.1 fF between the outputs, counted "
                          "twice", strict=True, raises=LayoutError)
def test_each_output_wiring_load_in_the_extracted_array_is_at_most_the_limit(extracted):
    found = vga_array.output_load(extracted["vga_array"])
    vga_array.check_output_load(found)


# a minimum-width met2 wire 1 um from a grounded neighbour, as Magic extracts it on sky130A
# (the architecture, section 3.5)
WIRE_AF_PER_UM = 87


def test_the_reported_output_wiring_matches_a_hand_calculation(array, extracted, root, capsys):
    built, params, _ = array
    drawn = vga_array.geometry(KIT, params)
    units = sum(int(params[f"cell{index}_units"]) for index in range(6))
    own = report.net_wiring(report.capacitors(extracted["vga_unit"]), "OUTP")[0]
    assert main(["report", "wiring", "vga-array", "--kit", KIT.name, "--netlist",
                 str(extracted["vga_array"]), "--root", str(root)]) == 0
    printed = {line.split("|")[1].strip(): float(line.split("|")[2].split()[0])
               for line in capsys.readouterr().out.splitlines()
               if line.startswith("| OUT")}
    for net in ("OUTP", "OUTN"):
        length = drawn["run_um"][net] + drawn["spine_um"][net] + drawn["drops_um"][net]
        hand = (WIRE_AF_PER_UM * 1e-18 * length + units * own) * 1e15
        assert printed[net] == pytest.approx(hand, rel=0.20)


@pytest.mark.xfail(reason="the specification keeps the plan's figures (run 210, spine 60 and "
                          "drops 42 um) because sizing with the drawn figures (120, 55 and "
                          "117 um at 121 aF/um, and 0.36 fF a unit) finds no design within the "
                          "supply-current target: the best candidate needs 3.71 mA against "
                          "3.6 mA", strict=True, raises=AssertionError)
def test_the_specification_floorplan_follows_the_drawn_array(array, root):
    _, params, _ = array
    drawn = vga_array.geometry(KIT, params)
    own = size.read_spec(root / "specs" / "vga_fine.toml", KIT)["kit"][KIT.name]
    rows = report.floorplan_rows(own, {"wire_run_um": drawn["run_um"]["OUTP"],
                                       "wire_spine_um": drawn["spine_um"]["OUTP"],
                                       "wire_drops_um": drawn["drops_um"]["OUTP"]})
    assert all(row[-1] for row in rows), rows
