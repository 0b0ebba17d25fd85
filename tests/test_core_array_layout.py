from collections import Counter

import klayout.db as kdb
import pytest

from vastra import report, size
from vastra.cli import block_sizes, main
from vastra.kits import get_kit
from vastra.layout import readback, rules_sky130, vga_core_array
from vastra.layout.primitives import LayoutError, Rect

from conftest import metal_labels, signoff_extract

RULES = rules_sky130
KIT = get_kit("sky130A")
CELL = "vga_core_array"
LINES = [f"CS{cell}" for cell in range(vga_core_array.CELLS)]
# The drawn line's load on the pole per um, and each unit's own output wiring beside the line and
# its drain straps at that figure: doc/studies/core_wiring.py on the block of commit b154096 (a
# 100 um probe of the channel and signoff's extraction of the block).
LINE_AF_PER_UM = 144
UNIT_OUTPUT_AF = 96


@pytest.fixture(scope="module")
def core(tmp_path_factory, root):
    params = block_sizes(root, KIT, "vga-core-array")
    built = vga_core_array.build(KIT, params)
    path = tmp_path_factory.mktemp("core") / f"{CELL}.gds"
    built.drawing.write(path)
    return built, params, path


@pytest.fixture(scope="module")
def found(core):
    _, _, path = core
    return readback.devices(path, RULES, CELL)


def units(built):
    return sum(built.counts)


