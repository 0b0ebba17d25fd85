"""Checks read back from a drawn GDS: the devices on each net, the net under a given point, the
pairs' placement, the output lines' clearance, the ends of the device rows, the conductors over
each cut, the reach of the substrate taps and the implants' enclosure of diffusion and tap."""
import math

import klayout.db as kdb

from .primitives import LayoutError, Rect

OUTPUTS = ("OUTP", "OUTN")
INPUTS = ("INP", "INN")
# Each output line keeps this far from every other conductor along its channel (design review,
# finding W1).
CLEARANCE = 1.0
CONDUCTORS = ["poly", "li", "met1", "met2", "met3", "met4", "met5"]
CUTS = [("diff", "contact", "li"), ("poly", "contact", "li"), ("li", "mcon", "met1"),
        ("met1", "via1", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"),
        ("met4", "via4", "met5")]
# the conductors that must cover each cut wholly
COVERS = {"contact": ("li",), "mcon": ("li", "met1")}


def read_cell(path, cell):
    """A GDS file's layout and its cell of that name."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{path} holds no cell {cell}")
    return layout, top


def extract(path, cell, rules, resistors=False):
    """KLayout's netlist of a cell of a GDS file: its NMOS devices and its nets, named by the
    labels on their metal. With `resistors` the poly under the kit's resistor marker conducts
    no more, so that each resistor's heads lie on nets of their own. Returns the extractor, the
    top circuit, the extractor's layers and the layout, which must outlive the others."""
    path = str(path)
    layout, top = read_cell(path, cell)
    # one flat circuit, so that every device counts on the top cell's nets; the labels of the
    # cells below are dropped first, because a child's own port label would name its net
    # whether the child is wired to the top cell's port or not
    for name in CONDUCTORS[1:]:
        label = rules.LAYERS.get(f"{name}_label")
        index = layout.find_layer(*label) if label else None
        if index is not None:
            for child in layout.each_cell():
                if child.cell_index() != top.cell_index():
                    child.shapes(index).clear()
    top.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def layer(name):
        index = layout.find_layer(*rules.LAYERS[name])
        if index is None:
            return l2n.make_layer(name)
        return l2n.make_layer(index, name)

    drawn = {name: layer(name) for name in ["diff", "contact", "mcon", "via1", "via2", "via3",
                                            "via4", "nsdm"] + CONDUCTORS}
    marker = getattr(rules, "POLY_RESISTOR", {}).get("marker")
    if resistors and marker:
        drawn["poly"] = drawn["poly"] - layer(marker)
        l2n.register(drawn["poly"], "poly_conductor")
    # a third via on a MIM capacitor's top plate joins fourth metal to the plate, not to the
    # bottom plate under it
    plate = getattr(rules, "MIM_CAPACITOR", {}).get("plate")
    if plate:
        drawn[plate] = layer(plate)
        on_plate = drawn["via3"] & drawn[plate]
        drawn["via3"] = drawn["via3"] - drawn[plate]
        l2n.register(on_plate, "via3_on_plate")
        l2n.register(drawn["via3"], "via3_off_plate")
        l2n.connect(drawn[plate])
        l2n.connect(drawn[plate], on_plate)
        l2n.connect(on_plate, drawn["met4"])
    implant = rules.DEVICES["nmos"]["implant"]
    ndiff = drawn["diff"] & drawn[implant]
    gate = ndiff & drawn["poly"]
    ends = ndiff - gate
    l2n.register(ends, "ends")
    l2n.register(gate, "gate")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": ends, "G": gate, "P": drawn["poly"]})
    for name in CONDUCTORS:
        l2n.connect(drawn[name])
    l2n.connect(ends)
    l2n.connect(ends, drawn["contact"])
    for below, cut, above in CUTS:
        below_layer = ends if below == "diff" else drawn[below]
        l2n.connect(below_layer, drawn[cut])
        l2n.connect(drawn[cut], drawn[above])
    for name in CONDUCTORS[1:]:
        label = f"{name}_label"
        if label in rules.LAYERS and layout.find_layer(*rules.LAYERS[label]) is not None:
            texts = l2n.make_text_layer(layout.find_layer(*rules.LAYERS[label]), label)
            l2n.connect(drawn[name], texts)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell)
    return l2n, circuit, drawn, layout


