from dataclasses import astuple

import klayout.db as kdb
import pytest

from conftest import gates
from vastra.cli import main
from vastra.kits import get_kit
from vastra.layout import rules_sg13g2, rules_sky130, vga_unit
from vastra.layout.primitives import Drawing, LayoutError, mos_array
from vastra.params import read_params

KITS = {"sky130A": rules_sky130, "ihp-sg13g2": rules_sg13g2}


@pytest.mark.parametrize("rules, kind, width, length, fingers", [
    (rules_sky130, "nmos", 1.0, 0.15, 1), (rules_sky130, "nmos", 0.42, 0.15, 3),
    (rules_sky130, "nmos", 1.5, 1.0, 2), (rules_sky130, "nmos", 2.37, 0.5, 4),
    (rules_sky130, "pmos", 0.42, 0.15, 1), (rules_sky130, "pmos", 1.0, 0.15, 3),
    (rules_sg13g2, "nmos", 1.0, 0.13, 1), (rules_sg13g2, "nmos", 0.3, 0.13, 3),
    (rules_sg13g2, "nmos", 3.0, 0.5, 2), (rules_sg13g2, "nmos", 2.37, 0.43, 4),
    (rules_sg13g2, "pmos", 0.3, 0.13, 1), (rules_sg13g2, "pmos", 1.0, 0.26, 3)])
def test_drawn_gates_equal_the_request(tmp_path, rules, kind, width, length, fingers):
    d = Drawing(rules, "probe")
    mos_array(d, "M1", kind, width, length, fingers, 0, 0, "S", "D", "G")
    d.write(tmp_path / "probe.gds")
    found = gates(tmp_path / "probe.gds", rules)
    assert len(found) == fingers
    for _, _, drawn_length, drawn_width in found:
        assert drawn_length == pytest.approx(length, abs=1e-6)
        assert drawn_width == pytest.approx(width, abs=1e-6)


@pytest.mark.parametrize("rules, width, length, message", [
    (rules_sky130, 0.41, 0.15, "below the kit's minimum"),
    (rules_sky130, 1.0, 0.14, "below the kit's minimum"),
    (rules_sky130, 1.002, 0.15, "off the kit's"),
    (rules_sky130, 1.0, 0.153, "off the kit's"),
    (rules_sg13g2, 0.14, 0.13, "below the kit's minimum"),
    (rules_sg13g2, 1.0, 0.12, "below the kit's minimum"),
    (rules_sg13g2, 1.002, 0.13, "off the kit's"),
    (rules_sg13g2, 1.0, 0.133, "off the kit's"),
    (rules_sg13g2, 0.25, 0.13, "contacted diffusion column")])
def test_sizes_the_kit_cannot_draw_are_refused(rules, width, length, message):
    d = Drawing(rules, "probe")
    with pytest.raises(LayoutError, match=message):
        mos_array(d, "M1", "nmos", width, length, 1, 0, 0, "S", "D", "G")


@pytest.mark.parametrize("fingers", [0, 1.5])
def test_finger_counts_that_are_no_positive_integer_are_refused(fingers):
    d = Drawing(rules_sg13g2, "probe")
    with pytest.raises(LayoutError, match="finger count"):
        mos_array(d, "M1", "nmos", 1.0, 0.13, fingers, 0, 0, "S", "D", "G")


@pytest.mark.parametrize("rules", [rules_sky130, rules_sg13g2])
def test_gate_below_mirrors_the_device_about_its_diffusion(tmp_path, rules):
    upright = mos_array(Drawing(rules, "probe"), "M1", "nmos", 0.68, 0.26, 2, 0, 0.5, "S", "D",
                        "G")
    d = Drawing(rules, "probe")
    mirrored = mos_array(d, "M1", "nmos", 0.68, 0.26, 2, 0, 0.5, "S", "D", "G", gate_below=True)
    assert astuple(mirrored.diffusion) == pytest.approx(astuple(upright.diffusion))
    assert upright.terminals[0].metal.y0 > upright.diffusion.y1
    assert mirrored.terminals[0].metal.y1 < mirrored.diffusion.y0
    assert mirrored.outline.y1 - mirrored.diffusion.y1 == pytest.approx(
        upright.diffusion.y0 - upright.outline.y0)

    d.write(tmp_path / "probe.gds")
    found = gates(tmp_path / "probe.gds", rules)
    assert [(round(length, 6), round(width, 6)) for _, _, length, width in found] == [
        (0.26, 0.68)] * 2


