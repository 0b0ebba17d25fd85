"""Layout of the fine stage's tail array: the 42 tails common-centroid by cell in rows between
dummy strips, each cell's common-source line out to the top edge, inside one substrate ring."""
import json
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import vga_tail, vga_unit
from .primitives import Drawing, LayoutError, Rect, cut_array, cut_rules, guard_ring, via_stack
from .unit_cell_array import Placement, check_centroids, common_centroid
from .vga_array import extract
from .vga_unit import Layers, dummy_strip, lengthen, tail_edge, tail_edge_width, tap_rail

CELLS = 6
PORTS = [f"CS{cell}" for cell in range(CELLS)] + ["VTAIL", "VSS"]
# three rows of fourteen tails, every row of the same orientation, with a dummy row below and
# above and a dummy strip at each end of every row
ROWS = 3
COLUMNS = 14
ROW_PITCH = 5.6

# Each cell's common-source line runs along every row that holds its tails on third metal,
# stacked from CS0 at the rail upward, and joins a fourth-metal spine that rises to the cell's
# pin on the top edge; the spines stand side by side about the array's middle, CS0 on the left.
# Widths in um, each cell's line in the rows and its spine.
LINE_LAYER = "met3"
SPINE_LAYER = "met4"
LINE_WIDTHS = {0: (1.2, 2.0), 1: (0.5, 0.8), 2: (0.5, 0.8), 3: (0.5, 0.8), 4: (0.5, 0.8),
               5: (0.5, 0.8)}
LINE_SPACE = 0.3
SPINE_SPACE = 0.5
# first and second vias side by side in each tail's drop, which halves their resistance
DROP_CUTS = 2
# the most that a cell's line may drop from its farthest tail to its pin, at the cell's
# largest current (the architecture, section 3.5)
DROP_LIMIT = 2e-3

# VTAIL along each row level with the tails' gate bars, joined by a column beyond the left
# dummy strips that rises to its pin
VTAIL_LAYER = "met2"
VTAIL_WIDTH = 0.3
SIDE_GAP = 1.0
RING_WIDTH = 0.6
RING_CLEARANCE = 0.6
PIN_LENGTH = 1.0
# one grid step of slack wherever the rules are met with no margin
SLACK = 0.01


@dataclass
class Line:
    """One cell's common-source line: in each row its third-metal rectangle with the x of every
    tail's drop into it, and its spine up to the pin."""
    net: str
    rows: list
    spine: Rect


@dataclass
class TailArray:
    drawing: Drawing
    tail: object
    placements: list
    pitch: float
    row_pitch: float
    lines: dict
    pins: dict
    outline: Rect


def counts_of(params):
    missing = [f"cell{index}_units" for index in range(CELLS)
               if f"cell{index}_units" not in params]
    return [int(params.get(f"cell{index}_units", 0)) for index in range(CELLS)], missing


def draw(kit, params, cell_name="vga_tail_array"):
    """Draw the tail array from the tail's sizes and the cells' unit counts; return the
    drawing."""
    return build(kit, params, cell_name).drawing


