"""Layout of the fine stage's tail array: the tails common-centroid by cell in rows between
dummy strips, each cell's common-source line out to the top edge, inside one substrate ring."""
import json
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import vga_tail, vga_unit
from ..params import cell_counts
from ..size import read_spec
from ..specification import SpecificationError, read_limits
from .primitives import Drawing, LayoutError, Rect, cut_array, cut_rules, guard_ring, via_stack
from .unit_cell_array import Placement, check_centroids, common_centroid
from .readback import extract
from .vga_unit import Layers, dummy_strip, lengthen, tail_edge, tail_edge_width, tap_rail

CELLS = 6
PORTS = [f"CS{cell}" for cell in range(CELLS)] + ["VTAIL", "VSS"]
# The tails stand in rows of one orientation, with a dummy row below and above and a dummy strip
# at each end of every row. Of the arrangements of rows and columns that place every cell
# common-centroid, the array takes the one whose width, ring included, lies nearest the middle
# of this band, which keeps it compact beside the core block.
WIDTH_BAND = (60.0, 100.0)

# Each cell's common-source line runs along every row that holds its tails on third metal,
# stacked from CS0 at the rail upward, and joins a fourth-metal spine that rises to the cell's
# pin on the top edge; the spines stand side by side about the array's middle, CS0 on the left.
LINE_LAYER = "met3"
SPINE_LAYER = "met4"
LINE_SPACE = 0.3
SPINE_SPACE = 0.5
# first and second vias side by side in each tail's drop, which halves their resistance
DROP_CUTS = 2
# the most that a cell's line may drop from its farthest tail to its pin, at the cell's
# largest current (the architecture, section 3.5)
DROP_LIMIT = 2e-3
# Each line is made wide enough to hold its drop along a row to this share of the limit, and
# its spine takes the rest, because the spines have room across the array that the lines lack
# within a row.
LINE_SHARE = 0.25
# the widths settle in a few drawings, since a wider line or spine moves the others little
WIDTH_ROUNDS = 6
SPEC = Path("specs") / "vga_fine.toml"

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
    """A drawn tail array: its places, pitches, each cell's line and spine widths, the height in
    a row at which each cell's drops land, its lines and its pins."""
    drawing: Drawing
    tail: object
    placements: list
    pitch: float
    row_pitch: float
    rows: int
    columns: int
    widths: dict
    landings: dict
    lines: dict
    pins: dict
    outline: Rect


def allowed_unit_current(root, kit):
    """The largest unit current that sizing may choose, in amperes: the supply-current limit
    less sizing's margin, shared by every unit and the bias's branches."""
    spec = read_spec(Path(root) / SPEC, kit)
    path, limits = read_limits(root, kit)
    ceiling = [row["max"] for row in limits.get("spec", [])
               if row.get("name") == "supply_current" and "max" in row]
    if not ceiling:
        raise SpecificationError(f"{path} has no max of the row 'supply_current'")
    units = sum(spec["counts"]) + spec["bias"]["branches"]
    return (ceiling[0] - spec["margin"]["current_ma"]) * 1e-3 / units


def draw(kit, params, cell_name="vga_tail_array", unit_current=None):
    """Draw the tail array from the tail's sizes and the cells' unit counts, its lines wide
    enough for `unit_current` in each tail; return the drawing."""
    return build(kit, params, cell_name, unit_current).drawing