def without(path, target, layer, rect):
    """A copy of the block less one rectangle of one layer."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.find_layer(*RULES.LAYERS[layer])
    shapes = kdb.Region(top.shapes(index))
    shapes -= kdb.Region(kdb.DBox(rect.x0, rect.y0, rect.x1, rect.y1).to_itype(layout.dbu))
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)
    layout.write(str(target))


# the devices on each net

def test_each_output_reaches_every_load_cascode_drain_and_compensation_gate(core):
    built, _, path = core
    found = readback.output_reach(path, RULES, CELL)
    assert readback.check_output_reach(found, units(built)) == {
        "OUTP": {"drains": 42, "gates": 42}, "OUTN": {"drains": 42, "gates": 42}}


@pytest.mark.parametrize("net", vga_core_array.OUTPUTS)
def test_a_block_with_one_drain_strap_cut_is_refused(core, tmp_path, net):
    built, _, path = core
    strap = built.figures[net].straps[5]
    middle = (strap.y0 + strap.y1) / 2
    without(path, tmp_path / "cut.gds", "met1",
            Rect(strap.x0 - 0.1, middle - 0.1, strap.x1 + 0.1, middle + 0.1))
    found = readback.output_reach(tmp_path / "cut.gds", RULES, CELL)
    assert found[net] == {"drains": 40, "gates": 42}
    with pytest.raises(LayoutError, match=f"{net} reaches 40 load-cascode drains, not 42"):
        readback.check_output_reach(found, units(built))


def test_each_common_source_line_reaches_its_cells_pairs(core):
    built, _, path = core
    wanted = {f"CS{cell}": 2 * count for cell, count in enumerate(built.counts)}
    found = readback.source_reach(path, RULES, CELL, LINES)
    assert readback.check_source_reach(found, wanted) == wanted


def test_a_block_with_one_common_source_drop_cut_is_refused(core, tmp_path, found):
    built, _, path = core
    # the first pair finger on CS3 below the channel, whose source drops to its track
    x, y = min((x, y) for x, y, names in found
               if names["G"] == "INP" and "CS3" in (names["S"], names["D"]))
    layout = kdb.Layout()
    layout.read(str(path))
    metal = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(
        *RULES.LAYERS["met1"])))
    probe = kdb.Region(kdb.DBox(x - 0.5, y - 1.5, x + 0.5, y - 1.2).to_itype(layout.dbu))
    drop = (metal & probe).bbox()
    assert not drop.empty()
    without(path, tmp_path / "cut.gds", "met1",
            Rect(drop.left / 1000 - 0.01, drop.bottom / 1000, drop.right / 1000 + 0.01,
                 drop.top / 1000))
    found = readback.source_reach(tmp_path / "cut.gds", RULES, CELL, LINES)
    assert found["CS3"] == 6
    with pytest.raises(LayoutError, match="CS3 reaches 6 pair fingers, not 8"):
        readback.check_source_reach(found, {"CS3": 8})


def test_a_missing_layout_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="cannot read"):
        readback.output_reach(tmp_path / "none.gds", RULES, CELL)


def test_a_layout_without_the_cell_is_refused(core):
    _, _, path = core
    with pytest.raises(LayoutError, match="holds no cell vga_other"):
        readback.output_reach(path, RULES, "vga_other")


# the pairs' placement

def test_each_cells_pairs_have_their_centroid_at_the_rows_centre(core):
    built, _, path = core
    fingers = readback.pair_fingers(path, RULES, CELL, LINES)
    assert sorted(fingers) == ["INN", "INP"]
    for placed in fingers.values():
        assert Counter({line: len(xs) for line, xs in placed.items()}) == Counter(
            {f"CS{cell}": count for cell, count in enumerate(built.counts)})
        offsets = readback.check_centroids(placed, built.pitch)
        assert all(abs(offset) <= built.pitch / 2 for offset in offsets.values())


def test_a_cell_with_its_pairs_all_on_one_side_is_refused(core):
    built, _, path = core
    placed = readback.pair_fingers(path, RULES, CELL, LINES)["INP"]
    centre = (min(min(xs) for xs in placed.values()) + max(max(xs) for xs in placed.values())) / 2
    lopsided = dict(placed, CS3=[centre - abs(x - centre) for x in placed["CS3"]])
    with pytest.raises(LayoutError, match="CS3's pair fingers have their centroid"):
        readback.check_centroids(lopsided, built.pitch)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("offset, passes", [(0.2149, True), (0.2151, False)])
def test_a_centroid_half_a_pitch_off_is_the_limit(first, second, offset, passes):
    fingers = {first: [-2.0, 2.0], second: [offset]}
    if passes:
        assert readback.check_centroids(fingers, 0.43)[second] == pytest.approx(offset)
    else:
        with pytest.raises(LayoutError, match=f"{second}'s pair fingers"):
            readback.check_centroids(fingers, 0.43)


@pytest.mark.parametrize("fingers", [{}, {"A": [float("nan")]}])
def test_centroids_of_missing_or_garbled_places_are_refused(fingers):
    with pytest.raises(LayoutError, match="no finite finger places"):
        readback.check_centroids(fingers, 0.43)


# the channel

def lines_of(built):
    return {net: [(rect, "met1")] for net, rect in built.lines.items()}


def test_outputs_keep_their_clearance_along_the_channel(core):
    built, _, path = core
    assert readback.channel_clearance(path, RULES, lines_of(built), CELL) == []


def with_a_wire(path, target, line, gap, below):
    """A copy of the block with a short second-metal wire along an output line, `gap` um from
    it on the side away from the channel, where it touches nothing."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    x = line.cx + 0.9
    if below:
        wire = kdb.DBox(x - 0.5, line.y0 - gap - 0.2, x + 0.5, line.y0 - gap)
    else:
        wire = kdb.DBox(x - 0.5, line.y1 + gap, x + 0.5, line.y1 + gap + 0.2)
    top.shapes(layout.find_layer(*RULES.LAYERS["met2"])).insert(wire)
    layout.write(str(target))


@pytest.mark.parametrize("net", vga_core_array.OUTPUTS)
@pytest.mark.parametrize("gap, passes", [(1.0, True), (0.99, False)])
def test_a_wire_just_inside_the_clearance_is_found(core, tmp_path, net, gap, passes):
    built, _, path = core
    line = built.lines[net]
    with_a_wire(path, tmp_path / "near.gds", line, gap, line.cy < built.channel)
    found = readback.channel_clearance(tmp_path / "near.gds", RULES, lines_of(built), CELL)
    assert (found == []) == passes
    if not passes:
        assert {(entry[0], entry[1]) for entry in found} == {(net, "met2")}