@pytest.fixture(scope="module", params=sorted(KITS))
def unit(tmp_path_factory, request):
    kit = get_kit(request.param)
    root = request.config.rootpath
    params = read_params(root / "cells" / kit.file_name / "vga_unit.param")
    path = tmp_path_factory.mktemp("unit") / "vga_unit.gds"
    vga_unit.draw(kit, params).write(path)
    return path, params, KITS[request.param]


def test_unit_cell_gates_follow_the_param_file(unit):
    path, params, rules = unit
    found = gates(path, rules)
    expected = []
    for _, group, *_ in vga_unit.DEVICES + vga_unit.COMPENSATION:
        fingers = int(params[f"{group}_nf"])
        expected += [(params[f"{group}_l"], params[f"{group}_w"] / fingers)] * fingers
    drawn = [(round(length, 6), round(width, 6)) for _, _, length, width in found]
    assert sorted(drawn) == sorted((round(l, 6), round(w, 6)) for l, w in expected)


def test_unit_cell_holds_two_compensation_gates_of_the_param_file(unit):
    path, params, rules = unit
    fingers = int(params["compensation_nf"])
    size = (round(params["compensation_l"], 6), round(params["compensation_w"] / fingers, 6))
    drawn = [(round(length, 6), round(width, 6)) for _, _, length, width in gates(path, rules)]
    assert drawn.count(size) == 2 * fingers


@pytest.mark.parametrize("kit", sorted(KITS))
def test_drawing_without_compensation_sizes_is_refused(tmp_path, capsys, root, kit):
    name = get_kit(kit).file_name
    committed = (root / "cells" / name / "vga_unit.param").read_text().splitlines()
    param = tmp_path / "cells" / name / "vga_unit.param"
    param.parent.mkdir(parents=True)
    param.write_text("\n".join(line for line in committed if "compensation" not in line) + "\n")

    assert main(["layout", "vga-unit", "--kit", kit, "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().err == (f"vastra: the sizes of vga_unit on {kit} hold no "
                                       "compensation_w, compensation_l, compensation_nf\n")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("kit", sorted(KITS))
def test_compensation_that_does_not_fit_above_the_row_is_refused(root, kit):
    kit = get_kit(kit)
    params = read_params(root / "cells" / kit.file_name / "vga_unit.param")
    with pytest.raises(LayoutError, match="MCN: fingers of .* do not fit between the gate "
                                          "straps of MLP and MP"):
        vga_unit.draw(kit, dict(params, compensation_l=1.0))


def test_unit_cell_labels_every_port_on_metal_in_its_top_cell(unit):
    path, _, rules = unit
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "vga_unit"
    labelled = set()
    for name in ("li", "met1", "met2"):
        if f"{name}_label" not in rules.LAYERS:
            continue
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


@pytest.mark.parametrize("rules", [rules_sky130, rules_sg13g2])
def test_pmos_implant_encloses_its_diffusion_and_gates_by_the_kit_rules(tmp_path, rules):
    d = Drawing(rules, "probe")
    mos_array(d, "M1", "pmos", 1.0, 0.3, 2, 0, 0, "S", "D", "G")
    d.write(tmp_path / "probe.gds")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "probe.gds"))
    top = layout.top_cell()

    def drawn(name):
        return kdb.Region(top.begin_shapes_rec(layout.find_layer(*rules.LAYERS[name])))

    implant = drawn(rules.DEVICES["pmos"]["implant"])
    diffusion = drawn("diff")
    gate = diffusion & drawn("poly")
    needed = [(diffusion, rules.RULES["implant_diff_enclosure"][0])]
    if "implant_gate_enclosure" in rules.RULES:
        needed.append((gate, rules.RULES["implant_gate_enclosure"][0]))
    for shapes, enclosure in needed:
        grown = shapes.sized(int(round(enclosure / layout.dbu)))
        assert (grown - implant).is_empty()
