import shutil
import sys
from dataclasses import astuple

import klayout.db as kdb
import pytest

from conftest import SIZINGS, THREE_FINGERS, gates, metal_labels, region, signoff_extract, sized
from vastra.cli import block_sizes, main
from vastra.kits import get_kit
from vastra.layout import readback, rules_sg13g2, rules_sky130, vga_switch, vga_unit
from vastra.layout.nwell import ring_closed
from vastra.layout.primitives import Drawing, LayoutError, Rect, mos_array
from vastra.params import ParamError, read_params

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


@pytest.fixture(scope="module", params=[("ihp-sg13g2", "committed")]
                + [("sky130A", sizing) for sizing in sorted(SIZINGS)])
def unit(tmp_path_factory, request):
    name, sizing = request.param
    kit = get_kit(name)
    root = request.config.rootpath
    params = sized(block_sizes(root, kit, "vga-unit"), sizing)
    path = tmp_path_factory.mktemp("unit") / "vga_unit.gds"
    vga_unit.draw(kit, params).write(path)
    return path, params, KITS[name]


def working_gates(path, rules):
    """The length and width of every gate that is no dummy. The array's unit ends its rows in
    dummy gates on shared diffusion, found as devices whose terminals share one net; today's
    unit stands its dummies on field poly, which draws no gate."""
    if rules is rules_sg13g2:
        return [(round(length, 6), round(width, 6)) for _, _, length, width in gates(path, rules)]
    return readback.working_fingers(path, rules, "vga_unit")


def test_unit_cell_gates_follow_the_param_file(unit):
    path, params, rules = unit
    expected = []
    for _, group, *_ in vga_unit.DEVICES + vga_unit.COMPENSATION:
        fingers = int(params[f"{group}_nf"])
        expected += [(params[f"{group}_l"], params[f"{group}_w"] / fingers)] * fingers
    assert sorted(working_gates(path, rules)) == sorted((round(l, 6), round(w, 6))
                                                        for l, w in expected)


def test_unit_cell_holds_two_compensation_gates_of_the_param_file(unit):
    path, params, rules = unit
    fingers = int(params["compensation_nf"])
    size = (round(params["compensation_l"], 6), round(params["compensation_w"] / fingers, 6))
    assert working_gates(path, rules).count(size) == 2 * fingers