def test_clearance_without_lines_is_refused(core):
    _, _, path = core
    with pytest.raises(LayoutError, match="no channel lines of OUTP"):
        readback.channel_clearance(path, RULES, {"OUTP": []}, CELL)


# the rows' ends

def rows_of(built, names):
    found = {}
    for (net, name), rects in built.rows.items():
        if name in names:
            found[f"{net} {name}"] = Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                                          max(r.x1 for r in rects), max(r.y1 for r in rects))
    return found


def test_every_cascode_and_pair_row_ends_in_a_dummy_gate_beside_a_source(core, found):
    built, _, _ = core
    rows = rows_of(built, ("dump", "load", "pair"))
    assert len(rows) == 6
    assert readback.check_row_ends(found, rows) == rows


@pytest.mark.xfail(reason="the compensation rows end on their gate lines' diffusion without a "
                          "dummy gate: a dummy's tie to its gate line would stand beside the "
                          "output line's end, 0.2 um from it", strict=True, raises=LayoutError)
def test_every_compensation_row_ends_in_a_dummy_gate(core, found):
    built, _, _ = core
    readback.check_row_ends(found, rows_of(built, ("compensation",)))


def nets(source, gate, drain):
    return {"S": source, "G": gate, "D": drain}


ROW = Rect(0, 0, 10, 1)
SOURCE = nets("DP1", "GLOAD1", "OUTN")


@pytest.mark.parametrize("ends, message", [
    ((nets("OUTN", "OUTN", "OUTN"), nets("#3", "#3", "#3")), "a dummy gate on OUTN"),
    ((nets("#3", "#3", "#3"), nets("OUTN", "OUTN", "OUTN")), "a dummy gate on OUTN"),
    ((nets("#3", "#3", "#3"), nets("#9", "GLOAD1", "OUTN")), "ends in a device on"),
    ((nets("#9", "GLOAD1", "OUTN"), nets("#3", "#3", "#3")), "ends in a device on"),
    ((nets("VDD", "VDD", "VDD"), nets("#3", "#3", "#3")), "a dummy gate on VDD")])
def test_a_row_that_does_not_end_beside_a_source_is_refused(ends, message):
    inner = [(1.0, 0.5, nets("#3", "GLOAD1", "OUTN")), (2.0, 0.5, nets("#4", "GLOAD1", "OUTN")),
             (3.0, 0.5, nets("#4", "GLOAD1", "OUTP"))]
    devices = [(0.5, 0.5, ends[0])] + inner + [(3.5, 0.5, ends[1])]
    with pytest.raises(LayoutError, match=message):
        readback.check_row_ends(devices, {"load": ROW})


def test_a_pair_row_ends_beside_its_common_source():
    devices = [(0.5, 0.5, nets("CS1", "CS1", "CS1")), (1.0, 0.5, nets("CS1", "INP", "#7")),
               (2.0, 0.5, nets("#8", "INP", "CS1")), (2.5, 0.5, nets("CS1", "CS1", "CS1"))]
    assert readback.check_row_ends(devices, {"pair": ROW}) == {"pair": ROW}
    devices[0] = (0.5, 0.5, nets("#7", "#7", "#7"))
    with pytest.raises(LayoutError, match="dummy gate on #7"):
        readback.check_row_ends(devices, {"pair": ROW})


def test_a_row_of_one_device_is_refused():
    with pytest.raises(LayoutError, match="holds 1 devices"):
        readback.check_row_ends([(0.5, 0.5, SOURCE)], {"load": ROW})


# substrate taps

def drawn_region(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*RULES.LAYERS[name])
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_every_finger_stands_within_latch_up_reach_of_a_substrate_tap(core):
    _, _, path = core
    reach = RULES.RULES["substrate_tap_reach"][0]
    found = readback.tap_reach(path, RULES, "vga_core_array")
    assert readback.check_tap_reach(found, reach) <= reach
    with pytest.raises(LayoutError, match="from the nearest contacted substrate tap"):
        readback.check_tap_reach(found, reach / 4)


