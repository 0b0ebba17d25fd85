"""The unit-cell array: units in mirrored row pairs about shared output channels, common
centroid by cell, with dummy strips at its edges."""
import math
from dataclasses import dataclass, field

import klayout.db as kdb

from .primitives import LayoutError, Rect, cut_array, cut_rules, via_stack

# one output line, the grounded shield and the other output line across each channel, each
# output line this far from every other conductor along the channel
CHANNEL_CLEARANCE = 1.0
LINE_WIDTH = 0.3
SHIELD_WIDTH = 0.6
# The two outputs of a channel run on metals two levels apart, so that each strap crosses the
# other output's line with a level between them and beside the other output's strap on
# another level. The outputs swap levels from one channel to the next, so that both see the
# same wiring.
LEVELS = ("met2", "met4")


@dataclass
class Placement:
    """Where one unit stands: its row and column, its cell, and its transformation."""
    row: int
    column: int
    cell: int
    trans: object
    outline: "Rect"


@dataclass
class Channel:
    """The lines of one output channel, each a rectangle, the units' drops into it, and each
    output's metal."""
    lines: dict
    shield: Rect
    tap: Rect
    drops: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)


@dataclass
class Grid:
    """The drawn array of units: placements, channels and the figures of its output wiring."""
    placements: list
    channels: list
    pitch: float
    row_pitch: float
    rows: int
    columns: int
    rails: list
    extent: Rect