@pytest.mark.parametrize("kit", sorted(KITS))
def test_drawing_without_compensation_sizes_is_refused(tmp_path, capsys, root, kit):
    name = get_kit(kit).file_name
    committed = (root / "cells" / name / "vga_core.param").read_text().splitlines()
    param = tmp_path / "cells" / name / "vga_core.param"
    param.parent.mkdir(parents=True)
    param.write_text("\n".join(line for line in committed if "compensation" not in line) + "\n")
    shutil.copy(root / "cells" / name / "vga_tail.param", param.parent)

    assert main(["layout", "vga-unit", "--kit", kit, "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().err == (f"vastra: the sizes of vga_unit on {kit} hold no "
                                       "compensation_w, compensation_l, compensation_nf\n")
    assert not (tmp_path / "build").exists()


def test_unit_sizes_are_the_core_and_tail_files_together(root):
    kit = get_kit("sky130A")
    folder = root / "cells" / kit.file_name
    assert block_sizes(root, kit, "vga-unit") == (read_params(folder / "vga_core.param")
                                                  | read_params(folder / "vga_tail.param"))


@pytest.mark.parametrize("block, missing", [("vga-unit", "vga_tail"), ("vga-unit", "vga_core"),
                                            ("vga-core-array", "vga_counts"),
                                            ("vga-tail-array", "vga_tail")])
def test_a_missing_sizes_file_is_refused(tmp_path, root, block, missing):
    folder = tmp_path / "cells" / "sky130"
    shutil.copytree(root / "cells" / "sky130", folder)
    (folder / f"{missing}.param").unlink()
    with pytest.raises(ParamError, match=f"{missing}.param: no such .param file"):
        block_sizes(tmp_path, get_kit("sky130A"), block)


def test_a_size_given_in_two_files_is_refused(tmp_path, capsys, root):
    folder = tmp_path / "cells" / "sky130"
    shutil.copytree(root / "cells" / "sky130", folder)
    core = folder / "vga_core.param"
    core.write_text(core.read_text() + ".param tail_w=1\n")

    assert main(["layout", "vga-unit", "--kit", "sky130A", "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().err == (f"vastra: {folder / 'vga_tail.param'}: tail_w is given in "
                                       f"{core} too\n")
    assert not (tmp_path / "build").exists()


def test_compensation_that_does_not_fit_above_the_row_is_refused(root):
    kit = get_kit("ihp-sg13g2")
    params = block_sizes(root, kit, "vga-unit")
    with pytest.raises(LayoutError, match="MCN: fingers of .* do not fit between the gate "
                                          "straps of MLP and MP"):
        vga_unit.draw(kit, dict(params, compensation_l=1.0))


@pytest.mark.parametrize("changes, message", [
    ({"tail_nf": 0, "tail_w": 3.98}, "tail_nf=0 is no finger count"),
    ({"tail_nf": 1.5, "tail_w": 5.97}, "tail_nf=1.5 is no finger count"),
    ({"pair_nf": 2}, "draws 1 pair finger, not 2"),
    ({"tail_nf": 2, "tail_w": 0.83}, "tail fingers 0.415 um wide are below the kit's least of "
                                     "0.42 um"),
    ({"cascode_l": 0.145}, "cascode fingers 0.145 um long are below the kit's least of 0.15 um"),
    ({"pair_w": 1.012}, "pair fingers 1.012 um wide are off the kit's 0.005 um grid")])
def test_sizes_the_column_unit_does_not_draw_are_refused(root, changes, message):
    params = block_sizes(root, get_kit("sky130A"), "vga-unit")
    with pytest.raises(LayoutError, match=message):
        vga_unit.draw(get_kit("sky130A"), dict(params, **changes))


@pytest.mark.parametrize("changes", [{"tail_nf": 1, "tail_w": 0.42},
                                     {"tail_nf": 2, "tail_w": 0.84}, {"cascode_l": 0.15}])
def test_the_least_sizes_of_the_column_unit_are_drawn(root, changes):
    params = dict(block_sizes(root, get_kit("sky130A"), "vga-unit"), **changes)
    assert vga_unit.build(get_kit("sky130A"), params).pitch >= vga_unit.COLUMN_PITCH


@pytest.mark.parametrize("changes, pitch", [
    (dict(THREE_FINGERS, compensation_w=0.84), 6.62),
    (dict(THREE_FINGERS, compensation_w=0.845), 6.63),
    ({"tail_nf": 4, "tail_l": 1, "tail_w": 19.72}, 8.2),
    ({"tail_nf": 5, "tail_l": 1, "tail_w": 20.65}, 9.48)])
def test_the_unit_pitch_widens_to_what_its_rows_need(root, changes, pitch):
    params = dict(block_sizes(root, get_kit("sky130A"), "vga-unit"), **changes)
    assert vga_unit.build(get_kit("sky130A"), params).pitch == pytest.approx(pitch)


def probe_strip(width, contacts):
    layers = vga_unit.Layers(Drawing(rules_sky130, "probe"))
    return vga_unit.strip(layers, width, [0.15], ["A", "B"], ["G"], 0, 0, contacts=contacts)


@pytest.mark.parametrize("width, fits", [(0.63, True), (0.625, False)])
def test_contacts_kept_at_one_end_must_fit_across_the_diffusion(width, fits):
    if fits:
        _, local = probe_strip(width, {0: ("top", 2)}).columns[0]
        assert local.height == pytest.approx(width + 0.04)
    else:
        with pytest.raises(LayoutError, match="2 contacts do not fit across 0.625 um"):
            probe_strip(width, {0: ("top", 2)})


@pytest.mark.parametrize("first, second", [("top", "bottom"), ("bottom", "top")])
def test_contacts_kept_at_one_end_stand_at_that_end(first, second):
    found = probe_strip(1.01, {0: (first, 1), 1: (second, 1)})
    ends = {side: local for side, (_, local) in zip((first, second), found.columns)}
    assert ends["top"].y1 == pytest.approx(1.01 - 0.06 + 0.08)
    assert ends["bottom"].y0 == pytest.approx(0.06 - 0.08)
    assert ends["bottom"].y1 < ends["top"].y0


def test_contacts_kept_at_no_end_are_refused():
    with pytest.raises(LayoutError, match="contacts kept at 'middle'"):
        probe_strip(1.01, {0: ("middle", 1)})


@pytest.mark.parametrize("space, fits", [(0.48, True), (0.485, False)])
def test_compensation_gate_contact_too_near_the_columns_is_refused(space, fits):
    rules = type(sys)("rules_probe")
    rules.__dict__.update(vars(rules_sky130))
    rules.RULES = dict(rules_sky130.RULES, li_space=(space, "li.3"))
    sizes = {"compensation": (0.68, 0.15, 1)}
    if fits:
        vga_unit.Capacitor(rules, sizes, "OUTN")
    else:
        with pytest.raises(LayoutError, match="contact is too near the columns"):
            vga_unit.Capacitor(rules, sizes, "OUTN")


# the array's unit on sky130A

@pytest.fixture(scope="module", params=sorted(SIZINGS))
def sizing(request):
    return request.param


@pytest.fixture(scope="module")
def columns(tmp_path_factory, root, sizing):
    kit = get_kit("sky130A")
    params = sized(block_sizes(root, get_kit("sky130A"), "vga-unit"), sizing)
    unit = vga_unit.build(kit, params)
    path = tmp_path_factory.mktemp("columns") / "vga_unit.gds"
    unit.drawing.write(path)
    return unit, path, params


def drawn_box(path, name):
    """The bounding box in um of one layer of a GDS file's top cell."""
    layout = kdb.Layout()
    layout.read(str(path))
    box = region(layout, layout.top_cell(), rules_sky130.LAYERS[name]).bbox()
    return Rect(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def test_outputs_and_compensation_gates_reach_the_channel_edge(columns):
    unit, path, _ = columns
    edge = max(drawn_box(path, name).y1 for name in ("poly", "li", "met1", "met2"))
    l2n, circuit, drawn, layout = readback.extract(path, "vga_unit", rules_sky130)
    for net_name in vga_unit.OUTPUTS:
        net = circuit.net_by_name(net_name)
        top = max(l2n.shapes_of_net(net, drawn[name], True).bbox().top
                  for name in ("li", "met1")) / 1000
        assert top == pytest.approx(edge), net_name
        gates = [device for device in circuit.each_device()
                 if device.net_for_terminal("G") is not None
                 and device.net_for_terminal("G").expanded_name() == net_name]
        assert len(gates) == 1, net_name
        ends = {gates[0].net_for_terminal(t).expanded_name() for t in ("S", "D")}
        assert ends == {"GLOAD"}, net_name
    assert reach_of(circuit, "OUTP") == {"drains": 1, "gates": 1}


def reach_of(circuit, net):
    found = {"drains": 0, "gates": 0}
    for device in circuit.each_device():
        names = {t: device.net_for_terminal(t).expanded_name() for t in ("S", "G", "D")}
        found["drains"] += net in (names["S"], names["D"]) and names["G"] != net
        found["gates"] += names["G"] == net and net not in (names["S"], names["D"])
    return found


def row_ends(unit, path, name):
    """The first and last gate of one device row along its diffusion, each with the nets of
    its gate and of its two sides."""
    l2n, circuit, drawn, layout = readback.extract(path, "vga_unit", rules_sky130)
    row = unit.rows[name].diffusion
    along = "x" if row.width >= row.height else "y"
    devices = []
    for device in circuit.each_device():
        nets = {t: device.net_for_terminal(t).expanded_name() for t in ("S", "G", "D")}
        position = device.trans.disp
        x, y = position.x, position.y
        if row.x0 - 0.01 <= x <= row.x1 + 0.01 and row.y0 - 0.01 <= y <= row.y1 + 0.01:
            devices.append(((x if along == "x" else y), nets))
    devices.sort(key=lambda item: item[0])
    return [devices[0][1], devices[-1][1]]


@pytest.mark.parametrize("name", [
    "tail", "pair", "compensation_n", "compensation_p",
    pytest.param("cascode", marks=pytest.mark.xfail(
        reason="the cascode row ends in the output drains: a dummy on shared diffusion there "
               "must be tied to the output and adds about 0.8 fF to it per unit (ngspice, "
               "sky130A tt), 33 fF for the array", strict=True))])
def test_every_device_row_ends_in_a_dummy_gate_on_shared_diffusion(columns, name):
    unit, path, _ = columns
    for nets in row_ends(unit, path, name):
        assert nets["S"] == nets["D"] == nets["G"], (name, nets)


def test_tap_rail_lies_on_the_edge_away_from_the_channel(columns):
    rail_on_the_far_edge(*columns[:2])


def rail_on_the_far_edge(unit, path):
    rail = drawn_box(path, "tap")
    assert rail.y0 == pytest.approx(0) and rail.y1 <= vga_unit.RAIL_HEIGHT + 1e-9
    assert rail.width == pytest.approx(unit.rail.width)
    assert drawn_box(path, "diff").y0 > rail.y1
    assert unit.outline.y1 - rail.y1 <= rules_sky130.RULES["substrate_tap_reach"][0]


def test_core_rows_stand_within_the_pitch_and_the_tail_between_its_edge_strips(columns):
    unit, path, _ = columns
    for name in ("pair", "cascode", "compensation_n", "compensation_p"):
        row = unit.rows[name].diffusion
        assert 0 <= row.x0 and row.x1 <= unit.pitch, name
    tail = unit.rows["tail"].diffusion
    left, right = (unit.rows[name].diffusion for name in ("tail_edge_left", "tail_edge_right"))
    assert tail.x0 - left.x1 == pytest.approx(vga_unit.TAIL_GAP)
    assert right.x0 - tail.x1 == pytest.approx(vga_unit.TAIL_GAP)
    assert (left.y0, left.y1) == (right.y0, right.y1) == (tail.y0, tail.y1)
    assert drawn_box(path, "diff").x0 == pytest.approx(left.x0)
    assert drawn_box(path, "diff").x1 == pytest.approx(right.x1)
    assert unit.rail.x0 <= left.x0 and right.x1 <= unit.rail.x1


# each output's own wiring in the unit signed off alone

def netlist(tmp_path, outp, outn, ports="INP INN OUTP OUTN VDD VSS VTAIL GLOAD GDUMP"):
    path = tmp_path / "vga_unit.spice"
    path.write_text(f".subckt vga_unit {ports}\nC0 OUTP VSS {outp}\nC1 OUTN GLOAD {outn}\n"
                    f"C2 OUTP OUTN 0\n.ends\n")
    return path


@pytest.mark.parametrize("first, second", [("OUTP", "OUTN"), ("OUTN", "OUTP")])
def test_output_wiring_just_past_the_limit_is_refused_on_either_side(tmp_path, first, second):
    values = {first: "0.301f", second: "0.299f"}
    found = vga_unit.output_wiring(netlist(tmp_path, values["OUTP"], values["OUTN"]))
    with pytest.raises(LayoutError, match=f"{first} carries 0.301 fF of wiring"):
        vga_unit.check_output_wiring(found)
    values[first] = "2.99e-16"
    found = vga_unit.output_wiring(netlist(tmp_path, values["OUTP"], values["OUTN"]))
    assert vga_unit.check_output_wiring(found)[first] == pytest.approx(0.299e-15)


@pytest.mark.parametrize("text, message", [
    (None, "no extracted netlist"),
    (".subckt vga_unit INP INN OUTP OUTN\nC0 OUTP VSS lots\n.ends\n", "cannot read a capacitor"),
    (".subckt vga_unit INP INN OUTP\nC0 OUTP VSS 1f\n.ends\n", "has no port OUTN")])
def test_missing_or_garbled_extraction_is_refused(tmp_path, text, message):
    path = tmp_path / "vga_unit.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LayoutError, match=message):
        vga_unit.output_wiring(path)


@pytest.mark.xfail(reason="each output of the redrawn unit extracts at 0.357 fF (OUTP) and "
                          "0.354 fF (OUTN): the compensation gate's pad, neck and endcap take "
                          "about 0.175 fF (0.11 fF of it to the substrate), the drain column "
                          "and its bridge most of the rest and the pin 0.05 fF", strict=True,
                   raises=LayoutError)
def test_each_output_own_wiring_in_the_extracted_unit_is_at_most_the_limit(root, tmp_path):
    # the committed sizes alone, which the built schematic holds
    path = tmp_path / "vga_unit.gds"
    vga_unit.draw(get_kit("sky130A"), block_sizes(root, get_kit("sky130A"), "vga-unit")).write(
        path)
    found = vga_unit.output_wiring(signoff_extract(root, tmp_path, "vga_unit", vga_unit.PORTS,
                                                   path))
    vga_unit.check_output_wiring(found)


def test_unit_cell_labels_every_port_on_metal_in_its_top_cell(unit):
    path, _, rules = unit
    assert {text for text, _, on in metal_labels(path, rules, "vga_unit") if on} == \
        set(vga_unit.PORTS)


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


# the switch

@pytest.fixture(scope="module")
def switch(tmp_path_factory, root):
    params = read_params(root / "cells" / "sky130" / "vga_switch.param")
    path = tmp_path_factory.mktemp("switch") / "vga_switch.gds"
    vga_switch.draw(get_kit("sky130A"), params).write(path)
    return path, params


def drawn_regions(path, *names):
    """Merged copies of layers of a GDS file's top cell, which outlive the layout read."""
    layout = kdb.Layout()
    layout.read(str(path))
    return [region(layout, layout.top_cell(), rules_sky130.LAYERS[name]).merged()
            for name in names]


def test_switch_gates_follow_the_param_file(switch):
    path, params = switch
    poly, diffusion, well = drawn_regions(path, "poly", "diff", "nwell")
    gates = (poly & diffusion).merged()
    for kind, found in (("nmos", gates.outside(well)), ("pmos", gates.inside(well))):
        fingers = int(params[f"inverter_{kind}_nf"])
        size = (round(params[f"inverter_{kind}_l"], 6),
                round(params[f"inverter_{kind}_w"] / fingers, 6))
        drawn = [(round(box.width() / 1000, 6), round(box.height() / 1000, 6)) for box in
                 (polygon.bbox() for polygon in found.each())]
        assert drawn == [size] * 2 * fingers, kind


# a copy of the switch with its substrate taps and its n-taps in an n-well on layers of their own
SUBSTRATE_TAP, WELL_TAP = (1000, 0), (1001, 0)


def tap_rings(source, target, opened=None):
    """Write that copy, less the box `opened` in um."""
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    tap, psdm, nsdm, well = (region(layout, top, rules_sky130.LAYERS[name])
                             for name in ("tap", "psdm", "nsdm", "nwell"))
    for layer, shapes in ((SUBSTRATE_TAP, (tap & psdm) - well), (WELL_TAP, tap & nsdm & well)):
        if opened:
            shapes -= kdb.Region(kdb.DBox(opened.x0, opened.y0, opened.x1, opened.y1)
                                 .to_itype(layout.dbu))
        top.shapes(layout.layer(*layer)).insert(shapes)
    layout.write(str(target))


def diffusion_areas(path):
    """The bounding boxes in um of the NMOS and of the PMOS diffusion."""
    diffusion, well = drawn_regions(path, "diff", "nwell")
    areas = {}
    for kind, found in (("nmos", diffusion - well), ("pmos", diffusion & well)):
        assert not found.is_empty(), kind
        box = found.bbox()
        areas[kind] = Rect(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
    return areas


def test_switch_devices_stand_in_closed_tap_rings(switch, tmp_path):
    path, _ = switch
    tap_rings(path, tmp_path / "rings.gds")
    areas = diffusion_areas(path)
    assert ring_closed(tmp_path / "rings.gds", SUBSTRATE_TAP, areas["nmos"])
    assert ring_closed(tmp_path / "rings.gds", WELL_TAP, areas["pmos"])
    assert not ring_closed(tmp_path / "rings.gds", SUBSTRATE_TAP, areas["pmos"])
    assert not ring_closed(tmp_path / "rings.gds", WELL_TAP, areas["nmos"])


@pytest.mark.parametrize("kind, layer", [("nmos", SUBSTRATE_TAP), ("pmos", WELL_TAP)])
def test_switch_ring_opened_below_its_devices_is_found(switch, tmp_path, kind, layer):
    path, _ = switch
    area = diffusion_areas(path)[kind]
    tap_rings(path, tmp_path / "opened.gds", Rect(area.cx - 0.1, area.y0 - 10, area.cx + 0.1,
                                                  area.y0))
    assert not ring_closed(tmp_path / "opened.gds", layer, area)


def test_switch_labels_every_port_once_on_metal_with_the_input_left(switch):
    path, _ = switch
    labels = [(text, x) for text, x, on in metal_labels(path, rules_sky130, "vga_switch") if on]
    assert sorted(text for text, _ in labels) == sorted(vga_switch.PORTS)
    place = dict(labels)
    assert all(place[net] < min(place[output] for output in vga_switch.OUTPUTS)
               for net in vga_switch.INPUTS)


def test_switch_without_inverter_sizes_is_refused(tmp_path, capsys, root):
    committed = (root / "cells" / "sky130" / "vga_switch.param").read_text().splitlines()
    param = tmp_path / "cells" / "sky130" / "vga_switch.param"
    param.parent.mkdir(parents=True)
    param.write_text("\n".join(line.replace(" inverter_pmos_nf=1", "") for line in committed)
                     + "\n")

    assert main(["layout", "vga-switch", "--kit", "sky130A", "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().err == ("vastra: the sizes of vga_switch on sky130A hold no "
                                       "inverter_pmos_nf\n")
    assert not (tmp_path / "build").exists()


def test_garbled_switch_sizes_are_refused(tmp_path, capsys):
    param = tmp_path / "cells" / "sky130" / "vga_switch.param"
    param.parent.mkdir(parents=True)
    param.write_text(".param inverter_nmos_w=0.42 inverter_nmos_l=\n")

    assert main(["layout", "vga-switch", "--kit", "sky130A", "--root", str(tmp_path)]) == 2
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("kit, block, drawn", [
    ("ihp-sg13g2", "vga-switch", "vga-unit"), ("ihp-sg13g2", "vga-bias", "vga-unit"),
    ("ihp-sg13g2", "vga-tail", "vga-unit"), ("ihp-sg13g2", "vga-tail-array", "vga-unit"),
    ("ihp-sg13g2", "vga-core-array", "vga-unit")])
def test_blocks_a_kit_does_not_draw_yet_are_refused(tmp_path, capsys, kit, block, drawn):
    assert main(["layout", block, "--kit", kit, "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().err == (f"vastra: {block} is not drawn on {kit} yet: the "
                                       f"blocks drawn there are {drawn}\n")
    assert not (tmp_path / "build").exists()


def test_the_whole_unit_array_is_no_block_any_more(tmp_path, capsys):
    assert main(["layout", "vga-array", "--kit", "sky130A", "--root", str(tmp_path)]) == 2
    assert "unknown block 'vga-array'" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_missing_layout_module_stops_only_its_own_block(tmp_path, capsys, monkeypatch, root):
    monkeypatch.setitem(sys.modules, "vastra.layout.vga_bias", None)
    assert main(["layout", "vga-bias", "--kit", "sky130A", "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().err == ("vastra: vga-bias has no layout module yet: "
                                       "vastra.layout.vga_bias is missing\n")
    assert not (tmp_path / "build").exists()

    param = tmp_path / "cells" / "sky130" / "vga_switch.param"
    param.parent.mkdir(parents=True)
    param.write_text((root / "cells" / "sky130" / "vga_switch.param").read_text())
    assert main(["layout", "vga-switch", "--kit", "sky130A", "--root", str(tmp_path)]) == 0
    assert (tmp_path / "build" / "sky130" / "gds" / "vga_switch.gds").is_file()
