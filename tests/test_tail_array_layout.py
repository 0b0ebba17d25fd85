import json
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import SIZINGS, THREE_FINGERS, metal_labels, region, sized
from vastra.cli import block_sizes, main
from vastra.kits import get_kit
from vastra.layout import readback, rules_sky130, vga_tail, vga_tail_array, vga_unit
from vastra.layout.nwell import ring_closed
from vastra.layout.primitives import Drawing, LayoutError, Rect
from vastra.layout.unit_cell_array import Placement, centroid_offsets, check_centroids
from vastra.size import SizingError
from vastra.specification import SpecificationError

RULES = rules_sky130
KIT = get_kit("sky130A")
REACH = RULES.RULES["substrate_tap_reach"][0]
LIMIT = vga_tail_array.DROP_LIMIT


@pytest.fixture(scope="module", params=sorted(SIZINGS))
def sizing(request):
    return request.param


@pytest.fixture(scope="session")
def allowed(root):
    """The largest unit current that sizing may choose, which the drawn lines are sized for."""
    return vga_tail_array.allowed_unit_current(root, KIT)


@pytest.fixture(scope="module")
def array(tmp_path_factory, root, sizing, allowed):
    params = sized(block_sizes(root, KIT, "vga-tail-array"), sizing)
    built = vga_tail_array.build(KIT, params, unit_current=allowed)
    path = tmp_path_factory.mktemp("tail_array") / "vga_tail_array.gds"
    built.drawing.write(path)
    return built, params, path


@pytest.fixture(scope="module")
def tail(tmp_path_factory, root, sizing):
    params = sized(block_sizes(root, KIT, "vga-tail"), sizing)
    built = vga_tail.build(KIT, params)
    path = tmp_path_factory.mktemp("tail") / "vga_tail.gds"
    built.drawing.write(path)
    return built, params, path


@pytest.fixture(scope="module")
def unit(tmp_path_factory, root, sizing):
    built = vga_unit.build(KIT, sized(block_sizes(root, KIT, "vga-unit"), sizing))
    path = tmp_path_factory.mktemp("unit") / "vga_unit.gds"
    built.drawing.write(path)
    return built, path


@pytest.fixture(scope="module")
def current(root):
    """The largest unit current over the corners of sizing's prediction, in amperes."""
    return vga_tail_array.largest_unit_current(root / "build" / "sky130"
                                               / "vga_fine.prediction.json")[0]


def centre_of(built):
    tails = [p.outline for p in built.placements]
    return ((min(r.x0 for r in tails) + max(r.x1 for r in tails)) / 2,
            (min(r.y0 for r in tails) + max(r.y1 for r in tails)) / 2)


def counts_of(params):
    return [int(params[f"cell{cell}_units"]) for cell in range(vga_tail_array.CELLS)]


def fingers_of(params):
    return int(params["tail_nf"])


# placement

def test_every_cell_centroid_lies_within_half_a_pitch_of_the_centre(array):
    built, params, _ = array
    counts = Counter(p.cell for p in built.placements)
    assert [counts[cell] for cell in range(vga_tail_array.CELLS)] == counts_of(params)
    offsets = centroid_offsets(built.placements, centre_of(built))
    assert sorted(offsets) == list(range(vga_tail_array.CELLS))
    for cell, (dx, dy) in offsets.items():
        assert abs(dx) <= built.pitch / 2, cell
        assert abs(dy) <= built.row_pitch / 2, cell


@pytest.mark.parametrize("half", ["left", "bottom"])
def test_the_large_cell_in_one_half_is_refused(array, half):
    built, params, _ = array
    order = (lambda p: (p.column, p.row)) if half == "left" else (lambda p: (p.row, p.column))
    places = sorted(built.placements, key=order)
    cells = [cell for cell, count in enumerate(counts_of(params)) for _ in range(count)]
    lopsided = [Placement(p.row, p.column, cell, p.trans, p.outline)
                for p, cell in zip(places, cells)]
    with pytest.raises(LayoutError, match="cell 0's centroid lies"):
        check_centroids(lopsided, centre_of(built), built.pitch, built.row_pitch)