def build(kit, params, cell_name="vga_tail_array", line_widths=None):
    line_widths = LINE_WIDTHS if line_widths is None else line_widths
    counts, missing = counts_of(params)
    missing += [name for name in vga_tail.SIZES if name not in params]
    if missing:
        raise LayoutError(f"the sizes of {cell_name} on {kit.name} hold no {', '.join(missing)}")
    if sorted(line_widths) != list(range(CELLS)):
        raise LayoutError(f"line widths are given for cells {sorted(line_widths)}, not for the "
                          f"{CELLS} cells")
    tail = vga_tail.build(kit, params, "vga_tail", labels=False)
    d = Drawing(vga_unit.rules_for(kit), cell_name)
    layers = Layers(d)
    rule, snap = d.rule, d.snap
    pitch, size = tail.pitch, vga_tail.tail_size(kit, params, cell_name)
    check_row_pitch(tail)

    # common-centroid places: the helper pairs places through the grid's centre along an even
    # first axis, so the fourteen columns go first
    grid = common_centroid(counts, COLUMNS, ROWS)
    child = d.layout.create_cell(tail.drawing.cell.name)
    child.copy_tree(tail.drawing.cell)
    placements = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            trans = kdb.DTrans(column * pitch, row * ROW_PITCH)
            d.cell.insert(kdb.DCellInstArray(child.cell_index(), trans))
            outline = Rect(column * pitch, row * ROW_PITCH, (column + 1) * pitch,
                           row * ROW_PITCH + ROW_PITCH)
            placements.append(Placement(row, column, grid[(column, row)], trans, outline))
    tails = [p.outline for p in placements]
    centre = ((min(r.x0 for r in tails) + max(r.x1 for r in tails)) / 2,
              (min(r.y0 for r in tails) + max(r.y1 for r in tails)) / 2)
    check_centroids(placements, centre, pitch, ROW_PITCH)

    # dummy rows below and above, and a dummy strip at each end of every row
    diffusion = tail.row.strip.diffusion
    fingers = len(vga_unit.tail_nets(size[2])[1])
    edge_width = tail_edge_width(layers, size)
    left = diffusion.x0 - vga_unit.TAIL_GAP - edge_width
    right = (COLUMNS - 1) * pitch + diffusion.x1 + vga_unit.TAIL_GAP
    rails = []
    for row in range(-1, ROWS + 1):
        y = row * ROW_PITCH
        rail = Rect(0, y, COLUMNS * pitch, y + tail.rail.height)
        rails.append(rail)
        if row in (-1, ROWS):
            for column in range(COLUMNS):
                found, _ = dummy_strip(layers, snap(size[0]), size[1],
                                       column * pitch + diffusion.x0, y + diffusion.y0, fingers)
                for _, local in found.columns:
                    d.box("li", lengthen(local, y0=rail.y0))
        for x0 in (left, right):
            tail_edge(layers, size, x0, y + diffusion.y0, rail)
        enclosure = rule("implant_diff_enclosure")
        d.box(d.rules.DEVICES["nmos"]["implant"],
              Rect(left - enclosure, y + diffusion.y0 - enclosure,
                   right + edge_width + enclosure, y + diffusion.y1 + enclosure))

    # VTAIL: a line along each row through every tail's gate pad, and the column at the left
    vtail_x = snap(left - SIDE_GAP - VTAIL_WIDTH / 2)
    gate = tail.pins["VTAIL"]
    vtail_rows = []
    for row in range(ROWS):
        y = row * ROW_PITCH + gate.cy
        for column in range(COLUMNS):
            pad = via_stack(d, column * pitch + gate.cx, y, "met1", VTAIL_LAYER)
        reach = pad[VTAIL_LAYER].x1
        line = Rect(vtail_x - VTAIL_WIDTH / 2, y - VTAIL_WIDTH / 2, reach, y + VTAIL_WIDTH / 2)
        d.box(VTAIL_LAYER, line)
        vtail_rows.append(line)

    # each tail's drain drops on first metal from its pad to its cell's line, and rises there
    # to the line's metal
    heights, landings = line_heights(d, tail, line_widths)
    drain = tail.pins["CS"]
    half = pad_half(d)
    taps = {(cell, row): [] for cell in range(CELLS) for row in range(ROWS)}
    for placement in placements:
        x = placement.trans.disp.x + drain.cx
        base = placement.trans.disp.y
        y = base + landings[placement.cell]
        d.box("met1", Rect(x - layers.metal1[0], y - half["met1"][1], x + layers.metal1[0],
                           base + drain.y1))
        via_stack(d, x, y, "met1", LINE_LAYER, columns=DROP_CUTS)
        taps[(placement.cell, placement.row)].append(x)

    # spines side by side about the middle, CS0 on the left
    widths = [line_widths[cell][1] for cell in range(CELLS)]
    span = sum(widths) + SPINE_SPACE * (CELLS - 1)
    x = snap(COLUMNS * pitch / 2 - span / 2)
    spine_x = {}
    for cell, width in enumerate(widths):
        spine_x[cell] = (x, x + width)
        x = snap(x + width + SPINE_SPACE)

    # the lines, each joined to its spine by a field of third vias
    lines = {}
    via = cut_rules(d, "via3")
    margin = max(rule("met3_via3_enclosure_end"), rule("met4_via3_enclosure"))
    for cell in range(CELLS):
        width = line_widths[cell][0]
        x0, x1 = spine_x[cell]
        found = []
        for row in range(ROWS):
            xs = taps[(cell, row)]
            if not xs:
                continue
            y = row * ROW_PITCH + heights[cell]
            rect = Rect(min(xs + [x0 + half[LINE_LAYER][0]]) - half[LINE_LAYER][0],
                        y - width / 2, max(xs + [x1 - half[LINE_LAYER][0]])
                        + half[LINE_LAYER][0], y + width / 2)
            d.box(LINE_LAYER, rect)
            field = junction(d, Rect(x0, rect.y0, x1, rect.y1))
            cut_array(d, "via3", field, *via, margin, margin)
            found.append((rect, sorted(xs)))
        if not found:
            raise LayoutError(f"cell {cell} has no tail")
        lines[f"CS{cell}"] = found

    # the ring round the tails, their dummies, their rails' implant and VTAIL's column; each
    # rail runs out to it
    content = d.cell.dbbox()
    bottom = min(content.bottom, rails[0].y0 - rule("implant_diff_enclosure"))
    inner = Rect(snap(min(content.left, vtail_x - VTAIL_WIDTH / 2) - RING_CLEARANCE),
                 snap(bottom - RING_CLEARANCE), snap(content.right + RING_CLEARANCE),
                 snap(content.top + RING_CLEARANCE))
    outer = guard_ring(d, inner, RING_WIDTH)
    for row, rail in zip(range(-1, ROWS + 1), rails):
        if row in (-1, ROWS):
            tap_rail(d, layers, Rect(inner.x0, rail.y0, inner.x1, rail.y1))
        else:
            tap_rail(d, layers, Rect(inner.x0, rail.y0, rail.x0, rail.y1))
            tap_rail(d, layers, Rect(rail.x1, rail.y0, inner.x1, rail.y1))

    # spines and VTAIL's column up past the ring to the top edge, where their pins lie
    top = snap(outer.y1 + rule("implant_diff_enclosure") + PIN_LENGTH)
    pins = {}
    for cell in range(CELLS):
        net, (x0, x1) = f"CS{cell}", spine_x[cell]
        lines[net] = Line(net, lines[net], Rect(x0, lines[net][0][0].y0, x1, top))
        d.box(SPINE_LAYER, lines[net].spine)
        pins[net] = (SPINE_LAYER, Rect(x0, top - PIN_LENGTH, x1, top))
    column = Rect(vtail_x - VTAIL_WIDTH / 2, vtail_rows[0].y0, vtail_x + VTAIL_WIDTH / 2, top)
    d.box(VTAIL_LAYER, column)
    pins["VTAIL"] = (VTAIL_LAYER, Rect(column.x0, top - PIN_LENGTH, column.x1, top))
    pins["VSS"] = ("met1", Rect(outer.x0, inner.y0, inner.x0, inner.y1))
    for net, (layer, pin) in pins.items():
        d.box(f"{layer}_pin", pin)
        d.label(f"{layer}_label", net, pin.cx, pin.cy)
        d.label(f"{layer}_pin", net, pin.cx, pin.cy)

    box = d.cell.dbbox()
    return TailArray(d, tail, placements, pitch, ROW_PITCH, lines, pins,
                     Rect(box.left, box.bottom, box.right, box.top))