def build(kit, params, cell_name="vga_tail_array", unit_current=None, line_widths=None):
    """Draw the tail array. Each cell's line and spine are as wide as its drop at
    `unit_current` amperes a tail needs, unless `line_widths` gives each cell's line and spine
    widths in um."""
    counts, missing = cell_counts(params, CELLS)
    missing += [name for name in vga_tail.SIZES if name not in params]
    if missing:
        raise LayoutError(f"the sizes of {cell_name} on {kit.name} hold no {', '.join(missing)}")
    if line_widths is None and not (unit_current and unit_current > 0):
        raise LayoutError(f"the lines of {cell_name} need a unit current to be sized for, not "
                          f"{unit_current}")
    if line_widths is not None and sorted(line_widths) != list(range(CELLS)):
        raise LayoutError(f"line widths are given for cells {sorted(line_widths)}, not for the "
                          f"{CELLS} cells")
    tail = vga_tail.build(kit, params, "vga_tail", labels=False)
    rules = vga_unit.rules_for(kit)
    size = vga_tail.tail_size(kit, params, cell_name)
    left, right = sides(Layers(Drawing(rules, "trial")), tail, size)
    columns, rows, grid = arrangement(counts, tail.pitch, right - left)
    if line_widths is not None:
        return draw_array(kit, tail, size, grid, columns, rows, line_widths, cell_name)

    least = least_widths(Drawing(rules, "trial"))
    widths = dict.fromkeys(range(CELLS), least)
    for _ in range(WIDTH_ROUNDS):
        built = draw_array(kit, tail, size, grid, columns, rows, widths, cell_name)
        found = drops(built.lines, unit_current, rules.SHEET_OHMS)
        if all(volts <= DROP_LIMIT for volts in found.values()):
            return built
        widths = {cell: tuple(max(old, new) for old, new in zip(
            widths[cell], sized_widths(built.lines[f"CS{cell}"], unit_current,
                                       rules.SHEET_OHMS, least, rules.GRID)))
                  for cell in range(CELLS)}
    raise LayoutError(f"the common-source lines drop {max(found.values()) * 1e3:.3f} mV after "
                      f"{WIDTH_ROUNDS} drawings, more than {DROP_LIMIT * 1e3:g} mV")


def sides(layers, tail, size):
    """The outer edges of the array's ring, in um, the left one from the first column's left
    edge and the right one from the last column's right edge: beyond the edge strips, VTAIL's
    column on the left and the ring's clearance."""
    d = layers.d
    diffusion = tail.row.strip.diffusion
    edge_width = tail_edge_width(layers, size)
    left = diffusion.x0 - vga_unit.TAIL_GAP - edge_width
    vtail_x = d.snap(left - SIDE_GAP - VTAIL_WIDTH / 2)
    inner_left = d.snap(vtail_x - VTAIL_WIDTH / 2 - RING_CLEARANCE)
    right = diffusion.x1 - tail.pitch + vga_unit.TAIL_GAP + edge_width
    inner_right = d.snap(right + d.rule("implant_diff_enclosure") + RING_CLEARANCE)
    return inner_left - RING_WIDTH, inner_right + RING_WIDTH


def arrangement(counts, pitch, sides_width):
    """The columns and rows of the tails, and the cell of each place as (column, row): of the
    arrangements that common_centroid can place, the one whose width, `sides_width` more than
    its columns of `pitch`, lies nearest the middle of WIDTH_BAND; the one of fewer columns
    where two lie equally near."""
    total = sum(counts)
    middle = sum(WIDTH_BAND) / 2
    found = []
    for columns in range(1, total + 1):
        if total % columns:
            continue
        rows = total // columns
        grid = centred_grid(counts, columns, rows)
        if grid is None:
            continue
        found.append((abs(columns * pitch + sides_width - middle), columns, rows, grid))
    if not found:
        raise LayoutError(f"no arrangement of {total} tails holds every cell of "
                          f"{', '.join(str(count) for count in counts)} units common-centroid")
    _, columns, rows, grid = min(found, key=lambda entry: entry[0])
    return columns, rows, grid


def centred_grid(counts, columns, rows):
    """common_centroid's places as (column, row), with its mirrored pairs taken along the
    columns, or along the rows where that fails; None where neither can place the cells."""
    try:
        return common_centroid(counts, columns, rows)
    except LayoutError:
        pass
    try:
        turned = common_centroid(counts, rows, columns)
    except LayoutError:
        return None
    return {(column, row): cell for (row, column), cell in turned.items()}


