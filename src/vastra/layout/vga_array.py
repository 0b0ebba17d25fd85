"""Layout of the fine stage's array: the 42 unit cells in mirrored row pairs about shielded
output channels, inside one substrate ring."""
from dataclasses import dataclass

import klayout.db as kdb

from . import vga_unit
from .primitives import Drawing, LayoutError, Rect, guard_ring, via_stack
from .unit_cell_array import (CHANNEL_CLEARANCE as CLEARANCE, check_centroids, common_centroid,
                              stack, tap_strip, unit_cell_array)

PORTS = ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "VTAIL", "VCAS", "GLOAD1", "GDUMP1",
         "GLOAD2", "GDUMP2", "GLOAD3", "GDUMP3", "GLOAD4", "GDUMP4", "GLOAD5", "GDUMP5"]
CELLS = 6
ROWS = 6
COLUMNS = 7

# third-metal lines across each row from the rail up, at the unit's heights; the dump lines
# lie lowest because the dump gate's pin is the shortest
LINES = ["GDUMP1", "GDUMP2", "GDUMP3", "GDUMP4", "GDUMP5", "VTAIL", "VDD", "INP", "VCAS", "INN",
         "GLOAD1", "GLOAD2", "GLOAD3", "GLOAD4", "GLOAD5"]
LINE_START = 0.56
LINE_PITCH = 0.63
LINE_WIDTH = 0.33
# fourth-metal columns that join each line's rows, at the array's sides
LEFT = ["INP", "VTAIL", "VCAS", "GLOAD1", "GDUMP1", "GLOAD2", "GDUMP2", "GLOAD3"]
RIGHT = ["INN", "VDD", "GDUMP3", "GLOAD4", "GDUMP4", "GLOAD5", "GDUMP5"]
COLUMN_WIDTH = 0.4
COLUMN_PITCH = 0.8
SIDE_GAP = 0.8
# Each output's spine stands over its own drops in one unit column, and runs on fifth metal,
# which crosses the third-metal lines and the other output's lines with the least coupling.
SPINES = {"OUTP": 2, "OUTN": 4}
SPINE_LAYER = "met5"
SPINE_WIDTH = 1.0
# the shield over each channel's tap strip, on the level between the two output lines
SHIELD_LAYER = "met3"
RING_WIDTH = 0.6
RING_CLEARANCE = 0.6
# the most load that each output's wiring may put on the stage for sizing to meet the supply
# limit with its margin
OUTPUT_LOAD_LIMIT = 35e-15


@dataclass
class Array:
    """The drawn array and the figures of its output wiring that sizing's allowance reads."""
    drawing: Drawing
    grid: object
    unit: object
    outline: Rect
    pitch: float
    rows: int
    run: dict
    spine: dict
    drops: dict


def counts_of(params):
    missing = [f"cell{index}_units" for index in range(CELLS)
               if f"cell{index}_units" not in params]
    missing += vga_unit.missing_sizes(params)
    if missing:
        return None, missing
    return [int(params[f"cell{index}_units"]) for index in range(CELLS)], []


def lines_of(cell):
    """The gate lines of a unit of `cell`: VCAS and VSS for the cell that is never dumped."""
    if cell == 0:
        return "VCAS", "VSS"
    return f"GLOAD{cell}", f"GDUMP{cell}"


def draw(kit, params, cell_name="vga_array"):
    """Draw the array from the unit's sizes and the cells' unit counts; return the drawing."""
    return build(kit, params, cell_name).drawing


