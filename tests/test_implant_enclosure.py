from types import SimpleNamespace

import klayout.db as kdb
import pytest

from vastra.cli import DRAWN, draw_block
from vastra.kits import get_kit
from vastra.layout import readback, rules_sg13g2, rules_sky130
from vastra.layout.primitives import Drawing, LayoutError, Rect

RULES = rules_sky130
KIT = get_kit("sky130A")
ENCLOSURE = RULES.RULES["implant_tap_enclosure"][0]
TAP = Rect(0, 0, 1.0, 0.48)


@pytest.fixture(scope="module", params=DRAWN["sky130A"])
def drawn(request, root, tmp_path_factory):
    cell, drawing = draw_block(root, KIT, request.param)
    path = tmp_path_factory.mktemp("implants") / f"{cell}.gds"
    drawing.write(path)
    return cell, path


def test_every_drawn_cell_keeps_its_implants_round_its_diffusion_and_tap(drawn):
    cell, path = drawn
    assert readback.short_implant_enclosures(path, RULES, cell) == []


def test_a_tail_rail_whose_implant_stops_at_its_ends_is_found(root, tmp_path):
    cell, drawing = draw_block(root, KIT, "vga-tail")
    drawing.write(tmp_path / "vga_tail.gds")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "vga_tail.gds"))
    top = layout.top_cell()
    implant = top.shapes(layout.find_layer(*RULES.LAYERS[RULES.TAP_IMPLANT]))
    tap = kdb.Region(top.shapes(layout.find_layer(*RULES.LAYERS["tap"]))).bbox()
    trimmed = kdb.Region(implant) & kdb.Region(kdb.Box(tap.left, -10000, tap.right, 10000))
    implant.clear()
    implant.insert(trimmed)
    layout.write(str(tmp_path / "trimmed.gds"))
    found = readback.short_implant_enclosures(tmp_path / "trimmed.gds", RULES, cell)
    left, right = tap.left * layout.dbu, tap.right * layout.dbu
    middle = round(tap.center().y * layout.dbu, 3)
    assert found == [("psdm", "tap", left, middle), ("psdm", "tap", right, middle)]


def write(path, boxes):
    """A cell `probe` of the given layers' rectangles."""
    d = Drawing(RULES, "probe")
    for layer, rect in boxes:
        d.box(layer, rect)
    d.write(path)
    return path


@pytest.mark.parametrize("layer, implant", [("tap", "psdm"), ("diff", "nsdm")])
@pytest.mark.parametrize("short, count", [(0.0, 0), (0.005, 1)])
def test_an_implant_just_short_of_the_enclosure_is_found(tmp_path, layer, implant, short, count):
    path = write(tmp_path / "probe.gds", [
        (layer, TAP), (implant, Rect(TAP.x0 - ENCLOSURE + short, TAP.y0 - ENCLOSURE,
                                     TAP.x1 + ENCLOSURE, TAP.y1 + ENCLOSURE))])
    found = readback.short_implant_enclosures(path, RULES, "probe")
    assert found == [(implant, layer, TAP.x0, TAP.cy)] * count


def test_a_tap_butting_a_diffusion_is_enclosed_on_its_other_edges_only(tmp_path):
    diffusion = Rect(TAP.x1, TAP.y0, TAP.x1 + 1.0, TAP.y1)
    enclosed = [("tap", TAP), ("diff", diffusion),
                ("nsdm", Rect(TAP.x1, TAP.y0, diffusion.x1, TAP.y1).grown(ENCLOSURE))]
    psdm = Rect(TAP.x0 - ENCLOSURE, TAP.y0 - ENCLOSURE, TAP.x1, TAP.y1 + ENCLOSURE)
    butted = write(tmp_path / "butted.gds", enclosed + [("psdm", psdm)])
    assert readback.short_implant_enclosures(butted, RULES, "probe") == []

    # the implant pulled back from the tap's far end alone
    short = Rect(psdm.x0 + 0.005, psdm.y0, psdm.x1, psdm.y1)
    pulled = write(tmp_path / "pulled.gds", enclosed + [("psdm", short)])
    assert readback.short_implant_enclosures(pulled, RULES, "probe") == [
        ("psdm", "tap", TAP.x0, TAP.cy)]


@pytest.mark.xfail(reason="the enclosure is measured across each edge only: an implant notched "
                          "at a tap's corner, whose inner corner touches the tap's, is not found",
                   strict=True)
def test_an_implant_notched_at_a_tap_corner_is_found(tmp_path):
    grown = TAP.grown(ENCLOSURE)
    path = write(tmp_path / "notched.gds", [
        ("tap", TAP), ("psdm", Rect(grown.x0, grown.y0, grown.x1, TAP.y1)),
        ("psdm", Rect(grown.x0, TAP.y1, TAP.x1, grown.y1))])
    assert readback.short_implant_enclosures(path, RULES, "probe") != []


def test_every_short_stretch_is_listed_in_either_order(tmp_path):
    second = Rect(3.0, 0, 4.0, 0.48)
    boxes = [("tap", TAP), ("tap", second),
             ("psdm", Rect(TAP.x0, TAP.y0 - ENCLOSURE, TAP.x1 + ENCLOSURE, TAP.y1 + ENCLOSURE)),
             ("psdm", Rect(second.x0 - ENCLOSURE, TAP.y0 - ENCLOSURE, second.x1,
                           TAP.y1 + ENCLOSURE))]
    expected = {("psdm", "tap", TAP.x0, TAP.cy), ("psdm", "tap", second.x1, TAP.cy)}
    for order in (boxes, boxes[1::-1] + boxes[:1:-1]):
        path = write(tmp_path / "two.gds", order)
        assert set(readback.short_implant_enclosures(path, RULES, "probe")) == expected


def test_a_missing_or_garbled_layout_or_cell_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="cannot read"):
        readback.short_implant_enclosures(tmp_path / "none.gds", RULES, "probe")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(LayoutError, match="cannot read"):
        readback.short_implant_enclosures(tmp_path / "garbled.gds", RULES, "probe")
    path = write(tmp_path / "probe.gds", [("tap", TAP), ("psdm", TAP.grown(ENCLOSURE))])
    with pytest.raises(LayoutError, match="holds no cell vga_other"):
        readback.short_implant_enclosures(path, RULES, "vga_other")


def test_a_cell_without_diffusion_or_tap_is_refused(tmp_path):
    path = write(tmp_path / "bare.gds", [("met1", TAP)])
    with pytest.raises(LayoutError, match="holds no diffusion or tap in probe"):
        readback.short_implant_enclosures(path, RULES, "probe")


@pytest.mark.parametrize("rules, missing", [
    (SimpleNamespace(LAYERS={k: v for k, v in RULES.LAYERS.items() if k != "tap"},
                     RULES=RULES.RULES), "tap"),
    (rules_sg13g2, "implant_tap_enclosure")])
def test_rules_without_a_tap_layer_or_its_enclosure_are_refused(tmp_path, rules, missing):
    path = write(tmp_path / "probe.gds", [("tap", TAP), ("psdm", TAP.grown(ENCLOSURE))])
    with pytest.raises(LayoutError, match=f"the kit's rules name no {missing}$"):
        readback.short_implant_enclosures(path, rules, "probe")