def enclosed(path):
    """Whether the substrate taps close round every diffusion of the block."""
    taps = drawn_region(path, "tap")
    inside = taps.holes() + taps
    return (drawn_region(path, "diff") - inside).is_empty()


def test_the_block_stands_in_a_closed_substrate_ring(core, tmp_path):
    built, _, path = core
    assert enclosed(path)
    ring = built.outline
    without(path, tmp_path / "opened.gds", "tap",
            Rect(ring.cx - 0.1, ring.y0 - 1, ring.cx + 0.1, ring.y0 + 2))
    assert not enclosed(tmp_path / "opened.gds")


# the conductors over each cut

# Pair and cascode widths with the compensation width. Sizing may move them from 0.8 to 1.05 um
# and from 0.5 to 0.7 um, and the contacts that fit across a column change with the width.
WIDTHS = [(0.8, 0.5), (0.835, 0.535), (0.875, 0.57), (0.93, 0.615), (1.01, 0.68), (1.05, 0.7)]


@pytest.fixture(scope="module", params=WIDTHS, ids=lambda widths: "{:g}-{:g}".format(*widths))
def resized(request, core, tmp_path_factory):
    _, params, _ = core
    pair, compensation = request.param
    sizes = dict(params, pair_w=pair, cascode_w=pair, compensation_w=compensation)
    path = tmp_path_factory.mktemp("resized") / f"{CELL}.gds"
    vga_core_array.build(KIT, sizes).drawing.write(path)
    return path


def test_every_cut_lies_inside_its_conductors_at_each_width(resized):
    assert readback.uncovered_cuts(resized, RULES, CELL) == []