def build(kit, params, cell_name="vga_array"):
    counts, missing = counts_of(params)
    if missing:
        raise LayoutError(f"the sizes of {cell_name} on {kit.name} hold no {', '.join(missing)}")
    if vga_unit.FLOORPLANS.get(kit.name) != "columns":
        raise LayoutError(f"{cell_name} is drawn from the array's unit, which {kit.name} does "
                          f"not draw yet")
    unit = vga_unit.build(kit, params, "vga_unit", tail_edges=False)
    edge, edge_outline = vga_unit.edge_strip(kit, params, unit)
    end, _ = vga_unit.end_row(kit, params, unit)
    d = Drawing(vga_unit.rules_for(kit), cell_name)
    grid = common_centroid(counts, ROWS, COLUMNS)
    drawn = unit_cell_array(d, unit, edge, edge_outline, end, grid, ROWS, COLUMNS)

    units = [p.outline for p in drawn.placements]
    centre = ((min(r.x0 for r in units) + max(r.x1 for r in units)) / 2,
              (min(r.y0 for r in units) + max(r.y1 for r in units)) / 2)
    check_centroids(drawn.placements, centre, drawn.pitch, drawn.row_pitch)

    # side columns of fourth metal, one a line
    extent = drawn.extent
    columns = {}
    for index, net in enumerate(LEFT):
        columns[net] = d.snap(extent.x0 - SIDE_GAP - COLUMN_WIDTH / 2 - index * COLUMN_PITCH)
    for index, net in enumerate(RIGHT):
        columns[net] = d.snap(extent.x1 + SIDE_GAP + COLUMN_WIDTH / 2 + index * COLUMN_PITCH)
    if set(columns) != set(LINES):
        raise LayoutError("every gate line, VTAIL, VDD and the inputs need a side column")
    west = min(columns.values()) - COLUMN_WIDTH / 2
    east = max(columns.values()) + COLUMN_WIDTH / 2

    # each row's lines, with a second via onto every unit's own pins
    heights = {net: LINE_START + index * LINE_PITCH for index, net in enumerate(LINES)}
    spans = {net: [] for net in LINES}
    for row in range(ROWS):
        placed = [p for p in drawn.placements if p.row == row]
        trans = placed[0].trans
        for net, y in heights.items():
            y = (trans * kdb.DPoint(0, y)).y
            d.box("met3", Rect(west, y - LINE_WIDTH / 2, east, y + LINE_WIDTH / 2))
            via_stack(d, columns[net], y, "met3", "met4")
            spans[net].append(y)
        for placement in placed:
            gload, gdump = lines_of(placement.cell)
            wanted = {"INP": "INP", "INN": "INN", "VTAIL": "VTAIL", "VDD": "VDD",
                      "GLOAD": gload, "GDUMP": gdump}
            for pin, net in wanted.items():
                rect = unit.pins[pin]
                if net == "VSS":
                    # the dump gate of the cell that is never dumped takes the rail's tab
                    spot = placement.trans * kdb.DPoint(unit.tab.cx, unit.tab.cy)
                    via_stack(d, spot.x, spot.y, "met1", "met2")
                    continue
                spot = placement.trans * kdb.DPoint(rect.cx, heights[net])
                via_stack(d, spot.x, spot.y, "met2", "met3")
    for net, x in columns.items():
        low, high = min(spans[net]), max(spans[net])
        reach = LINE_WIDTH / 2
        d.box("met4", Rect(x - COLUMN_WIDTH / 2, low - reach, x + COLUMN_WIDTH / 2, high + reach))

    # spines over the array, tied to their own output line in every channel
    spine = {}
    for net, column in SPINES.items():
        x = d.snap(column * drawn.pitch + unit.pins[net].cx)
        ys = [channel.lines[net].cy for channel in drawn.channels]
        for channel in drawn.channels:
            stack(d, x, channel.lines[net].cy, channel.layers[net], SPINE_LAYER)
        half = max(SPINE_WIDTH, d.rule(f"{SPINE_LAYER}_width")) / 2
        rect = Rect(x - half, min(ys) - half, x + half, max(ys) + half)
        d.box(SPINE_LAYER, rect)
        spine[net] = rect

    # the ring, and the rails and the channels' shields across to it
    inner = Rect(west - RING_CLEARANCE, extent.y0 - RING_CLEARANCE, east + RING_CLEARANCE,
                 extent.y1 + RING_CLEARANCE)
    inner = Rect(*(d.snap(v) for v in (inner.x0, inner.y0, inner.x1, inner.y1)))
    outer = guard_ring(d, inner, RING_WIDTH)
    for rail in drawn.rails:
        tap_strip(d, Rect(inner.x0, rail.y0, extent.x0, rail.y1))
        tap_strip(d, Rect(extent.x1, rail.y0, inner.x1, rail.y1))
    # The shield of each channel keeps the channel's clearance from every drop, in pieces
    # between the drops, because a drop crossing it on the next level would load the output
    # with more than the shield saves between lines two levels apart. The tap strip under it
    # runs whole, and each piece is tied down to it.
    for channel in drawn.channels:
        strip = Rect(inner.x0, channel.shield.y0, inner.x1, channel.shield.y1)
        tap_strip(d, strip)
        drops = [drop for found in channel.drops.values() for drop in found]
        reach = CLEARANCE + max(drop.width for drop in drops) / 2
        edges = [strip.x0]
        for x in sorted({drop.cx for drop in drops}):
            edges += [x - reach, x + reach]
        edges.append(strip.x1)
        shortest = d.rule(f"{SHIELD_LAYER}_area") / strip.height
        for x0, x1 in zip(edges[::2], edges[1::2]):
            if x1 - x0 >= shortest:
                d.box(SHIELD_LAYER, Rect(d.snap(x0), strip.y0, d.snap(x1), strip.y1))
                stack(d, d.snap((x0 + x1) / 2), strip.cy, "met1", SHIELD_LAYER)

    # labels: each line on its side column, the outputs on their spines, VSS on the ring
    for net, x in columns.items():
        y = (min(spans[net]) + max(spans[net])) / 2
        pin = Rect(x - COLUMN_WIDTH / 2, y - 0.5, x + COLUMN_WIDTH / 2, y + 0.5)
        d.box("met4_pin", pin)
        d.label("met4_label", net, x, y)
        d.label("met4_pin", net, x, y)
    for net, rect in spine.items():
        y = drawn.channels[len(drawn.channels) // 2].lines[net].cy + SPINE_WIDTH
        d.box(f"{SPINE_LAYER}_pin", Rect(rect.x0, y - 0.5, rect.x1, y + 0.5))
        d.label(f"{SPINE_LAYER}_label", net, rect.cx, y)
        d.label(f"{SPINE_LAYER}_pin", net, rect.cx, y)
    side = Rect(outer.x0, inner.y0, inner.x0, inner.y1)
    d.box("met1_pin", side)
    d.label("met1_label", "VSS", side.cx, side.cy)
    d.label("met1_pin", "VSS", side.cx, side.cy)

    run = {net: sum(channel.lines[net].width for channel in drawn.channels)
           for net in ("OUTP", "OUTN")}
    drops = {net: [drop.height for channel in drawn.channels for drop in channel.drops[net]]
             for net in ("OUTP", "OUTN")}
    return Array(d, drawn, unit, outer.grown(d.rule("implant_diff_enclosure")), drawn.pitch,
                 ROWS, run, {net: rect.height for net, rect in spine.items()}, drops)


def geometry(kit, params):
    """The figures of the drawn array that the wiring allowance takes: the unit pitch along the
    channel, the rows, the channel run per side, the spine length per side and the drops."""
    array = build(kit, params)
    return {"pitch_um": array.pitch, "rows": array.rows, "run_um": dict(array.run),
            "spine_um": dict(array.spine),
            "drops_um": {net: sum(found) for net, found in array.drops.items()},
            "drop_count": {net: len(found) for net, found in array.drops.items()}}


# checks read back from the drawn layout

CONDUCTORS = ["poly", "li", "met1", "met2", "met3", "met4", "met5"]
CUTS = [("diff", "contact", "li"), ("poly", "contact", "li"), ("li", "mcon", "met1"),
        ("met1", "via1", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"),
        ("met4", "via4", "met5")]


def extract(path, cell, rules):
    """KLayout's netlist of a cell of a GDS file: its NMOS devices and its nets, named by the
    labels on their metal. Returns the extractor, the top circuit, the extractor's layers and
    the layout, which must outlive the others."""
    path = str(path)
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{path} holds no cell {cell}")
    # one flat circuit, so that every unit's devices count on the top cell's nets; the labels
    # of the cells below are dropped first, because a unit's own port label would name its
    # net whether the unit is wired to the top cell's port or not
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


def output_reach(path, rules, cell="vga_array"):
    """For each output, the devices whose source or drain and whose gate lie on it, read back
    from the GDS: the load cascodes' drains and the compensation devices' gates."""
    l2n, circuit, _, layout = extract(path, cell, rules)
    found = {}
    for net in ("OUTP", "OUTN"):
        if circuit is None or circuit.net_by_name(net) is None:
            raise LayoutError(f"{path} holds no net labelled {net}")
        found[net] = {"drains": 0, "gates": 0}
    ports = {net: circuit.net_by_name(net).cluster_id for net in found}
    for device in circuit.each_device():
        nets = {terminal: device.net_for_terminal(terminal) for terminal in ("S", "G", "D")}
        ids = {terminal: net.cluster_id if net else None for terminal, net in nets.items()}
        for net, cluster in ports.items():
            ends = [ids["S"], ids["D"]]
            if cluster in ends and ids["G"] != cluster:
                found[net]["drains"] += 1
            if ids["G"] == cluster and cluster not in ends:
                found[net]["gates"] += 1
    return found


def check_output_reach(found, units):
    """Refuse an array whose outputs do not each reach every unit's load cascode drain and
    compensation gate."""
    for net in ("OUTP", "OUTN"):
        counts = found.get(net)
        if counts is None:
            raise LayoutError(f"no count of the devices on {net}")
        for kind in ("drains", "gates"):
            if counts.get(kind) != units:
                raise LayoutError(f"{net} reaches {counts.get(kind)} load-cascode "
                                  f"{'drains' if kind == 'drains' else 'compensation gates'}, "
                                  f"not {units}")
    return found


def channel_clearance(path, rules, lines, cell="vga_array", clearance=None):
    """The places where a conductor of another net comes nearer than the clearance to an
    output line along its channel. `lines` maps each output to its lines, each a rectangle and
    its metal. On a line's own metal nothing else may come near; on the other conductors only a
    crossing, which spans the whole band about the line, may."""
    clearance = CLEARANCE if clearance is None else clearance
    l2n, circuit, drawn, layout = extract(path, cell, rules)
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


def output_load(path):
    """Each output's load from its wiring in farads, read from the extracted array: its
    capacitance to everything else, and its part to the other output once more, because the
    two outputs swing in opposite directions."""
    first, second = vga_unit.OUTPUTS
    found = dict.fromkeys(vga_unit.OUTPUTS, 0.0)
    for one, other, farads in vga_unit.capacitors(path):
        if one == other:
            continue
        for net in {one, other} & set(found):
            found[net] += farads
            if {one, other} == {first, second}:
                found[net] += farads
    return found


def check_output_load(found, limit=OUTPUT_LOAD_LIMIT):
    """Refuse an output whose wiring load exceeds the limit."""
    for net in vga_unit.OUTPUTS:
        if net not in found:
            raise LayoutError(f"no wiring load of {net}")
    for net, farads in sorted(found.items()):
        if not farads <= limit * (1 + 1e-9):
            raise LayoutError(f"{net} carries {farads * 1e15:.2f} fF of wiring load, more than "
                              f"{limit * 1e15:.2f} fF")
    return found