def junction(d, overlap):
    """The field of third vias where a line crosses its spine: their overlap, grown where it is
    too small for one via, with pads on both metals over the growth."""
    least = d.rule("via3_size") + 2 * max(d.rule("met3_via3_enclosure_end"),
                                          d.rule("met4_via3_enclosure"))
    grow_x = max(0.0, (least - overlap.width) / 2)
    grow_y = max(0.0, (least - overlap.height) / 2)
    if grow_x or grow_y:
        overlap = overlap.grown(grow_x, grow_y)
        for layer in (LINE_LAYER, SPINE_LAYER):
            d.box(layer, overlap)
    return overlap


def pad_half(d):
    """Half the width and height of the pads that a tail's drop draws on each of its metals."""
    trial = Drawing(d.rules, "trial")
    conductors = via_stack(trial, 0, 0, "met1", LINE_LAYER, columns=DROP_CUTS)
    return {level: (rect.width / 2, rect.height / 2) for level, rect in conductors.items()}


def check_row_pitch(tail):
    """Refuse a row pitch that brings the next row's rail too near a tail's gate bar, its pads
    or its implant."""
    d, rule = tail.drawing, tail.drawing.rule
    tops = {name: d.cell.dbbox_per_layer(d.layers[name]).top for name in ("li", "met1", "poly",
                                                                          "contact")}
    needed = max(tops["li"] + rule("li_space"), tops["met1"] + rule("met1_space"),
                 tops["poly"] + rule("poly_diff_space"),
                 tops["contact"] + rule("poly_contact_diff_space"),
                 tail.row.strip.diffusion.y1 + 2 * rule("implant_diff_enclosure"))
    if needed > ROW_PITCH + 1e-9:
        raise LayoutError(f"the tail needs a row pitch of {needed:.3f} um, more than "
                          f"{ROW_PITCH:g} um")
    return needed


