import json
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import metal_labels, region
from vastra.cli import block_sizes, main
from vastra.kits import get_kit
from vastra.layout import rules_sky130, vga_tail, vga_tail_array, vga_unit
from vastra.layout.nwell import ring_closed
from vastra.layout.primitives import LayoutError, Rect
from vastra.layout.unit_cell_array import Placement, centroid_offsets, check_centroids
from vastra.layout.vga_array import extract

RULES = rules_sky130
KIT = get_kit("sky130A")
REACH = RULES.RULES["substrate_tap_reach"][0]
LIMIT = vga_tail_array.DROP_LIMIT


@pytest.fixture(scope="module")
def array(tmp_path_factory, root):
    params = block_sizes(root, KIT, "vga-tail-array")
    built = vga_tail_array.build(KIT, params)
    path = tmp_path_factory.mktemp("tail_array") / "vga_tail_array.gds"
    built.drawing.write(path)
    return built, params, path


@pytest.fixture(scope="module")
def tail(tmp_path_factory, root):
    params = block_sizes(root, KIT, "vga-tail")
    built = vga_tail.build(KIT, params)
    path = tmp_path_factory.mktemp("tail") / "vga_tail.gds"
    built.drawing.write(path)
    return built, params, path


@pytest.fixture(scope="module")
def unit(tmp_path_factory, root):
    built = vga_unit.build(KIT, block_sizes(root, KIT, "vga-unit"))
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
    built, _, _ = array
    assert 60 <= built.outline.width <= 80
    pins = [built.pins[f"CS{cell}"][1] for cell in range(vga_tail_array.CELLS)]
    assert [pin.cx for pin in pins] == sorted(pin.cx for pin in pins)
    assert all(pin.y1 == pytest.approx(built.outline.y1) for pin in pins)


# connectivity read back from the GDS

def test_each_line_reaches_exactly_its_cells_tails(array):
    built, params, path = array
    found = vga_tail_array.cs_reach(path, RULES)
    fingers = fingers_of(params)
    assert len(found["VTAIL"]) == sum(counts_of(params)) * fingers
    assert vga_tail_array.check_cs_reach(found, built.placements, fingers) == {
        f"CS{cell}": count for cell, count in enumerate(counts_of(params))}
    for cell, count in enumerate(counts_of(params)):
        assert len(found[f"CS{cell}"]) == count * fingers