def nets_at(path, rules, cell, probes):
    """The net under each probe, a conductor's name and a point in um, with resistor bodies
    open: its label, or '#' and its cluster for a net that has none. A probe that meets none of
    its conductor is refused."""
    l2n, circuit, drawn, _ = extract(path, cell, rules, resistors=True)
    if circuit is None:
        raise LayoutError(f"{path} holds no cell {cell}")
    found = {}
    for name, (layer, x, y) in probes.items():
        if layer not in drawn:
            raise LayoutError(f"the probe {name} lies on {layer!r}, which is no extracted layer")
        net = l2n.probe_net(drawn[layer], kdb.DPoint(x, y))
        if net is None:
            raise LayoutError(f"the probe {name} meets no {layer} of {cell} at ({x:.3f}, "
                              f"{y:.3f}) um")
        found[name] = net.name or f"#{net.cluster_id}"
    return found


def devices(path, rules, cell):
    """Every NMOS of a drawn cell as its position in um and the names of its source, gate and
    drain nets, an unlabelled net named by its cluster."""
    # the extractor and the layout must live while the circuit is read
    l2n, circuit, _, layout = extract(path, cell, rules)
    if circuit is None:
        raise LayoutError(f"{path} holds no cell {cell}")
    found = []
    for device in circuit.each_device():
        names = {}
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(terminal)
            names[terminal] = net.name if net and net.name else (
                f"#{net.cluster_id}" if net else None)
        found.append((device.trans.disp.x, device.trans.disp.y, names))
    return found


def reach(found, net, gates=None):
    """The devices whose source or drain lies on `net` while their gate does not (with `gates`,
    only those whose gate is one of them), and the devices whose gate alone lies on it."""
    drains = sum(1 for _, _, names in found
                 if net in (names["S"], names["D"]) and names["G"] != net
                 and (gates is None or names["G"] in gates))
    driven = sum(1 for _, _, names in found
                 if names["G"] == net and net not in (names["S"], names["D"]))
    return {"drains": drains, "gates": driven}


def output_reach(path, rules, cell):
    """For each output, the load cascodes' drains and the compensation devices' gates on it,
    read back from the GDS."""
    found = devices(path, rules, cell)
    names = {name for _, _, terminals in found for name in terminals.values()}
    missing = [net for net in OUTPUTS if net not in names]
    if missing:
        raise LayoutError(f"{path} holds no device on a net labelled {', '.join(missing)}")
    return {net: reach(found, net) for net in OUTPUTS}


def check_output_reach(found, units):
    """Refuse a block whose outputs do not each reach every unit's load-cascode drain and
    compensation gate."""
    for net in OUTPUTS:
        counts = found.get(net)
        if counts is None:
            raise LayoutError(f"no count of the devices on {net}")
        for kind, name in (("drains", "load-cascode drains"), ("gates", "compensation gates")):
            if counts.get(kind) != units:
                raise LayoutError(f"{net} reaches {counts.get(kind)} {name}, not {units}")
    return found


def source_reach(path, rules, cell, lines):
    """For each common-source line, the pair fingers whose source lies on it."""
    found = devices(path, rules, cell)
    return {net: reach(found, net, INPUTS)["drains"] for net in lines}


def check_source_reach(found, wanted):
    """Refuse a block whose common-source lines do not each reach their cell's pair fingers,
    `wanted` for each line."""
    for net, count in sorted(wanted.items()):
        if found.get(net) != count:
            raise LayoutError(f"{net} reaches {found.get(net)} pair fingers, not {count}")
    return found


def pair_fingers(path, rules, cell, lines):
    """Each input's pair fingers by common-source line, as their positions along the row."""
    found = {}
    for x, _, names in devices(path, rules, cell):
        if names["G"] not in INPUTS:
            continue
        line = next((net for net in (names["S"], names["D"]) if net in lines), None)
        if line is None:
            raise LayoutError(f"the pair finger at x = {x:.3f} um lies on no common-source line")
        found.setdefault(names["G"], {}).setdefault(line, []).append(x)
    return found


def centroid_offsets(fingers):
    """Each cell's centroid less the row's centre, the middle of its outermost fingers."""
    every = [x for places in fingers.values() for x in places]
    if not every or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in every):
        raise LayoutError(f"no finite finger places to take centroids of: {fingers}")
    centre = (min(every) + max(every)) / 2
    return {cell: sum(places) / len(places) - centre for cell, places in fingers.items()}


def check_centroids(fingers, pitch):
    """Refuse a row in which a cell's centroid lies more than half a finger pitch from the
    row's centre."""
    offsets = centroid_offsets(fingers)
    for cell, offset in sorted(offsets.items()):
        if not abs(offset) <= pitch / 2 + 1e-9:
            raise LayoutError(f"{cell}'s pair fingers have their centroid {offset:.3f} um from "
                              f"the row's centre, more than half the {pitch:g} um finger pitch")
    return offsets