def common_centroid(counts, rows, columns):
    """The cell of every place of a rows by columns grid, so that each cell's places share the
    grid's centre: cells of even count take places in pairs mirrored through the centre, and
    the odd units of two odd cells take a mirrored pair on the middle column between them. The
    largest cell takes every place left over."""
    if any(int(count) != count or count < 1 for count in counts):
        raise LayoutError(f"unit counts must be positive integers, not {list(counts)}")
    if sum(counts) != rows * columns:
        raise LayoutError(f"{sum(counts)} units do not fill {rows} rows of {columns}")
    if rows % 2:
        raise LayoutError(f"the rows come in mirrored pairs, so {rows} rows will not do")
    largest = max(range(len(counts)), key=lambda index: (counts[index], -index))
    odd = [index for index, count in enumerate(counts) if count % 2 and index != largest]
    if len(odd) % 2 or (odd and columns % 2 == 0):
        raise LayoutError(f"cells of {', '.join(str(counts[i]) for i in odd)} units cannot "
                          f"share the centre of {rows} rows of {columns}")

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    middle = columns // 2
    free = {(row, column) for row in range(rows) for column in range(columns)}
    grid = {}

    def take(place, cell):
        free.discard(place)
        grid[place] = cell

    # the odd units of two odd cells stand on the middle column, mirrored, nearest the centre
    for first, second in zip(odd[::2], odd[1::2]):
        row = min((r for r in range(rows // 2) if (r, middle) in free),
                  key=lambda r: abs(r - (rows - 1) / 2))
        take((rows - 1 - row, middle), first)
        take((row, middle), second)

    # the pairs of the smaller cells, spread round the centre in turn
    order = sorted(free, key=lambda p: (math.atan2(p[0] - (rows - 1) / 2,
                                                   p[1] - (columns - 1) / 2), p))
    pairs = []
    for place in order:
        if place in free and mirror(place) in free and place < mirror(place):
            pairs.append(place)
    small = [index for index in range(len(counts)) if index != largest]
    wanted = {index: counts[index] // 2 for index in small}
    step = max(1, len(pairs) // max(1, sum(wanted.values())))
    chosen = pairs[::step] + [p for p in pairs if p not in pairs[::step]]
    turn = 0
    while any(wanted.values()):
        index = small[turn % len(small)]
        turn += 1
        if not wanted[index]:
            continue
        place = next(p for p in chosen if p in free and mirror(p) in free)
        take(place, index)
        take(mirror(place), index)
        wanted[index] -= 1
    for place in list(free):
        take(place, largest)
    return grid


def centroid_offsets(placements, centre):
    """Each cell's centroid less the centre, in um, from the units' outlines."""
    if not placements:
        raise LayoutError("no units to take centroids of")
    sums = {}
    for placement in placements:
        box = placement.outline
        if not all(isinstance(v, (int, float)) and math.isfinite(v)
                   for v in (box.x0, box.y0, box.x1, box.y1)):
            raise LayoutError(f"the unit at row {placement.row}, column {placement.column} has "
                              f"no finite outline")
        total = sums.setdefault(placement.cell, [0.0, 0.0, 0])
        total[0] += box.cx
        total[1] += box.cy
        total[2] += 1
    return {cell: (x / n - centre[0], y / n - centre[1]) for cell, (x, y, n) in sums.items()}


def check_centroids(placements, centre, pitch, row_pitch):
    """The centroid offsets, refused when any cell's lies more than half a unit pitch from the
    centre along the channel, or half a row pitch across it."""
    offsets = centroid_offsets(placements, centre)
    for cell, (dx, dy) in sorted(offsets.items()):
        if not abs(dx) <= pitch / 2 + 1e-9 or not abs(dy) <= row_pitch / 2 + 1e-9:
            raise LayoutError(f"cell {cell}'s centroid lies ({dx:.3f}, {dy:.3f}) um from the "
                              f"array's centre, more than half a pitch of {pitch:g} by "
                              f"{row_pitch:g} um")
    return offsets


def unit_cell_array(d, unit, edge, edge_outline, end, grid, rows, columns):
    """Place the units of `grid` (place to cell) in `rows` rows of `columns`: row pairs mirrored
    about an output channel, back to back on their shared rails, with a dummy column at each
    side and a dummy row beyond the outermost rails. Draw each channel's output lines and each
    unit's two drops into it; the caller draws the grounded shield over a contacted tap strip in
    the rectangle that the channel keeps for it. Returns the grid's geometry."""
    rule = d.rule
    pitch, height, rail = unit.pitch, unit.outline.y1, unit.rail.y1
    channel = 4 * CHANNEL_CLEARANCE + 2 * LINE_WIDTH + SHIELD_WIDTH
    pair_pitch = d.snap(2 * height + channel - rail)
    cells = {}
    for part in (unit.drawing, edge, end):
        cells[part.cell.name] = d.layout.create_cell(part.cell.name)
        cells[part.cell.name].copy_tree(part.cell)

    def transform(row, x):
        base = (row // 2) * pair_pitch
        if row % 2 == 0:
            return kdb.DTrans(0, False, x, base)
        return kdb.DTrans(0, True, x, base + 2 * height + channel)

    def moved(rect, trans):
        box = trans * kdb.DBox(rect.x0, rect.y0, rect.x1, rect.y1)
        return Rect(round(box.left, 6), round(box.bottom, 6), round(box.right, 6),
                    round(box.top, 6))

    def place(name, trans):
        d.cell.insert(kdb.DCellInstArray(cells[name].cell_index(), trans))

    # units, with a dummy column at each side of each row
    placements = []
    for row in range(rows):
        for column in range(columns):
            trans = transform(row, column * pitch)
            place(unit.drawing.cell.name, trans)
            placements.append(Placement(row, column, grid[(row, column)], trans,
                                        moved(unit.outline, trans)))
        left = transform(row, 0)
        place(edge.cell.name, left)
        # the right column is the left one turned over about the array's middle
        right = kdb.DTrans(kdb.DTrans.M90) * left
        right = kdb.DTrans(columns * pitch, 0) * right
        place(edge.cell.name, right)

    # dummy rows beyond the outermost rails, mirrored from the rows beside them
    top = (rows // 2 - 1) * pair_pitch + 2 * height + channel
    for column in range(columns):
        place(end.cell.name, kdb.DTrans(0, True, column * pitch, rail))
        place(end.cell.name, kdb.DTrans(0, False, column * pitch, top - rail))

    # rails: each outermost one and each shared pair
    rails = [Rect(0, 0, columns * pitch, rail)]
    for pair in range(1, rows // 2):
        y = pair * pair_pitch
        rails.append(Rect(0, y, columns * pitch, y + rail))
    rails.append(Rect(0, top - rail, columns * pitch, top))

    # channels, each output's drop on the metal of its line
    outputs = {"OUTP": unit.pins["OUTP"], "OUTN": unit.pins["OUTN"]}
    channels = []
    for pair in range(rows // 2):
        below = pair * pair_pitch + height
        y_p = below + CHANNEL_CLEARANCE + LINE_WIDTH / 2
        y_s = below + 2 * CHANNEL_CLEARANCE + LINE_WIDTH + SHIELD_WIDTH / 2
        y_n = below + 3 * CHANNEL_CLEARANCE + LINE_WIDTH + SHIELD_WIDTH + LINE_WIDTH / 2
        heights = {"OUTP": y_p, "OUTN": y_n}
        first, second = LEVELS if pair % 2 == 0 else LEVELS[::-1]
        layers = {"OUTP": first, "OUTN": second}
        drops = {"OUTP": [], "OUTN": []}
        reach = {"OUTP": [], "OUTN": []}
        for placement in placements:
            if placement.row // 2 != pair:
                continue
            for net, pin in outputs.items():
                spot = moved(pin, placement.trans)
                x, y = spot.cx, spot.cy
                line, layer = heights[net], layers[net]
                # the pads reach into the unit, away from the other output's line
                stack(d, x, y, "met1", layer, -1 if line > y else 1)
                half = rule(f"{layer}_width") / 2
                drop = Rect(x - half, min(y, line), x + half, max(y, line))
                d.box(layer, drop)
                drops[net].append(drop)
                reach[net].append(x)
        lines = {}
        for net, y in heights.items():
            x0 = min(reach[net]) - LINE_WIDTH / 2
            x1 = max(reach[net]) + LINE_WIDTH / 2
            lines[net] = Rect(x0, y - LINE_WIDTH / 2, x1, y + LINE_WIDTH / 2)
            d.box(layers[net], lines[net])
        shield = Rect(0, y_s - SHIELD_WIDTH / 2, columns * pitch, y_s + SHIELD_WIDTH / 2)
        channels.append(Channel(lines, shield, shield, drops, layers))

    reach = end.cell.dbbox().top
    extent = Rect(-edge_outline.width, -reach, columns * pitch + edge_outline.width, top + reach)
    return Grid(placements, channels, pitch, pair_pitch / 2, rows, columns, rails, extent)


def stack(d, x, y, bottom, top, toward=0):
    """A via stack from `bottom` up to `top` at (x, y) whose pads between its ends meet the
    kit's least area, each stretched from its cuts upward when `toward` is positive, downward
    when it is negative, and along x when it is zero."""
    conductors = via_stack(d, x, y, bottom, top)
    for level, pad in conductors.items():
        if level in (bottom, top) or f"{level}_area" not in d.rules.RULES:
            continue
        area = d.rule(f"{level}_area")
        if toward:
            length = d.snap(area / pad.width + d.rules.GRID)
            if pad.height < length:
                pad = (Rect(pad.x0, pad.y0, pad.x1, pad.y0 + length) if toward > 0
                       else Rect(pad.x0, pad.y1 - length, pad.x1, pad.y1))
        else:
            half = d.snap(area / pad.height / 2 + d.rules.GRID)
            if pad.width < 2 * half:
                pad = Rect(x - half, pad.y0, x + half, pad.y1)
        d.box(level, pad)
        conductors[level] = pad
    return conductors


def tap_strip(d, rect):
    """A contacted substrate-tap strip up to first metal."""
    for layer in ("tap", "li", "met1"):
        d.box(layer, rect)
    margin = max(cut_rules(d, "contact")[1], cut_rules(d, "mcon")[1]) / 2 + 0.01
    cut_array(d, "contact", rect, *cut_rules(d, "contact"), margin,
              d.rule("tap_contact_enclosure_end"))
    cut_array(d, "mcon", rect, *cut_rules(d, "mcon"), margin, d.rule("met1_mcon_enclosure_end"))
    d.box(d.rules.TAP_IMPLANT, rect.grown(0, d.rule("implant_diff_enclosure")))