def draw_array(kit, tail, size, grid, columns, rows, line_widths, cell_name):
    """Draw the tails of `grid` in `rows` rows of `columns`, each cell's line and spine at its
    widths in `line_widths`, and return the drawn array."""
    d = Drawing(vga_unit.rules_for(kit), cell_name)
    layers = Layers(d)
    rule, snap = d.rule, d.snap
    pitch = tail.pitch
    lines_plan = line_heights(d, tail, line_widths)
    row_pitch = snap_up(d, max(tail_row_pitch(tail), lines_plan.row_pitch))

    # places, each cell's centroid at the centre of the places
    child = d.layout.create_cell(tail.drawing.cell.name)
    child.copy_tree(tail.drawing.cell)
    placements = []
    for row in range(rows):
        for column in range(columns):
            trans = kdb.DTrans(column * pitch, row * row_pitch)
            d.cell.insert(kdb.DCellInstArray(child.cell_index(), trans))
            outline = Rect(column * pitch, row * row_pitch, (column + 1) * pitch,
                           row * row_pitch + row_pitch)
            placements.append(Placement(row, column, grid[(column, row)], trans, outline))
    tails = [p.outline for p in placements]
    centre = ((min(r.x0 for r in tails) + max(r.x1 for r in tails)) / 2,
              (min(r.y0 for r in tails) + max(r.y1 for r in tails)) / 2)
    check_centroids(placements, centre, pitch, row_pitch)

    # dummy rows below and above, and a dummy strip at each end of every row
    diffusion = tail.row.strip.diffusion
    fingers = len(tail.row.strip.gates)
    wide = vga_unit.tail_columns(layers, size[1])
    edge_width = tail_edge_width(layers, size)
    left = diffusion.x0 - vga_unit.TAIL_GAP - edge_width
    right = (columns - 1) * pitch + diffusion.x1 + vga_unit.TAIL_GAP
    rails = []
    for row in range(-1, rows + 1):
        y = row * row_pitch
        rail = Rect(0, y, columns * pitch, y + tail.rail.height)
        rails.append(rail)
        if row in (-1, rows):
            for column in range(columns):
                found, _ = dummy_strip(layers, snap(size[0]), size[1],
                                       column * pitch + diffusion.x0, y + diffusion.y0, fingers,
                                       wide)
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
    for row in range(rows):
        y = row * row_pitch + gate.cy
        for column in range(columns):
            pad = via_stack(d, column * pitch + gate.cx, y, "met1", VTAIL_LAYER)
        reach = pad[VTAIL_LAYER].x1
        line = Rect(vtail_x - VTAIL_WIDTH / 2, y - VTAIL_WIDTH / 2, reach, y + VTAIL_WIDTH / 2)
        d.box(VTAIL_LAYER, line)
        vtail_rows.append(line)

    # each tail's drain drops or rises on first metal from its pad to its cell's line, and
    # rises there to the line's metal
    drain = tail.pins["CS"]
    half = pad_half(d)
    taps = {(cell, row): [] for cell in range(CELLS) for row in range(rows)}
    for placement in placements:
        x = placement.trans.disp.x + drain.cx
        base = placement.trans.disp.y
        y = base + lines_plan.landings[placement.cell]
        d.box("met1", Rect(x - layers.metal1[0], min(y - half["met1"][1], base + drain.y0),
                           x + layers.metal1[0], max(y + half["met1"][1], base + drain.y1)))
        via_stack(d, x, y, "met1", LINE_LAYER, columns=DROP_CUTS)
        taps[(placement.cell, placement.row)].append(x)

    # spines side by side about the middle, CS0 on the left
    widths = [line_widths[cell][1] for cell in range(CELLS)]
    span = sum(widths) + SPINE_SPACE * (CELLS - 1)
    if span > columns * pitch + 1e-9:
        raise LayoutError(f"spines of {', '.join(f'{w:g}' for w in widths)} um do not fit "
                          f"across the {columns * pitch:g} um of the tails")
    x = snap(columns * pitch / 2 - span / 2)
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
        for row in range(rows):
            xs = taps[(cell, row)]
            if not xs:
                continue
            y = row * row_pitch + lines_plan.heights[cell]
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
    outer_left, outer_right = sides(layers, tail, size)
    inner = Rect(outer_left + RING_WIDTH, snap(bottom - RING_CLEARANCE),
                 columns * pitch + outer_right - RING_WIDTH,
                 snap(content.top + RING_CLEARANCE))
    outer = guard_ring(d, inner, RING_WIDTH)
    for row, rail in zip(range(-1, rows + 1), rails):
        if row in (-1, rows):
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
    return TailArray(d, tail, placements, pitch, row_pitch, rows, columns, dict(line_widths),
                     lines_plan.landings, lines, pins,
                     Rect(box.left, box.bottom, box.right, box.top))