def test_the_array_is_as_wide_as_planned(array):
    built, params, _ = array
    low, high = vga_tail_array.WIDTH_BAND
    assert built.rows * built.columns == sum(counts_of(params))
    assert low <= built.outline.width <= high
    layers = vga_unit.Layers(Drawing(RULES, "probe"))
    left, right = vga_tail_array.sides(layers, built.tail, vga_tail.tail_size(KIT, params, "x"))
    ring = Rect(left, built.outline.y0, built.columns * built.pitch + right, built.outline.y1)
    # the ring's implant reaches past its tap
    assert built.outline.width == pytest.approx(
        ring.width + 2 * RULES.RULES["implant_diff_enclosure"][0])
    pins = [built.pins[f"CS{cell}"][1] for cell in range(vga_tail_array.CELLS)]
    assert [pin.cx for pin in pins] == sorted(pin.cx for pin in pins)
    assert all(pin.y1 == pytest.approx(built.outline.y1) for pin in pins)


# the tails' columns and rows: 4.42 um tails of three fingers in three rows of fourteen, and the
# wider tails of four and five fingers, 8.2 and 9.48 um, in six rows of seven
FLOORPLANS = {"three_fingers": (14, 3), "committed": (7, 6), "trial_a": (7, 6), "trial_b": (7, 6),
              "trial_c": (7, 6)}


def test_the_rows_and_columns_follow_the_tail_pitch(array, sizing):
    built, _, _ = array
    assert (built.columns, built.rows) == FLOORPLANS[sizing]


COUNTS = [24, 3, 3, 4, 4, 4]


@pytest.mark.parametrize("pitch, columns", [
    # with 8 um of sides, fourteen columns of 4.42 um are 69.9 um wide, seven 38.9 um and
    # twenty-one 100.8 um
    (4.42, 14),
    # seven columns of 6.85 um are 55.95 um wide and fourteen 103.9 um: fourteen lie 0.15 um
    # nearer 80 um; at 6.865 um seven lie 0.165 um nearer
    (6.85, 14), (6.865, 7),
    # forty-two columns of 1.7 um in one row, 79.4 um wide
    (1.7, 42)])