def isolated_cut(path, cut):
    """A cut of the block with no other cut within 0.1 um of its top edge."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    cuts = {name: kdb.Region(top.begin_shapes_rec(layout.find_layer(*RULES.LAYERS[name])))
            for name in readback.COVERS}
    for polygon in cuts[cut].each():
        box = polygon.bbox()
        edge = kdb.Region(kdb.Box(box.left, box.top - 100, box.right, box.top + 100))
        if sum(found.interacting(edge).count() for found in cuts.values()) == 1:
            scale = layout.dbu
            return Rect(box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)
    raise AssertionError(f"no {cut} of the block stands apart from the other cuts")


@pytest.mark.parametrize("cut, conductor", [("contact", "li"), ("mcon", "li"), ("mcon", "met1")])
@pytest.mark.parametrize("inset, count", [(0.0, 0), (0.005, 1)])
def test_a_cut_just_outside_its_conductor_is_found(core, tmp_path, cut, conductor, inset, count):
    _, _, path = core
    box = isolated_cut(path, cut)
    without(path, tmp_path / "short.gds", conductor,
            Rect(box.x0, box.y1 - inset, box.x1, box.y1 + 0.05))
    found = readback.uncovered_cuts(tmp_path / "short.gds", RULES, CELL)
    assert [(name, under, x) for name, under, x, _ in found] == [
        (cut, conductor, pytest.approx(box.cx))] * count


def test_cuts_of_a_missing_layout_or_cell_are_refused(core, tmp_path):
    _, _, path = core
    with pytest.raises(LayoutError, match="cannot read"):
        readback.uncovered_cuts(tmp_path / "none.gds", RULES, CELL)
    with pytest.raises(LayoutError, match="holds no cell vga_other"):
        readback.uncovered_cuts(path, RULES, "vga_other")


def test_a_block_without_mcons_is_refused(core, tmp_path):
    built, _, path = core
    without(path, tmp_path / "bare.gds", "mcon", built.outline)
    with pytest.raises(LayoutError, match="holds no mcon in vga_core_array"):
        readback.uncovered_cuts(tmp_path / "bare.gds", RULES, CELL)


# ports, figures and sizes

def test_every_port_is_labelled_once_on_metal_in_the_top_cell(core):
    _, _, path = core
    labels = metal_labels(path, RULES, CELL)
    assert all(on for _, _, on in labels), labels
    assert Counter(text for text, _, _ in labels) == Counter(vga_core_array.PORTS)


def test_drawn_figures_follow_the_geometry(core):
    built, params, _ = core
    figures = vga_core_array.geometry(KIT, params)
    groups = len(built.groups)
    for net in vga_core_array.OUTPUTS:
        drawn = built.figures[net]
        assert figures[net]["run_um"] == pytest.approx(drawn.line.width)
        assert figures[net]["drop_count"] == groups
        assert figures[net]["drops_um"] == pytest.approx(sum(r.height for r in drawn.straps))
        assert figures[net]["head_count"] == groups
        assert figures[net]["gate_poly_um"] > 0
    assert figures["OUTP"] == figures["OUTN"]


def test_block_sizes_without_cell_counts_are_refused(core):
    _, params, _ = core
    cut = {key: value for key, value in params.items() if key != "cell3_units"}
    with pytest.raises(LayoutError, match="hold no cell3_units$"):
        vga_core_array.build(KIT, cut)


def test_block_is_refused_on_a_kit_that_does_not_draw_it(core):
    _, params, _ = core
    with pytest.raises(LayoutError, match="drawn on sky130A only"):
        vga_core_array.build(get_kit("ihp-sg13g2"), params)


def test_more_than_two_cells_of_odd_count_are_refused():
    with pytest.raises(vga_core_array.CoreError, match="more than two cells of odd count"):
        vga_core_array.unit_groups([23, 3, 3, 5, 4, 4])


def test_units_of_each_cell_stand_mirrored_about_the_middle(core):
    built, _, _ = core
    cells = list(built.groups)
    middle = len(cells) // 2
    assert [len(group) for group in cells] == [len(group) for group in reversed(cells)]
    assert cells[:middle - 1] == [group for group in reversed(cells[middle + 1:])]
    assert Counter(cell for group in cells for cell in group) == Counter(
        {cell: count for cell, count in enumerate(built.counts)})


# each output's load on the pole in the extracted block

@pytest.fixture(scope="module")
def extracted(core, root, tmp_path_factory):
    """Signoff's extraction of the drawn block against the project's schematic."""
    _, _, path = core
    return signoff_extract(root, tmp_path_factory.mktemp("extracted"), CELL,
                           vga_core_array.PORTS, path)


def test_each_output_load_in_the_extracted_block_is_at_most_the_limit(extracted, root):
    limit = report.load_limit(size.read_spec(root / "specs" / "vga_fine.toml", KIT))
    loads = report.output_loads(report.capacitors(extracted))
    for net, (load, _, _, _) in loads.items():
        assert load <= limit, net


def test_the_reported_load_matches_a_hand_calculation(core, extracted, root, capsys):
    built, params, _ = core
    drawn = vga_core_array.geometry(KIT, params)
    assert main(["report", "wiring", "vga-core-array", "--kit", KIT.name, "--netlist",
                 str(extracted), "--root", str(root)]) == 0
    printed = {line.split("|")[1].strip(): float(line.split("|")[4].split()[0])
               for line in capsys.readouterr().out.splitlines() if line.startswith("| OUT")}
    assert sorted(printed) == ["OUTN", "OUTP"]
    for net, load in printed.items():
        length = drawn[net]["run_um"] + drawn[net]["drops_um"]
        hand = (LINE_AF_PER_UM * length + units(built) * UNIT_OUTPUT_AF) * 1e-3
        assert load == pytest.approx(hand, rel=0.20), net


def test_the_specification_floorplan_follows_the_drawn_block(core, root):
    _, params, _ = core
    drawn = vga_core_array.geometry(KIT, params)["OUTP"]
    own = size.read_spec(root / "specs" / "vga_fine.toml", KIT)["kit"][KIT.name]
    rows = report.floorplan_rows(own, {"wire_run_um": drawn["run_um"], "wire_spine_um": 0.0,
                                       "wire_drops_um": drawn["drops_um"]})
    assert all(row[-1] for row in rows), rows