def least_widths(d):
    """The least widths of a line and of a spine: a line holds its drops' third-metal pads and
    both hold one third via of their junction, so that neither has a notch."""
    junction_height = junction(Drawing(d.rules, "trial"), Rect(0, 0, 0, 0)).height
    line = max(d.rule(f"{LINE_LAYER}_width"), 2 * pad_half(d)[LINE_LAYER][1], junction_height)
    return snap_up(d, line), snap_up(d, max(d.rule(f"{SPINE_LAYER}_width"), junction_height))


def snap_up(d, value):
    step = 2 * d.rules.GRID
    return round(math.ceil(value / step - 1e-6) * step, 6)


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


def tail_row_pitch(tail):
    """The least row pitch that keeps the next row's rail clear of a tail's gate bar, its pads
    and its implant."""
    d, rule = tail.drawing, tail.drawing.rule
    tops = {name: d.cell.dbbox_per_layer(d.layers[name]).top for name in ("li", "met1", "poly",
                                                                          "contact")}
    return max(tops["li"] + rule("li_space"), tops["met1"] + rule("met1_space"),
               tops["poly"] + rule("poly_diff_space"),
               tops["contact"] + rule("poly_contact_diff_space"),
               tail.row.strip.diffusion.y1 + 2 * rule("implant_diff_enclosure"))


@dataclass
class LinePlan:
    """The heights in a row of each cell's line and of its tails' drops into it, and the row
    pitch that the lines and the drops need."""
    heights: dict
    landings: dict
    row_pitch: float


def line_heights(d, tail, line_widths):
    """Each cell's line in a row, stacked from CS0 upward as low as its drops can land. A drop
    lands between the rail and the VTAIL line, or above the VTAIL line where the room below is
    taken, each first via keeping the spacing to the rails, the VTAIL line and the gate's pad on
    first and second metal. A line at least as wide as a drop's third-metal pad holds the pad; a
    narrower one has it centred on the line and is spaced from its neighbours as if it were as
    wide as that pad or its spine's junction, whichever is wider."""
    rule = d.rule
    half = pad_half(d)
    gate_pad = via_stack(Drawing(d.rules, "trial"), 0, 0, "met1", VTAIL_LAYER)["met1"].height / 2
    gate_y = tail.pins["VTAIL"].cy
    keep = max(VTAIL_WIDTH / 2 + rule(f"{VTAIL_LAYER}_space") + half["met2"][1],
               max(gate_pad, tail.pins["VTAIL"].height / 2) + rule("met1_space")
               + half["met1"][1]) + SLACK
    rail_keep = rule("met1_space") + half["met1"][1] + SLACK
    low = tail.rail.y1 + rail_keep
    below, above = gate_y - keep, gate_y + keep
    pad = 2 * half[LINE_LAYER][1]
    least = junction(Drawing(d.rules, "trial"), Rect(0, 0, 0, 0)).height
    heights, landings = {}, {}
    top = bottom = None
    for cell in range(CELLS):
        width = max(line_widths[cell][0], pad, least)
        slack = (width - pad) / 2
        y = max(low - slack, top + LINE_SPACE + width / 2) if top is not None else low - slack
        if low <= below and y - slack <= below:
            landing = min(max(y, low), below)
        else:
            y = max(y, above - slack)
            landing = max(y, above)
        heights[cell] = d.snap(y)
        landings[cell] = d.snap(landing)
        top = heights[cell] + width / 2
        bottom = heights[cell] - width / 2 if bottom is None else bottom
    row_pitch = max(top - bottom + LINE_SPACE, max(landings.values()) + rail_keep)
    return LinePlan(heights, landings, row_pitch)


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