def channel_clearance(path, rules, lines, cell, clearance=CLEARANCE):
    """The places where a conductor of another net comes nearer than the clearance to an
    output line along its channel. `lines` maps each output to its lines, each a rectangle and
    its metal. On a line's own metal nothing else may come near; on the other conductors only a
    crossing, which spans the whole band about the line, may."""
    l2n, circuit, drawn, _ = extract(path, cell, rules)
    if circuit is None:
        raise LayoutError(f"{path} holds no cell {cell}")
    dbu = 0.001
    found = []
    for net_name, rects in lines.items():
        net = circuit.net_by_name(net_name)
        if net is None:
            raise LayoutError(f"{path} holds no net labelled {net_name}")
        if not rects:
            raise LayoutError(f"no channel lines of {net_name} to check")
        for rect, metal in rects:
            if metal not in CONDUCTORS:
                raise LayoutError(f"a channel line of {net_name} lies on {metal!r}, which is "
                                  f"no conductor")
            band = kdb.Region(kdb.DBox(rect.x0, rect.y0 - clearance, rect.x1,
                                       rect.y1 + clearance).to_itype(dbu))
            for name in CONDUCTORS:
                own = l2n.shapes_of_net(net, drawn[name], True)
                others = (drawn[name] - own) & band
                for piece in others.each_merged():
                    box = piece.bbox()
                    crossing = (box.bottom <= band.bbox().bottom
                                and box.top >= band.bbox().top)
                    if name == metal or not crossing:
                        found.append((net_name, name, round(box.center().x * dbu, 3),
                                      round(box.center().y * dbu, 3)))
    return found


def source_of(names):
    """A device's source: its common-source line when it is a pair finger, else the end that
    is neither an output nor the supply."""
    ends = (names["S"], names["D"])
    if names["G"] in INPUTS:
        return next((net for net in ends if net and net.startswith("CS")), None)
    return next((net for net in ends if net not in OUTPUTS + ("VDD",)), None)


def row_ends(found, row):
    """The first and last device of a row along it, each as its nets, from the devices of a
    drawn cell and the row's rectangle."""
    inside = sorted(((x, names) for x, y, names in found
                     if row.x0 - 1e-6 <= x <= row.x1 + 1e-6
                     and row.y0 - 1e-6 <= y <= row.y1 + 1e-6), key=lambda item: item[0])
    if len(inside) < 2:
        raise LayoutError(f"the row at {row} holds {len(inside)} devices")
    return inside


def check_row_ends(found, rows):
    """Refuse a row that does not end in a dummy gate, a device whose three terminals share one
    net, beside the source of the device next to it, so never beside an output drain. `rows`
    maps each row's name to its rectangle."""
    for name, row in sorted(rows.items()):
        inside = row_ends(found, row)
        for end, neighbour in ((inside[0][1], inside[1][1]), (inside[-1][1], inside[-2][1])):
            nets = {end["S"], end["G"], end["D"]}
            if len(nets) != 1:
                raise LayoutError(f"the {name} row ends in a device on {sorted(nets)}, not in a "
                                  f"dummy gate")
            net = nets.pop()
            if net in OUTPUTS or net != source_of(neighbour):
                raise LayoutError(f"the {name} row ends in a dummy gate on {net}, not beside "
                                  f"the source of the finger next to it")
    return rows


def uncovered_cuts(path, rules, cell):
    """The parts of the cuts of a drawn cell that lie outside a conductor which must cover them
    (COVERS), each as the cut, the conductor and the part's centre in um."""
    layout, top = read_cell(path, cell)

    def drawn(name):
        index = layout.find_layer(*rules.LAYERS[name])
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))

    found = []
    for cut, conductors in COVERS.items():
        cuts = drawn(cut)
        if cuts.is_empty():
            raise LayoutError(f"{path} holds no {cut} in {cell}")
        for conductor in conductors:
            for piece in (cuts - drawn(conductor)).each_merged():
                centre = piece.bbox().center()
                found.append((cut, conductor, round(centre.x * layout.dbu, 3),
                              round(centre.y * layout.dbu, 3)))
    return found