def cut(path, target, rect, layer="met1"):
    """A copy of a GDS file with `rect` cleared from one layer of its top cell."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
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
    y = placement.outline.y0 + drain.y0 - 0.5
    cut(path, tmp_path / "cut.gds", Rect(x - 0.3, y - 0.2, x + 0.3, y))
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
        vga_tail_array.tap_reach(path, RULES, "vga_tail_array")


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
        row = int(rect.cy // built.row_pitch)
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


def test_a_line_at_the_least_width_for_the_large_cell_drops_too_much(array, current):
    _, params, _ = array
    least = (RULES.RULES["met3_width"][0], RULES.RULES["met4_width"][0])
    widths = {**vga_tail_array.LINE_WIDTHS, 0: least}
    built = vga_tail_array.build(KIT, params, line_widths=widths)
    found = vga_tail_array.drops(built.lines, current, RULES.SHEET_OHMS)
    with pytest.raises(LayoutError, match="CS0 drops .* mV from its farthest tail to its pin, "
                                          f"more than {LIMIT * 1e3:g} mV"):
        vga_tail_array.check_drops(found)


@pytest.mark.parametrize("width, fits", [(1.3, True), (1.31, False)])
def test_lines_too_wide_for_a_row_are_refused(array, width, fits):
    _, params, _ = array
    widths = {**vga_tail_array.LINE_WIDTHS, 0: (width, vga_tail_array.LINE_WIDTHS[0][1])}
    if fits:
        vga_tail_array.build(KIT, params, line_widths=widths)
    else:
        # 1.31 um and five lines of 0.5 um with five spaces of 0.3 um, and one more space to the
        # next row's lines, which overfills the row
        with pytest.raises(LayoutError, match="the common-source lines take 5.310 um of a "
                                              f"{vga_tail_array.ROW_PITCH:g} um row"):
            vga_tail_array.build(KIT, params, line_widths=widths)


def test_line_widths_for_too_few_cells_are_refused(array):
    _, params, _ = array
    widths = {cell: vga_tail_array.LINE_WIDTHS[cell] for cell in range(5)}
    with pytest.raises(LayoutError, match="line widths are given for cells"):
        vga_tail_array.build(KIT, params, line_widths=widths)


def test_a_row_pitch_below_the_tails_need_is_refused(array, monkeypatch):
    built, _, _ = array
    needed = vga_tail_array.check_row_pitch(built.tail)
    monkeypatch.setattr(vga_tail_array, "ROW_PITCH", needed)
    assert vga_tail_array.check_row_pitch(built.tail) == needed
    monkeypatch.setattr(vga_tail_array, "ROW_PITCH", needed - 0.005)
    with pytest.raises(LayoutError, match=f"the tail needs a row pitch of {needed:.3f} um"):
        vga_tail_array.check_row_pitch(built.tail)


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

@pytest.mark.parametrize("drawn, cell, ports", [
    ("array", "vga_tail_array", vga_tail_array.PORTS), ("tail", "vga_tail", vga_tail.PORTS)])
def test_every_port_is_labelled_once_on_metal_in_the_top_cell(request, drawn, cell, ports):
    path = request.getfixturevalue(drawn)[2]
    labels = metal_labels(path, RULES, cell)
    assert all(on for _, _, on in labels), labels
    assert Counter(text for text, _, _ in labels) == Counter(ports)


@pytest.mark.parametrize("drawn, cell", [("array", "vga_tail_array"), ("tail", "vga_tail"),
                                         ("unit", "vga_unit")])
def test_a_contacted_tap_lies_within_reach_of_every_finger(request, drawn, cell):
    path = request.getfixturevalue(drawn)[-1]
    found = vga_tail_array.tap_reach(path, RULES, cell)
    assert vga_tail_array.check_tap_reach(found, REACH) <= REACH


def row_area(built, row):
    """The diffusion of one row of tails, from the first tail's to the last's, in um."""
    diffusion = built.tail.row.strip.diffusion
    placed = [p.outline for p in built.placements if p.row == row]
    return Rect(min(r.x0 for r in placed) + diffusion.x0, placed[0].y0 + diffusion.y0,
                max(r.x0 for r in placed) + diffusion.x1, placed[0].y0 + diffusion.y1)


def test_each_row_of_tails_lies_in_the_closed_substrate_ring(array):
    built, _, path = array
    for row in range(vga_tail_array.ROWS):
        assert ring_closed(path, RULES.LAYERS["tap"], row_area(built, row)), row
    first, last = row_area(built, 0), row_area(built, vga_tail_array.ROWS - 1)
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
    found = vga_tail_array.tap_reach(tmp_path / "ring_only.gds", RULES, "vga_tail_array")
    with pytest.raises(LayoutError, match="from the nearest contacted substrate tap, more than "
                                          f"{REACH:g} um"):
        vga_tail_array.check_tap_reach(found, REACH)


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
    found = vga_tail_array.tap_reach(tmp_path / "probe.gds", RULES, "probe")
    assert sorted(round(distance, 3) for _, distance in found) == [1.5, round(gap, 3)]


@pytest.mark.parametrize("far_first", [True, False])
@pytest.mark.parametrize("distance, passes", [(REACH - 0.01, True), (REACH + 0.01, False)])
def test_a_finger_just_out_of_reach_is_refused_in_either_order(far_first, distance, passes):
    found = [(Rect(20, 0, 20.5, 1), distance), (Rect(2, 0, 2.5, 1), 1.5)]
    if not far_first:
        found.reverse()
    if passes:
        assert vga_tail_array.check_tap_reach(found, REACH) == distance
    else:
        with pytest.raises(LayoutError, match=f"the finger at \\(20.250, 0.500\\) um lies "
                                              f"{distance:.3f} um"):
            vga_tail_array.check_tap_reach(found, REACH)


def test_a_tap_without_a_contact_is_no_tap(tmp_path):
    probe_layout(tmp_path / "probe.gds", [Rect(2, 0, 2.5, 1)], Rect(0, 0, 1, 1))
    layout = kdb.Layout()
    layout.read(str(tmp_path / "probe.gds"))
    layout.top_cell().shapes(layout.find_layer(*RULES.LAYERS["contact"])).clear()
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(LayoutError, match="holds no contacted substrate tap"):
        vga_tail_array.tap_reach(tmp_path / "bare.gds", RULES, "probe")


def test_no_fingers_are_refused():
    with pytest.raises(LayoutError, match="no fingers to check"):
        vga_tail_array.check_tap_reach([], REACH)


# the tail alone and the replica's tail

def working_gates(path, cell):
    """The length and width of every finger that is no dummy, read back from the GDS."""
    l2n, circuit, drawn, layout = extract(path, cell, RULES)
    found = []
    for device in circuit.each_device():
        nets = {device.net_for_terminal(t).expanded_name() for t in ("S", "G", "D")}
        if len(nets) > 1:
            found.append((round(device.parameter("L"), 6), round(device.parameter("W"), 6)))
    return found


def test_the_tail_follows_its_sizes_file(tail):
    _, params, path = tail
    fingers = int(params["tail_nf"])
    assert working_gates(path, "vga_tail") == [
        (params["tail_l"], round(params["tail_w"] / fingers, 6))] * fingers


def test_the_tail_without_its_sizes_is_refused(tmp_path, capsys):
    folder = tmp_path / "cells" / "sky130"
    folder.mkdir(parents=True)
    (folder / "vga_tail.param").write_text(".param tail_w=11.94 tail_l=0.5\n")
    assert main(["layout", "vga-tail", "--kit", "sky130A", "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().err == ("vastra: the sizes of vga_tail on sky130A hold no "
                                       "tail_nf\n")
    assert not (tmp_path / "build").exists()


def test_the_array_without_a_cell_count_is_refused(array):
    _, params, _ = array
    cut_counts = {key: value for key, value in params.items() if key != "cell3_units"}
    with pytest.raises(LayoutError, match="hold no cell3_units$"):
        vga_tail_array.build(KIT, cut_counts)


@pytest.mark.parametrize("block", ["vga-tail", "vga-tail-array"])
def test_the_blocks_are_written_into_the_build_folder(tmp_path, capsys, root, block):
    folder = tmp_path / "cells" / "sky130"
    folder.mkdir(parents=True)
    for name in ("vga_tail", "vga_counts"):
        (folder / f"{name}.param").write_text((root / "cells" / "sky130" / f"{name}.param")
                                              .read_text())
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
    row = 1
    column = 0 if side == "left" else vga_tail_array.COLUMNS - 1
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