def test_the_arrangement_takes_the_width_nearest_the_band_middle(pitch, columns):
    found, rows, grid = vga_tail_array.arrangement(COUNTS, pitch, 8.0)
    assert (found, rows) == (columns, 42 // columns)
    assert sorted(grid) == sorted((column, row) for column in range(found) for row in range(rows))


@pytest.mark.parametrize("counts", [[24, 3, 3, 4, 4, 5], [5, 4, 4, 3, 3, 24]])
def test_counts_that_no_arrangement_places_are_refused(counts):
    with pytest.raises(LayoutError, match="no arrangement of 43 tails holds every cell"):
        vga_tail_array.arrangement(counts, 4.42, 8.16)


def test_a_cell_count_that_no_arrangement_places_stops_the_array(root, allowed):
    params = dict(block_sizes(root, KIT, "vga-tail-array"), cell5_units=5)
    with pytest.raises(LayoutError, match="no arrangement of 43 tails"):
        vga_tail_array.build(KIT, params, unit_current=allowed)


# connectivity read back from the GDS

def test_each_line_reaches_exactly_its_cells_tails(array):
    built, params, path = array
    found = vga_tail_array.cs_reach(path, RULES)
    fingers = fingers_of(params)
    assert len(found["VTAIL"]) == len(found["VSS"]) == sum(counts_of(params)) * fingers
    assert vga_tail_array.check_cs_reach(found, built.placements, fingers) == {
        f"CS{cell}": count for cell, count in enumerate(counts_of(params))}
    for cell, count in enumerate(counts_of(params)):
        assert len(found[f"CS{cell}"]) == count * fingers


def cut(path, target, rect, layer="met1", flat=False):
    """A copy of a GDS file with `rect` cleared from one layer of its top cell, flattened first
    with `flat`."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    if flat:
        top.flatten(-1, True)
    index = layout.find_layer(*RULES.LAYERS[layer])
    shapes = kdb.Region(top.shapes(index)) - kdb.Region(
        kdb.DBox(rect.x0, rect.y0, rect.x1, rect.y1).to_itype(layout.dbu))
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)
    layout.write(str(target))


@pytest.mark.parametrize("cell", [0, 4])
def test_an_array_with_one_drain_cut_is_refused(array, tmp_path, cell):
    built, params, path = array
    placement = [p for p in built.placements if p.cell == cell][-1]
    drain = built.tail.pins["CS"]
    x = placement.outline.x0 + drain.cx
    # the drop's first metal between the drain's pad and the landing
    landing = placement.outline.y0 + built.landings[cell]
    pad = Rect(0, placement.outline.y0 + drain.y0, 0, placement.outline.y0 + drain.y1)
    y = (landing + pad.y0) / 2 if landing < pad.y0 else (landing + pad.y1) / 2
    cut(path, tmp_path / "cut.gds", Rect(x - 0.3, y - 0.1, x + 0.3, y + 0.1))
    found = vga_tail_array.cs_reach(tmp_path / "cut.gds", RULES)
    count = counts_of(params)[cell]
    assert len(found[f"CS{cell}"]) == (count - 1) * fingers_of(params)
    with pytest.raises(LayoutError, match=f"CS{cell} reaches {count - 1} of its cell's {count} "
                                          "tails"):
        vga_tail_array.check_cs_reach(found, built.placements, fingers_of(params))


def test_an_array_with_one_gate_cut_is_refused(array, tmp_path):
    built, params, path = array
    gate = built.tail.pins["VTAIL"]
    placement = built.placements[5]
    x, y = placement.outline.x0 + gate.cx, placement.outline.y0 + gate.cy
    cut(path, tmp_path / "cut.gds", Rect(x - 0.1, y - 0.1, x + 0.1, y + 0.1), "via1")
    found = vga_tail_array.cs_reach(tmp_path / "cut.gds", RULES)
    every = sum(counts_of(params)) * fingers_of(params)
    with pytest.raises(LayoutError, match=f"VTAIL reaches {every - fingers_of(params)} "
                                          f"fingers, not {every}"):
        vga_tail_array.check_cs_reach(found, built.placements, fingers_of(params))


def test_an_array_with_one_tail_cut_from_its_rail_is_refused(array, tmp_path):
    built, params, path = array
    placement = built.placements[len(built.placements) // 2]
    rail, diffusion = built.tail.rail, built.tail.row.strip.diffusion
    x, y = placement.outline.x0, placement.outline.y0
    # the sources' local interconnect between the rail and the diffusion
    cut(path, tmp_path / "cut.gds", Rect(x + diffusion.x0, y + rail.y1 + 0.01, x + diffusion.x1,
                                         y + diffusion.y0 - 0.01), "li", flat=True)
    found = vga_tail_array.cs_reach(tmp_path / "cut.gds", RULES)
    every = sum(counts_of(params)) * fingers_of(params)
    assert len(found["VTAIL"]) == every
    with pytest.raises(LayoutError, match=f"VSS reaches {every - fingers_of(params)} fingers, "
                                          f"not {every}"):
        vga_tail_array.check_cs_reach(found, built.placements, fingers_of(params))


def test_reach_of_a_layout_without_a_line_label_is_refused(array, tmp_path):
    _, _, path = array
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for name in ("met4_label", "met4_pin"):
        shapes = top.shapes(layout.find_layer(*RULES.LAYERS[name]))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == "CS3":
                shapes.erase(shape)
    layout.write(str(tmp_path / "unlabelled.gds"))
    with pytest.raises(LayoutError, match="holds no net labelled CS3"):
        vga_tail_array.cs_reach(tmp_path / "unlabelled.gds", RULES)


@pytest.mark.parametrize("text", [None, "not a GDS file"])
def test_a_missing_or_unreadable_layout_is_refused(tmp_path, text):
    path = tmp_path / "vga_tail_array.gds"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LayoutError, match="cannot read"):
        vga_tail_array.cs_reach(path, RULES)
    with pytest.raises(LayoutError, match="cannot read"):
        readback.tap_reach(path, RULES, "vga_tail_array")


# each line's drop

def drawn_box(path, layer, x, y):
    """The bounding box in um of the drawn shape of `layer` through (x, y)."""
    layout = kdb.Layout()
    layout.read(str(path))
    shapes = region(layout, layout.top_cell(), RULES.LAYERS[layer]).merged()
    probe = kdb.Region(kdb.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(layout.dbu))
    return shapes.interacting(probe).bbox().to_dtype(layout.dbu)


def hand_drop(built, path, cell, unit_current):
    """The drop from the cell's farthest tail to its pin, by superposition: each tail's current
    flows from its drop along its row's line to the spine's middle and up the spine to the top
    edge, and a tail sees every other tail's current over the stretch that their paths share.
    The lines' widths and the spine's top are read from the GDS."""
    line = built.lines[f"CS{cell}"]
    drain = built.tail.pins["CS"]
    spine = drawn_box(path, vga_tail_array.SPINE_LAYER, line.spine.cx, line.spine.cy)
    rows = {}
    for placement in built.placements:
        if placement.cell == cell:
            rows.setdefault(placement.row, []).append(placement.outline.x0 + drain.cx)
    lines = {}
    for rect, _ in line.rows:
        row = min(rows) + round((rect.cy - line.rows[0][0].cy) / built.row_pitch)
        lines[row] = drawn_box(path, vga_tail_array.LINE_LAYER, rows[row][0], rect.cy)
    ohms = RULES.SHEET_OHMS
    worst = 0.0
    for row, xs in rows.items():
        up = sum(len(others) * unit_current * ohms["met4"] / spine.width()
                 * (spine.top - max(lines[row].center().y, lines[other].center().y))
                 for other, others in rows.items())
        middle = spine.center().x
        for side in ([x for x in xs if x < middle], [x for x in xs if x >= middle]):
            along = sum(unit_current * ohms["met3"] / lines[row].height() * abs(x - middle)
                        for x in side)
            worst = max(worst, along + up)
    return worst


def test_line_drops_follow_a_hand_calculation(array, current):
    built, params, path = array
    found = vga_tail_array.drops(built.lines, current, RULES.SHEET_OHMS)
    for cell, count in enumerate(counts_of(params)):
        taps = sum(len(xs) for _, xs in built.lines[f"CS{cell}"].rows)
        assert taps == count
        assert found[f"CS{cell}"] == pytest.approx(hand_drop(built, path, cell, current),
                                                   rel=1e-6)
    assert vga_tail_array.check_drops(found) == found


def test_the_lines_hold_their_drops_at_the_largest_current_that_sizing_may_choose(
        array, allowed, current):
    built, _, _ = array
    assert current <= allowed
    found = vga_tail_array.drops(built.lines, allowed, RULES.SHEET_OHMS)
    assert vga_tail_array.check_drops(found) == found
    # the large cell's spine is as narrow as its drop allows
    least = vga_tail_array.least_widths(Drawing(RULES, "probe"))
    line, spine = built.widths[0]
    assert spine > least[1]
    narrower = vga_tail_array.build(KIT, array[1], line_widths={**built.widths,
                                                                0: (line, spine - 0.01)})
    with pytest.raises(LayoutError, match="CS0 drops"):
        vga_tail_array.check_drops(vga_tail_array.drops(narrower.lines, allowed,
                                                        RULES.SHEET_OHMS))


def test_a_line_at_the_least_width_for_the_large_cell_drops_too_much(array, current):
    built, params, _ = array
    least = vga_tail_array.least_widths(Drawing(RULES, "probe"))
    narrow = vga_tail_array.build(KIT, params, line_widths={**built.widths, 0: least})
    found = vga_tail_array.drops(narrow.lines, current, RULES.SHEET_OHMS)
    with pytest.raises(LayoutError, match="CS0 drops .* mV from its farthest tail to its pin, "
                                          f"more than {LIMIT * 1e3:g} mV"):
        vga_tail_array.check_drops(found)


def test_widths_that_do_not_settle_in_the_drawings_allowed_are_refused(array, allowed,
                                                                        monkeypatch):
    # the first drawing has every line at its least width, which the large cell overdraws
    monkeypatch.setattr(vga_tail_array, "WIDTH_ROUNDS", 1)
    with pytest.raises(LayoutError, match="the common-source lines drop .* mV after 1 "
                                          "drawings"):
        vga_tail_array.build(KIT, array[1], unit_current=allowed)


@pytest.mark.parametrize("unit_current", [None, 0.0, -1e-6])
def test_an_array_without_a_current_to_size_its_lines_for_is_refused(array, unit_current):
    with pytest.raises(LayoutError, match="need a unit current"):
        vga_tail_array.build(KIT, array[1], unit_current=unit_current)


def band(built):
    """The height that one row's lines take, from the lowest line's bottom to the highest's
    top, in um."""
    firsts = [min(line.rows, key=lambda item: item[0].cy)[0] for line in built.lines.values()]
    lowest = min(firsts, key=lambda rect: rect.y0)
    rows = {net: round((rect.y0 - lowest.y0) // built.row_pitch)
            for net, rect in zip(built.lines, firsts)}
    return max(rect.y1 - rows[net] * built.row_pitch
               for net, rect in zip(built.lines, firsts)) - lowest.y0


def test_the_row_pitch_holds_the_tail_and_its_lines(array):
    built, _, _ = array
    assert built.row_pitch >= vga_tail_array.tail_row_pitch(built.tail) - 1e-9
    assert built.row_pitch >= band(built) + vga_tail_array.LINE_SPACE - 1e-9


@pytest.mark.parametrize("width", [1.3, 2.6])
def test_the_row_pitch_grows_with_wider_lines(array, width):
    built, params, _ = array
    wide = vga_tail_array.build(KIT, params, line_widths={**built.widths,
                                                          0: (width, built.widths[0][1])})
    assert wide.row_pitch >= band(wide) + vga_tail_array.LINE_SPACE - 1e-9
    assert wide.row_pitch >= built.row_pitch


def test_line_widths_for_too_few_cells_are_refused(array):
    built, params, _ = array
    widths = {cell: built.widths[cell] for cell in range(5)}
    with pytest.raises(LayoutError, match="line widths are given for cells"):
        vga_tail_array.build(KIT, params, line_widths=widths)


def test_spines_too_wide_for_the_array_are_refused(array):
    built, params, _ = array
    span = built.columns * built.pitch
    with pytest.raises(LayoutError, match="do not fit across the"):
        vga_tail_array.build(KIT, params, line_widths={**built.widths, 0: (0.5, span)})


@pytest.mark.parametrize("first, second", [("CS0", "CS1"), ("CS1", "CS0")])
def test_drops_just_past_the_limit_are_refused_on_either_line(first, second):
    found = {first: LIMIT + 1e-6, second: LIMIT - 1e-6}
    with pytest.raises(LayoutError, match=f"{first} drops {(LIMIT + 1e-6) * 1e3:.3f} mV"):
        vga_tail_array.check_drops(found)
    found[first] = LIMIT - 1e-7
    assert vga_tail_array.check_drops(found) == found


def test_no_drops_are_refused():
    with pytest.raises(LayoutError, match="no line drops"):
        vga_tail_array.check_drops({})


def prediction(tmp_path, currents):
    path = tmp_path / "vga_fine.prediction.json"
    corners = {name: {"operating_point": {"unit_current_ua": value}}
               for name, value in currents.items()}
    path.write_text(json.dumps({"corners": corners}))
    return path


@pytest.mark.parametrize("currents", [{"ss": 50.0, "ff": 70.0}, {"ff": 70.0, "ss": 50.0}])
def test_the_largest_unit_current_is_taken(tmp_path, currents):
    assert vga_tail_array.largest_unit_current(prediction(tmp_path, currents)) == (
        pytest.approx(70e-6), "ff")


def test_the_largest_unit_current_that_sizing_may_choose_shares_the_supply_ceiling(allowed):
    # 4 mA less sizing's 0.4 mA margin, over 42 units and the bias's five branches
    assert allowed == pytest.approx(3.6e-3 / 47)


def specification_copy(tmp_path, root, limits=None, spec=None):
    for name, text in (("signoff/vga_fine_sky130.limits.toml", limits),
                       ("specs/vga_fine.toml", spec)):
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        original = (root / name).read_text()
        target.write_text(original if text is None else text(original))
    return tmp_path


@pytest.mark.parametrize("limits, spec, message", [
    (lambda text: text.replace('name = "supply_current"', 'name = "supply"'), None,
     "has no max of the row 'supply_current'"),
    (None, lambda text: text.replace("branches = 5", ""), r"\[bias\] lacks branches"),
    (None, lambda text: text + "[[", "vga_fine.toml")])
def test_a_missing_or_garbled_specification_stops_the_lines(tmp_path, root, limits, spec,
                                                             message):
    with pytest.raises((SizingError, SpecificationError), match=message):
        vga_tail_array.allowed_unit_current(specification_copy(tmp_path, root, limits, spec), KIT)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the prediction"),
    ("{", "holds no corners"),
    ('{"corners": {}}', "holds no corners"),
    ('{"corners": {"tt": {"operating_point": {}}}}', "corner tt has no unit current"),
    ('{"corners": {"tt": {"operating_point": {"unit_current_ua": "nan"}}}}',
     "corner tt has a unit current of nan")])
def test_a_missing_or_garbled_prediction_is_refused(tmp_path, text, message):
    path = tmp_path / "vga_fine.prediction.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LayoutError, match=message):
        vga_tail_array.largest_unit_current(path)


# ports and taps

def labelled_once(path, cell, ports):
    labels = metal_labels(path, RULES, cell)
    assert all(on for _, _, on in labels), labels
    assert Counter(text for text, _, _ in labels) == Counter(ports)


def test_every_port_of_the_array_is_labelled_once_on_metal_in_the_top_cell(array):
    labelled_once(array[2], "vga_tail_array", vga_tail_array.PORTS)


def test_every_port_of_the_tail_is_labelled_once_on_metal_in_the_top_cell(tail):
    labelled_once(tail[2], "vga_tail", vga_tail.PORTS)


def within_reach(path, cell):
    found = readback.tap_reach(path, RULES, cell)
    assert readback.check_tap_reach(found, REACH) <= REACH


def test_a_contacted_tap_lies_within_reach_of_every_finger_of_the_array(array):
    within_reach(array[2], "vga_tail_array")


def test_a_contacted_tap_lies_within_reach_of_every_finger_of_the_tail(tail):
    within_reach(tail[2], "vga_tail")


def test_a_contacted_tap_lies_within_reach_of_every_finger_of_the_unit(unit):
    within_reach(unit[1], "vga_unit")


def test_the_implants_enclose_the_diffusion_and_tap_of_the_tail_the_unit_and_the_array(
        tail, unit, array):
    for path, cell in ((tail[2], "vga_tail"), (unit[1], "vga_unit"),
                       (array[2], "vga_tail_array")):
        assert readback.short_implant_enclosures(path, RULES, cell) == []


def row_area(built, row):
    """The diffusion of one row of tails, from the first tail's to the last's, in um."""
    diffusion = built.tail.row.strip.diffusion
    placed = [p.outline for p in built.placements if p.row == row]
    return Rect(min(r.x0 for r in placed) + diffusion.x0, placed[0].y0 + diffusion.y0,
                max(r.x0 for r in placed) + diffusion.x1, placed[0].y0 + diffusion.y1)


def test_each_row_of_tails_lies_in_the_closed_substrate_ring(array):
    built, _, path = array
    for row in range(built.rows):
        assert ring_closed(path, RULES.LAYERS["tap"], row_area(built, row)), row
    first, last = row_area(built, 0), row_area(built, built.rows - 1)
    across = Rect(first.x0, first.y0, last.x1, last.y1)
    assert not ring_closed(path, RULES.LAYERS["tap"], across)


def test_fingers_far_from_every_tap_but_the_ring_are_found(array, tmp_path):
    built, _, path = array
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    tap = layout.find_layer(*RULES.LAYERS["tap"])
    # keep the ring's four sides, which enclose the rows, and clear every rail
    sides = [shape.dbbox() for shape in top.shapes(tap).each()
             if min(shape.dbbox().width(), shape.dbbox().height())
             == pytest.approx(vga_tail_array.RING_WIDTH)]
    assert len(sides) == 4
    for cell in layout.each_cell():
        cell.shapes(tap).clear()
    for side in sides:
        top.shapes(tap).insert(side)
    layout.write(str(tmp_path / "ring_only.gds"))
    found = readback.tap_reach(tmp_path / "ring_only.gds", RULES, "vga_tail_array")
    with pytest.raises(LayoutError, match="from the nearest contacted substrate tap, more than "
                                          f"{REACH:g} um"):
        readback.check_tap_reach(found, REACH)


def probe_layout(path, fingers, tap):
    """A GDS file with NMOS fingers and one contacted substrate tap, each a Rect in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")

    def box(name, rect):
        top.shapes(layout.layer(*RULES.LAYERS[name])).insert(
            kdb.DBox(rect.x0, rect.y0, rect.x1, rect.y1))

    for finger in fingers:
        box("diff", finger.grown(0.3, 0))
        box("nsdm", finger.grown(0.5))
        box("poly", finger.grown(0, 0.2))
    for name in ("tap", "psdm"):
        box(name, tap)
    box("contact", Rect(tap.cx - 0.085, tap.cy - 0.085, tap.cx + 0.085, tap.cy + 0.085))
    layout.write(str(path))


@pytest.mark.parametrize("gap", [REACH - 0.01, REACH + 0.01])
def test_a_finger_is_as_far_from_a_tap_as_its_farthest_corner(tmp_path, gap):
    probe_layout(tmp_path / "probe.gds", [Rect(2, 0, 2.5, 1), Rect(gap - 1.5, 0, gap + 1, 1)],
                 Rect(0, 0, 1, 1))
    found = readback.tap_reach(tmp_path / "probe.gds", RULES, "probe")
    assert sorted(round(distance, 3) for _, distance in found) == [1.5, round(gap, 3)]


@pytest.mark.parametrize("far_first", [True, False])
@pytest.mark.parametrize("distance, passes", [(REACH - 0.01, True), (REACH + 0.01, False)])
def test_a_finger_just_out_of_reach_is_refused_in_either_order(far_first, distance, passes):
    found = [(Rect(20, 0, 20.5, 1), distance), (Rect(2, 0, 2.5, 1), 1.5)]
    if not far_first:
        found.reverse()
    if passes:
        assert readback.check_tap_reach(found, REACH) == distance
    else:
        with pytest.raises(LayoutError, match=f"the finger at \\(20.250, 0.500\\) um lies "
                                              f"{distance:.3f} um"):
            readback.check_tap_reach(found, REACH)


def test_a_tap_without_a_contact_is_no_tap(tmp_path):
    probe_layout(tmp_path / "probe.gds", [Rect(2, 0, 2.5, 1)], Rect(0, 0, 1, 1))
    layout = kdb.Layout()
    layout.read(str(tmp_path / "probe.gds"))
    layout.top_cell().shapes(layout.find_layer(*RULES.LAYERS["contact"])).clear()
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(LayoutError, match="holds no contacted substrate tap"):
        readback.tap_reach(tmp_path / "bare.gds", RULES, "probe")


def test_no_fingers_are_refused():
    with pytest.raises(LayoutError, match="no fingers to check"):
        readback.check_tap_reach([], REACH)


# the tail alone and the replica's tail

def test_the_tail_follows_its_sizes_file(tail):
    _, params, path = tail
    fingers = int(params["tail_nf"])
    assert readback.working_fingers(path, RULES, "vga_tail") == [
        (params["tail_l"], round(params["tail_w"] / fingers, 6))] * fingers


@pytest.mark.parametrize("fingers, length", [(1, 0.15), (2, 0.15), (2, 0.5), (6, 1.0)])
def test_tails_of_few_or_many_fingers_follow_their_sizes(tmp_path, root, fingers, length):
    params = dict(block_sizes(root, KIT, "vga-tail"), tail_nf=fingers, tail_l=length,
                  tail_w=round(1.5 * fingers, 6))
    built = vga_tail.build(KIT, params)
    built.drawing.write(tmp_path / "vga_tail.gds")
    assert readback.working_fingers(tmp_path / "vga_tail.gds", RULES, "vga_tail") == [
        (length, 1.5)] * fingers
    # the drains' pad keeps the first-metal spacing from the gate's, on the gate's right
    drain, gate = built.pins["CS"], built.pins["VTAIL"]
    assert drain.x0 - gate.x1 >= RULES.RULES["met1_space"][0] - 1e-9


def test_the_drains_pad_stands_at_the_middle_of_three_fingers_or_more(tail):
    built, _, _ = tail
    assert built.pins["CS"].cx == pytest.approx(built.pitch / 2)


@pytest.mark.parametrize("length, widened", [
    # a column is 0.28 um wide. The one left of the first working gate keeps the poly spacing
    # between its pad and the dummy's, 0.48 um less the finger's length, and the one right of
    # it keeps the local interconnect spacing from the gate's contact to the drains, 0.68 um
    # less the length.
    (0.4, {}), (0.395, {2: 0.29}), (0.2, {2: 0.48}), (0.195, {1: 0.29, 2: 0.49}),
    (0.15, {1: 0.33, 2: 0.53})])
def test_the_columns_beside_the_gate_contact_widen_for_short_fingers(length, widened):
    layers = vga_unit.Layers(Drawing(RULES, "probe"))
    assert vga_unit.tail_columns(layers, length) == pytest.approx(widened)


@pytest.fixture(scope="module")
def narrow(tmp_path_factory, root, allowed):
    """The tail array of tails with fingers of the kit's least width, whose drops land above
    the VTAIL line."""
    params = dict(block_sizes(root, KIT, "vga-tail-array"), **THREE_FINGERS)
    params["tail_w"] = 1.26
    built = vga_tail_array.build(KIT, params, unit_current=allowed)
    path = tmp_path_factory.mktemp("narrow") / "vga_tail_array.gds"
    built.drawing.write(path)
    return built, params, path


def test_drops_above_the_vtail_line_reach_their_lines(narrow):
    built, params, path = narrow
    gate = built.tail.pins["VTAIL"]
    assert max(built.landings.values()) > gate.cy
    assert min(built.landings.values()) > built.tail.rail.y1
    found = vga_tail_array.cs_reach(path, RULES)
    assert vga_tail_array.check_cs_reach(found, built.placements, fingers_of(params)) == {
        f"CS{cell}": count for cell, count in enumerate(counts_of(params))}
    assert built.row_pitch >= band(built) + vga_tail_array.LINE_SPACE - 1e-9


def test_the_tail_without_its_sizes_is_refused(tmp_path, capsys):
    folder = tmp_path / "cells" / "sky130"
    folder.mkdir(parents=True)
    (folder / "vga_tail.param").write_text(".param tail_w=11.94 tail_l=0.5\n")
    assert main(["layout", "vga-tail", "--kit", "sky130A", "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().err == ("vastra: the sizes of vga_tail on sky130A hold no "
                                       "tail_nf\n")
    assert not (tmp_path / "build").exists()


def test_the_array_without_a_cell_count_is_refused(array, allowed):
    _, params, _ = array
    cut_counts = {key: value for key, value in params.items() if key != "cell3_units"}
    with pytest.raises(LayoutError, match="hold no cell3_units$"):
        vga_tail_array.build(KIT, cut_counts, unit_current=allowed)


@pytest.mark.parametrize("block", ["vga-tail", "vga-tail-array"])
def test_the_blocks_are_written_into_the_build_folder(tmp_path, capsys, root, block):
    folder = tmp_path / "cells" / "sky130"
    folder.mkdir(parents=True)
    for name in ("vga_tail", "vga_counts"):
        (folder / f"{name}.param").write_text((root / "cells" / "sky130" / f"{name}.param")
                                              .read_text())
    specification_copy(tmp_path, root)
    assert main(["layout", block, "--kit", "sky130A", "--root", str(tmp_path)]) == 0
    cell = block.replace("-", "_")
    assert (tmp_path / "build" / "sky130" / "gds" / f"{cell}.gds").is_file()


def shapes_in(path, names, window, shift=(0, 0)):
    """The shapes of some layers of a GDS file's top cell inside a window in um, moved by
    `shift`, each layer as a merged region."""
    layout = kdb.Layout()
    layout.read(str(path))
    clip = kdb.Region(kdb.DBox(window.x0, window.y0, window.x1, window.y1).to_itype(layout.dbu))
    move = kdb.DTrans(*shift).to_itype(layout.dbu)
    return {name: (region(layout, layout.top_cell(), RULES.LAYERS[name]) & clip)
            .transformed(move).merged() for name in names}


def test_the_unit_draws_the_tail_as_the_tail_alone_does(tail, unit):
    alone, _, alone_path = tail
    built, path = unit
    row, own = alone.row.strip.diffusion, built.rows["tail"].diffusion
    window = Rect(row.x0 - 0.1, alone.rail.y1, row.x1 + 0.1, alone.row.bar.y1 + 0.1)
    shift = (own.x0 - row.x0, own.y0 - row.y0)
    moved = Rect(window.x0 + shift[0], window.y0 + shift[1], window.x1 + shift[0],
                 window.y1 + shift[1])
    names = ("diff", "poly", "contact", "li")
    expected = shapes_in(alone_path, names, window, shift)
    drawn = shapes_in(path, names, moved)
    for name in names:
        assert (expected[name] ^ drawn[name]).is_empty(), name


@pytest.mark.parametrize("side", ["left", "right"])
def test_the_replica_tail_sees_the_neighbours_of_the_array_edge_tails(array, unit, side):
    built, _, path = array
    unit_built, unit_path = unit
    row = built.rows // 2
    column = 0 if side == "left" else built.columns - 1
    placement = next(p for p in built.placements if (p.row, p.column) == (row, column))
    diffusion = built.tail.row.strip.diffusion
    edge_tail = Rect(placement.outline.x0 + diffusion.x0, placement.outline.y0 + diffusion.y0,
                     placement.outline.x0 + diffusion.x1, placement.outline.y0 + diffusion.y1)
    strip = unit_built.rows[f"tail_edge_{side}"].diffusion
    reach = vga_unit.TAIL_GAP + strip.width + 1.0
    window = Rect(edge_tail.x0 - reach if side == "left" else edge_tail.x0, edge_tail.y0 - 0.2,
                  edge_tail.x1 if side == "left" else edge_tail.x1 + reach, edge_tail.y1 + 0.15)
    own = unit_built.rows["tail"].diffusion
    shift = (own.x0 - edge_tail.x0, own.y0 - edge_tail.y0)
    moved = Rect(window.x0 + shift[0], window.y0 + shift[1], window.x1 + shift[0],
                 window.y1 + shift[1])
    names = ("diff", "poly")
    expected = shapes_in(path, names, window, shift)
    drawn = shapes_in(unit_path, names, moved)
    for name in names:
        assert not drawn[name].is_empty(), name
        assert (expected[name] ^ drawn[name]).is_empty(), name
