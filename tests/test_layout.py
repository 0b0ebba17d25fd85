import klayout.db as kdb
import pytest

from conftest import gates
from vastra.kits import get_kit
from vastra.layout import rules_sky130 as rules
from vastra.layout import vga_unit
from vastra.layout.primitives import Drawing, LayoutError, mos_array
from vastra.params import read_params


@pytest.mark.parametrize("kind, width, length, fingers", [
    ("nmos", 1.0, 0.15, 1), ("nmos", 0.42, 0.15, 3), ("nmos", 1.5, 1.0, 2),
    ("nmos", 2.37, 0.5, 4), ("pmos", 0.42, 0.15, 1), ("pmos", 1.0, 0.15, 3)])
def test_drawn_gates_equal_the_request(tmp_path, kind, width, length, fingers):
    d = Drawing(rules, "probe")
    mos_array(d, "M1", kind, width, length, fingers, 0, 0, "S", "D", "G")
    d.write(tmp_path / "probe.gds")
    found = gates(tmp_path / "probe.gds", rules)
    assert len(found) == fingers
    for _, _, drawn_length, drawn_width in found:
        assert drawn_length == pytest.approx(length, abs=1e-6)
        assert drawn_width == pytest.approx(width, abs=1e-6)


@pytest.mark.parametrize("width, length, message", [(0.41, 0.15, "below the kit's minimum"),
                                                    (1.0, 0.14, "below the kit's minimum"),
                                                    (1.002, 0.15, "off the kit's"),
                                                    (1.0, 0.153, "off the kit's")])
def test_sizes_the_kit_cannot_draw_are_refused(width, length, message):
    d = Drawing(rules, "probe")
    with pytest.raises(LayoutError, match=message):
        mos_array(d, "M1", "nmos", width, length, 1, 0, 0, "S", "D", "G")


@pytest.fixture(scope="module")
def unit(tmp_path_factory, request):
    root = request.config.rootpath
    params = read_params(root / "cells" / "sky130" / "vga_unit.param")
    path = tmp_path_factory.mktemp("unit") / "vga_unit.gds"
    vga_unit.draw(get_kit("sky130A"), params).write(path)
    return path, params


def test_unit_cell_gates_follow_the_param_file(unit):
    path, params = unit
    found = gates(path, rules)
    expected = []
    for _, group, *_ in vga_unit.DEVICES:
        fingers = int(params[f"{group}_nf"])
        expected += [(params[f"{group}_l"], params[f"{group}_w"] / fingers)] * fingers
    drawn = [(round(length, 6), round(width, 6)) for _, _, length, width in found]
    assert sorted(drawn) == sorted((round(l, 6), round(w, 6)) for l, w in expected)


def test_unit_cell_labels_every_port_on_metal_in_its_top_cell(unit):
    path, _ = unit
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "vga_unit"
    labelled = set()
    for name in ("li", "met1", "met2"):
        label_layer = layout.find_layer(*rules.LAYERS[f"{name}_label"])
        drawn_layer = layout.find_layer(*rules.LAYERS[name])
        if label_layer is None or drawn_layer is None:
            continue
        drawn = kdb.Region(top.shapes(drawn_layer))
        for shape in top.shapes(label_layer).each():
            if shape.is_text():
                spot = kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
                if drawn.interacting(kdb.Region(spot)).count():
                    labelled.add(shape.text.string)
    assert labelled == set(vga_unit.PORTS)