def line_heights(d, tail, line_widths):
    """The height of each cell's line in a row, and of its tails' drops into it. The drops lie
    between the rail and the VTAIL line, each first via keeping the spacing to both on first
    and second metal. A line at least as wide as a drop's third-metal pad holds the pad; a
    narrower one has it centred on the line and is spaced from its neighbours as if it were
    as wide as that pad or its spine's junction, whichever is wider."""
    rule = d.rule
    half = pad_half(d)
    low = tail.rail.y1 + rule("met1_space") + half["met1"][1] + SLACK
    high = (tail.pins["VTAIL"].cy - VTAIL_WIDTH / 2 - rule(f"{VTAIL_LAYER}_space")
            - half["met2"][1] - SLACK)
    pad = 2 * half[LINE_LAYER][1]
    least = junction(Drawing(d.rules, "trial"), Rect(0, 0, 0, 0)).height
    widths = [max(line_widths[cell][0], pad, least) for cell in range(CELLS)]
    slack = [(width - pad) / 2 for width in widths]
    offsets = [0.0]
    for below, above in zip(widths, widths[1:]):
        offsets.append(offsets[-1] + (below + above) / 2 + LINE_SPACE)
    # the lowest line's least and greatest centre, midway between
    least = low - slack[0]
    greatest = high + slack[-1] - offsets[-1]
    if least > greatest + 1e-9:
        raise LayoutError(f"the common-source lines of {', '.join(f'{w:g}' for w in widths)} um "
                          f"do not fit between the rail and the VTAIL line")
    first = d.snap((least + greatest) / 2)
    heights = {cell: d.snap(first + offsets[cell]) for cell in range(CELLS)}
    band = heights[CELLS - 1] + widths[-1] / 2 - (heights[0] - widths[0] / 2)
    if band + LINE_SPACE > ROW_PITCH + 1e-9:
        raise LayoutError(f"the common-source lines take {band:.3f} um of a {ROW_PITCH:g} um row")
    landings = {cell: d.snap(min(max(heights[cell], low), high)) for cell in range(CELLS)}
    for cell, y in landings.items():
        if abs(y - heights[cell]) > slack[cell] + 1e-9:
            raise LayoutError(f"CS{cell}'s drops cannot land on its line")
    return heights, landings


# each cell's line drop