def drop_terms(line, unit_current, sheet):
    """Each row of a line, from the lowest, with its worst tail's drop along the row to the
    spine's middle and its drop up the spine to the pin, each times the width of its metal, in
    volt um. Each tail draws `unit_current` where it drops into its row's line; along a row the
    current of the tails beyond each stretch flows through it, and up the spine the current of
    the rows below each stretch."""
    rows = sorted(line.rows, key=lambda item: item[0].cy)
    if not rows:
        raise LayoutError(f"{line.net} has no line in any row")
    joins = [rect.cy for rect, _ in rows] + [line.spine.y1]
    terms = []
    for index, (rect, xs) in enumerate(rows):
        along = 0.0
        for side in ([x for x in xs if x < line.spine.cx],
                     [x for x in xs if x >= line.spine.cx]):
            side = sorted(side, key=lambda x: abs(x - line.spine.cx))
            drop, previous = 0.0, line.spine.cx
            for count, x in enumerate(side):
                drop += sheet[LINE_LAYER] * abs(x - previous) * (len(side) - count) * unit_current
                previous = x
            along = max(along, drop)
        up = 0.0
        for above in range(index, len(rows)):
            below = sum(len(xs_) for _, xs_ in rows[:above + 1])
            up += sheet[SPINE_LAYER] * (joins[above + 1] - joins[above]) * below * unit_current
        terms.append((rect, along, up))
    return terms


def drops(lines, unit_current, sheet):
    """Each line's drop in volts from its farthest tail to the top of its spine, each tail
    drawing `unit_current`."""
    return {net: max(along / rect.height + up / line.spine.width
                     for rect, along, up in drop_terms(line, unit_current, sheet))
            for net, line in lines.items()}


def sized_widths(line, unit_current, sheet, least, grid):
    """The widths of a line and its spine that hold its drop within the limit: the line's holds
    the drop along each row to LINE_SHARE of it, and the spine's the rest, each at least its
    least width in `least` and on twice the grid."""
    terms = drop_terms(line, unit_current, sheet)
    step = 2 * grid
    line_width = max(least[0], max(along for _, along, _ in terms) / (LINE_SHARE * DROP_LIMIT))
    line_width = round(math.ceil(line_width / step - 1e-6) * step, 6)
    spine_width = max([least[1]] + [up / (DROP_LIMIT - along / line_width)
                                    for _, along, up in terms])
    return line_width, round(math.ceil(spine_width / step - 1e-6) * step, 6)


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
    """The places of the fingers on each common-source line, on VTAIL and on VSS, read back
    from the GDS: for CS0 to CS5 and VSS the fingers whose drain or source lies on the net and
    whose gate is VTAIL, and for VTAIL the fingers whose gate is VTAIL."""
    l2n, circuit, _, layout = extract(path, cell, rules)
    if circuit is None:
        raise LayoutError(f"{path} holds no cell {cell}")
    nets = {}
    for name in PORTS:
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
    each with all its fingers, or VTAIL or VSS does not reach every finger."""
    def count(spots, box):
        return sum(1 for x, y in spots if box.x0 <= x < box.x1 and box.y0 <= y < box.y1)

    for name in PORTS:
        if name not in found:
            raise LayoutError(f"no fingers read on {name}")
    for name in ("VTAIL", "VSS"):
        if len(found[name]) != len(placements) * fingers:
            raise LayoutError(f"{name} reaches {len(found[name])} fingers, not "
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