def working_fingers(path, rules, cell):
    """The length and width of every finger of a drawn cell that is no dummy, a dummy being a
    device whose terminals share one net."""
    l2n, circuit, drawn, layout = extract(path, cell, rules)
    found = []
    for device in circuit.each_device():
        nets = {device.net_for_terminal(t).expanded_name() for t in ("S", "G", "D")}
        if len(nets) > 1:
            found.append((round(device.parameter("L"), 6), round(device.parameter("W"), 6)))
    return found


# substrate taps

def tap_reach(path, rules, cell):
    """Each NMOS finger of a GDS file's top cell, as a Rect in um, with its distance to the
    nearest contacted substrate tap: the farthest that any corner of the finger lies from one
    tap shape."""
    layout, top = read_cell(path, cell)

    def region(name):
        index = layout.find_layer(*rules.LAYERS[name])
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))

    well = region("nwell")
    fingers = (region("diff") & region(rules.DEVICES["nmos"]["implant"]) & region("poly")) \
        - well
    contacts = region("contact")
    implant = region(rules.TAP_IMPLANT)
    taps = []
    for shape in region("tap").each():
        box = kdb.Region(shape.bbox())
        if (box & contacts).is_empty() or (box & implant).is_empty() or not (box & well).is_empty():
            continue
        taps.append(shape.bbox().to_dtype(layout.dbu))
    if fingers.is_empty():
        raise LayoutError(f"{path} holds no NMOS finger in {cell}")
    if not taps:
        raise LayoutError(f"{path} holds no contacted substrate tap in {cell}")

    def distance(x, y, box):
        dx = max(box.left - x, 0, x - box.right)
        dy = max(box.bottom - y, 0, y - box.top)
        return math.hypot(dx, dy)

    found = []
    for polygon in fingers.merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        corners = [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom),
                   (box.right, box.top)]
        nearest = min(max(distance(x, y, tap) for x, y in corners) for tap in taps)
        found.append((Rect(box.left, box.bottom, box.right, box.top), nearest))
    return found


def check_tap_reach(found, limit):
    """Refuse a finger that lies farther than the limit from every contacted substrate tap."""
    if not found:
        raise LayoutError("no fingers to check")
    farthest = max(found, key=lambda item: item[1])
    if not farthest[1] <= limit + 1e-9:
        rect = farthest[0]
        raise LayoutError(f"the finger at ({rect.cx:.3f}, {rect.cy:.3f}) um lies "
                          f"{farthest[1]:.3f} um from the nearest contacted substrate tap, "
                          f"more than {limit:g} um")
    return farthest[1]


# implant enclosure

def short_implant_enclosures(path, rules, cell):
    """Each stretch of the outline of a cell's diffusion and tap that its implant encloses by less
    than the kit's rule, as the implant, the layer and the stretch's centre in um. An edge where
    diffusion butts tap lies inside their outline and is left out, as the rule leaves it. The
    enclosure is measured across each edge, as for rectangles, and not round corners."""
    missing = [name for name in ("diff", "tap") if name not in rules.LAYERS]
    missing += [name for name in ("implant_diff_enclosure", "implant_tap_enclosure")
                if name not in rules.RULES]
    if missing:
        raise LayoutError(f"the kit's rules name no {', '.join(missing)}")
    layout, top = read_cell(path, cell)

    def region(name):
        index = layout.find_layer(*rules.LAYERS[name])
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()

    enclosed = {"diff": region("diff"), "tap": region("tap")}
    outline = (enclosed["diff"] + enclosed["tap"]).merged().edges()
    if outline.is_empty():
        raise LayoutError(f"{path} holds no diffusion or tap in {cell}")
    implants = {device["implant"] for device in rules.DEVICES.values() if device["implant"]}
    implants |= {rules.TAP_IMPLANT, rules.NTAP_IMPLANT}

    found = []
    for implant in sorted(implants):
        covering = region(implant)
        for layer, shapes in enclosed.items():
            width = round(rules.RULES[f"implant_{layer}_enclosure"][0] / layout.dbu)
            edges = (shapes & covering).edges() & outline
            short = edges.extended_out(width) - covering
            for piece in short.each_merged():
                # the stretch of outline whose own band holds the uncovered piece
                box = piece.bbox().enlarged(width, width)
                for edge in edges.interacting(kdb.Region(box)).each():
                    if (kdb.Edges(edge).extended_out(width) & kdb.Region(piece)).is_empty():
                        continue
                    centre = edge.clipped(box).bbox().center()
                    found.append((implant, layer, round(centre.x * layout.dbu, 3),
                                  round(centre.y * layout.dbu, 3)))
    return found