def largest_unit_current(path):
    """The largest unit current over the corners of sizing's prediction, in amperes, and its
    corner."""
    path = Path(path)
    try:
        corners = json.loads(path.read_text())["corners"]
    except OSError as error:
        raise LayoutError(f"cannot read the prediction {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise LayoutError(f"{path} holds no corners") from None
    found = []
    for name, corner in (corners.items() if isinstance(corners, dict) else []):
        try:
            value = float(corner["operating_point"]["unit_current_ua"])
        except (KeyError, TypeError, ValueError):
            raise LayoutError(f"{path}: corner {name} has no unit current") from None
        if not math.isfinite(value) or value <= 0:
            raise LayoutError(f"{path}: corner {name} has a unit current of {value}")
        found.append((value * 1e-6, name))
    if not found:
        raise LayoutError(f"{path} holds no corners")
    return max(found)


def drops(lines, unit_current, sheet):
    """Each line's drop in volts from its farthest tail to the top of its spine, each tail
    drawing `unit_current` where it drops into its row's line. Along a row the current of the
    tails beyond each stretch flows through it to the spine's middle, and up the spine the
    current of the rows below each stretch."""
    found = {}
    for net, line in lines.items():
        line_ohms = sheet[LINE_LAYER]
        spine_ohms = sheet[SPINE_LAYER] / line.spine.width
        rows = sorted(line.rows, key=lambda item: item[0].cy)
        if not rows:
            raise LayoutError(f"{net} has no line in any row")
        joins = [rect.cy for rect, _ in rows] + [line.spine.y1]
        worst = 0.0
        for index, (rect, xs) in enumerate(rows):
            along = 0.0
            for side in ([x for x in xs if x < line.spine.cx],
                         [x for x in xs if x >= line.spine.cx]):
                side = sorted(side, key=lambda x: abs(x - line.spine.cx))
                drop, previous = 0.0, line.spine.cx
                for count, x in enumerate(side):
                    drop += line_ohms * abs(x - previous) / rect.height \
                        * (len(side) - count) * unit_current
                    previous = x
                along = max(along, drop)
            up = 0.0
            for above in range(index, len(rows)):
                below = sum(len(xs_) for _, xs_ in rows[:above + 1])
                up += spine_ohms * (joins[above + 1] - joins[above]) * below * unit_current
            worst = max(worst, along + up)
        found[net] = worst
    return found


def check_drops(found, limit=DROP_LIMIT):
    """Refuse a line that drops more than the limit."""
    if not found:
        raise LayoutError("no line drops to check")
    for net, volts in sorted(found.items()):
        if not volts <= limit * (1 + 1e-9):
            raise LayoutError(f"{net} drops {volts * 1e3:.3f} mV from its farthest tail to its "
                              f"pin, more than {limit * 1e3:g} mV")
    return found


# checks read back from the drawn layout

def cs_reach(path, rules, cell="vga_tail_array"):
    """The places of the fingers on each common-source line and on VTAIL, read back from the
    GDS: for CS0 to CS5 the fingers whose drain lies on the line and whose gate is VTAIL, and
    for VTAIL the fingers whose gate is VTAIL."""
    l2n, circuit, _, layout = extract(path, cell, rules)
    if circuit is None:
        raise LayoutError(f"{path} holds no cell {cell}")
    nets = {}
    for name in PORTS[:-1]:
        net = circuit.net_by_name(name)
        if net is None:
            raise LayoutError(f"{path} holds no net labelled {name}")
        nets[name] = net.cluster_id
    found = {name: [] for name in nets}
    for device in circuit.each_device():
        ids = {}
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(terminal)
            ids[terminal] = net.cluster_id if net else None
        if ids["G"] != nets["VTAIL"]:
            continue
        spot = (round(device.trans.disp.x, 3), round(device.trans.disp.y, 3))
        found["VTAIL"].append(spot)
        for name, cluster in nets.items():
            if name != "VTAIL" and cluster in (ids["S"], ids["D"]):
                found[name].append(spot)
    return found


def check_cs_reach(found, placements, fingers):
    """Refuse an array in which a common-source line does not reach exactly its cell's tails,
    each with all its fingers, or VTAIL does not reach every finger."""
    def count(spots, box):
        return sum(1 for x, y in spots if box.x0 <= x < box.x1 and box.y0 <= y < box.y1)

    for name in PORTS[:-1]:
        if name not in found:
            raise LayoutError(f"no fingers read on {name}")
    if len(found["VTAIL"]) != len(placements) * fingers:
        raise LayoutError(f"VTAIL reaches {len(found['VTAIL'])} fingers, not "
                          f"{len(placements) * fingers}")
    reached = {}
    for cell in range(CELLS):
        name = f"CS{cell}"
        own = [p for p in placements if p.cell == cell]
        whole = [p for p in own if count(found[name], p.outline) == fingers]
        others = [p for p in placements if p.cell != cell and count(found[name], p.outline)]
        if len(found[name]) != len(own) * fingers or len(whole) != len(own) or others:
            raise LayoutError(f"{name} reaches {len(whole)} of its cell's {len(own)} tails "
                              f"and {len(others)} of other cells', with {len(found[name])} "
                              f"fingers")
        reached[name] = len(whole)
    return reached


def tap_reach(path, rules, cell):
    """Each NMOS finger of a GDS file's top cell, as a Rect in um, with its distance to the
    nearest contacted substrate tap: the farthest that any corner of the finger lies from one
    tap shape."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{path} holds no cell {cell}")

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
