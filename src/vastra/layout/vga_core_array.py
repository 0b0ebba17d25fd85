"""Layout of the fine stage's core block: the pairs, cascodes and compensation devices of the six
cells as finger rows about one output channel, inside one substrate ring."""
import math
from dataclasses import dataclass

import klayout.db as kdb

from . import vga_unit
from ..params import cell_counts
from .primitives import Drawing, LayoutError, Rect, cut_array, guard_ring
from .vga_unit import Layers, merged, strip

PORTS = ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "VCAS", "GLOAD1", "GDUMP1", "GLOAD2",
         "GDUMP2", "GLOAD3", "GDUMP3", "GLOAD4", "GDUMP4", "GLOAD5", "GDUMP5", "CS0", "CS1",
         "CS2", "CS3", "CS4", "CS5"]
OUTPUTS = ("OUTP", "OUTN")
CELLS = 6
# the kits that draw the block; its rows stand on sky130A's local interconnect
KITS = ("sky130A",)

# each output line keeps this far from every other conductor along the channel (design review,
# finding W1)
CLEARANCE = 1.0
LINE_WIDTH = 0.4
# drain and source contacts of the load cascodes, each kept at its own end of the finger, so that
# no drain metal runs beside source metal
DRAIN_CONTACTS = 1
SOURCE_CONTACTS = 2
# the compensation devices' columns are contacted at the end away from the line
COMPENSATION_CONTACTS = 1
# A break between two unit groups that holds both groups' load-gate lines, which the groups
# beside the row's middle share: the two lines' pads and the two compensation groups that
# reach into it.
SHARED_BREAK = 0.8
SHARED_SEPARATION = 0.54
# third-metal gate lines along the block, over the dump row and below it
TRACK_WIDTH = 0.33
TRACK_PITCH = 0.63
# second-metal tracks below the pairs: the input and the common-source lines
LOW_TRACK_WIDTH = 0.28
LOW_TRACK_PITCH = 0.48
# fourth-metal columns at the block's sides that join the two halves of each port's line
COLUMN_WIDTH = 0.33
COLUMN_PITCH = 0.63
SIDE_GAP = 0.8
RING_WIDTH = 0.6
RING_CLEARANCE = 0.6
TAP_HEIGHT = 0.48
# the second-metal lines from the gate bars down to their tracks
STUB_WIDTH = 0.14
SLACK = 0.01


# the conductors from local interconnect to fourth metal, the cut above each, and the direction
# in which each runs in the block unless a caller says otherwise
LEVELS = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
DIRECTIONS = {"li": "y", "met1": "x", "met2": "y", "met3": "x", "met4": "y"}


class CoreError(LayoutError):
    """A placement or a check of the core block that fails."""


@dataclass
class Figures:
    """The drawn output wiring of one side, which sizing's allowance takes."""
    line: Rect
    straps: list
    heads: list
    gate_poly: list


@dataclass
class Core:
    """The drawn block, its rows and the figures of its output wiring."""
    drawing: Drawing
    outline: Rect
    channel: float
    lines: dict
    figures: dict
    rows: dict
    pair_fingers: dict
    centre: float
    pitch: float
    groups: list
    counts: list


def missing_sizes(params):
    _, missing = cell_counts(params, CELLS)
    return missing + [f"{group}_{size}" for group in ("pair", "cascode", "compensation")
                      for size in ("w", "l", "nf") if f"{group}_{size}" not in params]


@dataclass
class Group:
    """Two units that share their output drain, or one unit alone, drawn as one column of the
    pair, dump and load rows: the units' own sources on the outer columns, and the output
    drain, the supply and the common source on the inner one. A single unit's inner column
    stands on the side named by `inner`; `flipped` turns the single's pair finger round, so that
    the pair row ends on its source."""
    cells: tuple
    inner: str = "middle"
    flipped: bool = False
    side: int = 1
    x0: float = 0.0


def unit_groups(counts):
    """The unit groups along the rows, left to right. Each cell's units stand mirrored about
    the rows' middle, in groups of two where they can: the smaller cells outermost, the largest
    next to the middle, and one unit of each cell of odd count on either side of the middle.
    Every group shares its output drain, and the rows end on a unit's own source."""
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 2:
        raise CoreError(f"more than two cells of odd count cannot share the rows' middle: "
                        f"{list(counts)}")
    largest = max(range(len(counts)), key=lambda index: (counts[index], -index))
    outer = sorted((index for index in range(len(counts)) if index != largest),
                   key=lambda index: (counts[index], index))
    half = []
    for cell in outer + [largest]:
        units = counts[cell] // 2
        half += [(cell, cell)] * (units // 2) + [(cell,)] * (units % 2)
    left = [Group(cells, "right") if len(cells) == 1 else Group(cells) for cells in half]
    middle = [Group((cell,), "right") for cell in odd]
    right = [Group(group.cells, "left" if len(group.cells) == 1 else "middle", side=-1)
             for group in reversed(left)]
    groups = left + middle + right
    if len(groups[0].cells) == 1:
        groups[0].flipped = True
    if len(groups[-1].cells) == 1:
        groups[-1].flipped = True
    return groups


def gate_nets(cell):
    """The load and dump gate lines of a cell: VCAS and VSS for the cell that is never dumped."""
    if cell == 0:
        return "VCAS", "VSS"
    return f"GLOAD{cell}", f"GDUMP{cell}"


def enclosure(d, level, cut):
    """A conductor's least enclosure of a cut, and its enclosure at the two ends along its
    run."""
    least = d.rule(f"{level}_{cut}_enclosure")
    name = f"{level}_{cut}_enclosure_end"
    return least, d.rule(name) if name in d.rules.RULES else least


def up_to_grid(d, value):
    grid = d.rules.GRID
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def via_pads(d, x, y, bottom, top, **directions):
    """Cuts from `bottom` up to `top` centred on (x, y), and a pad on every conductor between,
    each with its end enclosure along the direction in which it runs (DIRECTIONS, or a keyword
    per conductor) and stretched that way to the conductor's least area. Returns the pads."""
    x, y = d.snap(x), d.snap(y)
    levels = LEVELS[LEVELS.index(bottom):LEVELS.index(top) + 1]
    if len(levels) < 2:
        raise CoreError(f"no cuts from {bottom} to {top}")
    for level in levels[:-1]:
        half = d.rule(f"{CUT_ABOVE[level]}_size") / 2
        d.box(CUT_ABOVE[level], Rect(x - half, y - half, x + half, y + half))
    pads = {}
    for index, level in enumerate(levels):
        cuts = ([CUT_ABOVE[levels[index - 1]]] if index else []) + (
            [CUT_ABOVE[level]] if index < len(levels) - 1 else [])
        across = along = 0.0
        for cut in cuts:
            least, end = enclosure(d, level, cut)
            half = d.rule(f"{cut}_size") / 2
            across, along = max(across, half + least), max(along, half + end)
        area = f"{level}_area"
        if area in d.rules.RULES:
            along = max(along, d.rule(area) / (4 * across) + d.rules.GRID)
        along, across = up_to_grid(d, along), up_to_grid(d, across)
        if directions.get(level, DIRECTIONS[level]) == "x":
            pad = Rect(x - along, y - across, x + along, y + across)
        else:
            pad = Rect(x - across, y - along, x + across, y + along)
        d.box(level, pad)
        pads[level] = pad
    return pads


def finger(params, group):
    fingers = int(params[f"{group}_nf"])
    if fingers != 1:
        raise CoreError(f"the core block draws one {group} finger a unit, not {fingers}")
    return params[f"{group}_w"], params[f"{group}_l"]


# one side of the channel

@dataclass
class Unit:
    """One unit's place in the rows: its group, its cell, its gate and its source column in the
    cascode rows, and its drain column in the pair row."""
    name: str
    group: int
    cell: int
    gate: float
    source: float
    pair_drain: float


class Side:
    """The rows of one output side, drawn below its line: the common-source and input tracks,
    the pairs, the gate lines over the dump row and below it, the dump and load cascodes, the
    compensation devices and the line. Coordinates are the side's own, with the dump row's
    diffusion from y = 0."""

    def __init__(self, rules, params, counts):
        self.d = Drawing(rules, "vga_core_side")
        self.layers = Layers(self.d)
        self.rule = self.d.rule
        self.counts = counts
        self.pair = finger(params, "pair")
        self.cascode = finger(params, "cascode")
        self.compensation = finger(params, "compensation")
        if abs(self.pair[1] - self.cascode[1]) > 1e-9 or abs(
                self.compensation[1] - self.cascode[1]) > 1e-9:
            raise CoreError("a unit's pair, cascodes and compensation devices stand on one "
                            "column pitch, so their lengths must be equal")
        if abs(self.pair[0] - self.cascode[0]) > 1e-9:
            raise CoreError("a unit's pair and cascodes share their source columns, so their "
                            "widths must be equal")
        for name, (width, length) in (("pair", self.pair), ("cascode", self.cascode),
                                      ("compensation", self.compensation)):
            for value in (width, length):
                if abs(self.d.snap(value) - value) > 1e-9:
                    raise CoreError(f"{name} size {value:g} um is off the kit's grid")
        layers = self.layers
        # a strip's first column stands this far inside its diffusion
        self.inset = layers.end - self.rule("contact_gate_space") - layers.contact / 2
        self.pitch = self.cascode[1] + layers.column
        self.groups = unit_groups(counts)
        self.npc = []
        self.drawn = {}

    def box(self, layer, x0, y0, x1, y1):
        self.d.box(layer, Rect(self.d.snap(x0), self.d.snap(y0), self.d.snap(x1),
                               self.d.snap(y1)))

    def contact(self, x, y, across=True):
        """A poly contact centred on (x, y) with its poly pad and local interconnect pad, each
        with the longer enclosure along x when `across`, else along y. Returns the poly pad."""
        rule, half = self.rule, self.layers.contact / 2
        self.box("contact", x - half, y - half, x + half, y + half)
        short, long = rule("poly_contact_enclosure"), rule("poly_contact_enclosure_end")
        grow = (long, short) if across else (short, long)
        pad = Rect(x - half - grow[0], y - half - grow[1], x + half + grow[0], y + half + grow[1])
        self.box("poly", pad.x0, pad.y0, pad.x1, pad.y1)
        end = self.layers.li_end
        if across:
            self.box("li", x - half - end, y - half, x + half + end, y + half)
        else:
            self.box("li", x - half, y - half - end, x + half, y + half + end)
        self.npc.append(Rect(x - half, y - half, x + half, y + half))
        return pad

    def mcon(self, x, y):
        half = self.rule("mcon_size") / 2
        self.box("mcon", x - half, y - half, x + half, y + half)

    # placement

    def columns_of(self, group, pair=False):
        """The column kinds of a group from left to right: 'source' for a unit's own column and
        'inner' for the shared one; the pair row's single turned round when it is flipped."""
        if len(group.cells) == 2:
            return ["source", "inner", "source"]
        kinds = ["source", "inner"] if group.inner == "right" else ["inner", "source"]
        return kinds[::-1] if pair and group.flipped else kinds

    def width(self, group):
        fingers = len(group.cells)
        return 2 * self.layers.end + fingers * self.cascode[1] + (fingers - 1) * self.layers.column

    def place(self):
        """The groups' left edges: a diffusion break between neighbours, wider where it holds
        both groups' load-gate lines, as beside the rows' middle, or where two gate lines would
        stand too close, and every break mirrored about the middle so that each cell's pairs
        are."""
        rule = self.rule
        groups = self.groups
        breaks = [SHARED_BREAK if left.side > 0 and right.side < 0 else rule("diff_space")
                  for left, right in zip(groups, groups[1:])]
        space = rule("via2_size") + 2 * rule("met2_via2_enclosure") + rule("met2_space")
        for _ in range(len(groups)):
            count = len(breaks)
            breaks = [max(found, breaks[count - 1 - index]) for index, found in enumerate(breaks)]
            self.position(breaks)
            stubs = self.stubs()
            widened = False
            for index in range(len(groups) - 1):
                here, there = stubs[index], stubs[index + 1]
                xs = sorted([here["gload"], here["gdump"], there["gload"], there["gdump"]])
                short = max((space - (b - a) for a, b in zip(xs, xs[1:])), default=0)
                if short > 1e-9:
                    breaks[index] = up_to_grid(self.d, breaks[index] + short)
                    widened = True
            if not widened:
                return
        raise CoreError("the gate lines find no room between the unit groups")

    def position(self, breaks):
        x = 0.0
        for index, group in enumerate(self.groups):
            group.x0 = x
            x += self.width(group) + (breaks[index] if index < len(breaks) else 0)
        # the dummies at the ends widen the first and last groups outward
        reach = self.pitch
        shift = self.d.snap(-(x + 2 * reach) / 2 + reach)
        for group in self.groups:
            group.x0 = self.d.snap(group.x0 + shift)

    def column_x(self, group, index):
        return self.d.snap(group.x0 + self.inset + index * self.pitch)

    def inner_x(self, group):
        kinds = self.columns_of(group)
        return self.column_x(group, kinds.index("inner"))

    def stubs(self):
        """Each group's load-gate and dump-gate lines: the load gate's in the break on the
        group's side, where it also rises to the group's compensation devices clear of the
        drain straps, and the dump gate's over the group's gate on the other side. Two groups
        that share a break keep their load-gate lines SHARED_SEPARATION apart."""
        rule = self.rule
        keep = (rule("via1_size") / 2 + rule("met1_via1_enclosure") + rule("met1_space")
                + rule("met1_width") / 2)
        groups = self.groups
        found = []
        for index, group in enumerate(groups):
            inner = self.inner_x(group)
            right = group.x0 + self.width(group)
            if group.side > 0:
                neighbour = groups[index + 1] if index + 1 < len(groups) else None
                far = neighbour.x0 if neighbour else right + 2 * self.pitch
                centre = (right + far) / 2
                if neighbour is not None and neighbour.side < 0:
                    centre -= SHARED_SEPARATION / 2
                stub = max(centre, inner + keep)
            else:
                neighbour = groups[index - 1] if index else None
                far = neighbour.x0 + self.width(neighbour) if neighbour else (
                    group.x0 - 2 * self.pitch)
                centre = (group.x0 + far) / 2
                stub = min(centre, inner - keep)
                if neighbour is not None and neighbour.side > 0:
                    stub = max(stub, found[-1]["gload"] + SHARED_SEPARATION)
                    if stub > inner - keep + 1e-9:
                        raise CoreError("the middle break is too narrow for both groups' "
                                        "load-gate lines")
            found.append({"gload": self.d.snap(stub),
                          "gdump": self.d.snap(inner - group.side * self.pitch / 2)})
        return found

    def units(self):
        found = []
        for index, group in enumerate(self.groups):
            kinds = self.columns_of(group)
            pair = self.columns_of(group, pair=True)
            sources = [i for i, kind in enumerate(kinds) if kind == "source"]
            for position, cell in enumerate(group.cells):
                column = sources[position]
                gate = self.d.snap(self.column_x(group, column)
                                   + (self.pitch / 2 if column == 0 else -self.pitch / 2))
                drain = pair.index("source") if len(group.cells) == 1 else column
                found.append(Unit(f"{index}_{position}", index, cell, gate,
                                  self.column_x(group, column), self.column_x(group, drain)))
        return found

    # drawing

    def draw(self):
        self.place()
        self.unit_list = self.units()
        self.stub_x = self.stubs()
        self.cascode_rows()
        self.gate_bars()
        self.compensation_row()
        self.lower_rows()
        self.gate_lines()
        self.implants()
        self.edges()
        rule = self.rule
        for cover in merged([r.grown(rule("npc_poly_contact_enclosure")) for r in self.npc],
                            rule("npc_space")):
            self.box("npc", cover.x0, cover.y0, cover.x1, cover.y1)
        return self

    def owners(self, group, index):
        """The units of a group whose own columns are the group's columns, by column."""
        units = [unit for unit in self.unit_list if unit.group == index]
        kinds = self.columns_of(group)
        found, position = {}, 0
        for column, kind in enumerate(kinds):
            if kind == "source":
                found[column] = units[position]
                position += 1
        return units, found

    def row_strip(self, index, group, y0, width, inner_net, gate_net, contacts=None,
                  pair=False):
        """One group's strip of a row, with a dummy gate and column beyond it where the group
        ends the row, tied to the column beside them."""
        units, owners = self.owners(group, index)
        kinds = self.columns_of(group, pair)
        nets = []
        for column, kind in enumerate(kinds):
            if kind == "inner":
                nets.append(inner_net(group))
            elif pair and len(units) == 1:
                nets.append(f"DP{units[0].name}")
            else:
                nets.append(f"DP{owners[column].name}")
        gates = [gate_net(unit.cell) for unit in units]
        ends = list(kinds)
        x0 = group.x0
        if index == 0:
            nets.insert(0, nets[0])
            gates.insert(0, nets[0])
            ends.insert(0, "dummy")
            x0 -= self.pitch
        if index == len(self.groups) - 1:
            nets.append(nets[-1])
            gates.append(nets[-1])
            ends.append("dummy")
        found = {}
        if contacts:
            found = {column: contacts[kind] for column, kind in enumerate(ends)}
        return strip(self.layers, width, [self.cascode[1]] * len(gates), nets, gates,
                     self.d.snap(x0), y0, contacts=found)

    def cascode_rows(self):
        d, rule, layers = self.d, self.rule, self.layers
        width = self.cascode[0]
        contact = layers.contact
        # between the rows: the dump gates' bar, then the load gates' bar
        dump_bar = d.snap(width + rule("poly_contact_diff_space") + contact / 2)
        bar_half = contact / 2 + rule("poly_contact_enclosure")
        half_pad = rule("via1_size") / 2 + rule("met1_via1_enclosure")
        load_bar = d.snap(dump_bar + max(2 * bar_half + rule("poly_space"),
                                         2 * half_pad + rule("met1_space")))
        load_y = d.snap(load_bar + contact / 2 + rule("poly_contact_diff_space"))
        self.levels = {"dump_bar": dump_bar, "load_bar": load_bar, "load": load_y,
                       "bar_half": bar_half, "half_pad": half_pad}
        dump, load = [], []
        for index, group in enumerate(self.groups):
            dump.append(self.row_strip(index, group, 0.0, width, lambda g: "VDD",
                                       lambda cell: gate_nets(cell)[1]))
            load.append(self.row_strip(
                index, group, load_y, width, lambda g: "OUTN", lambda cell: gate_nets(cell)[0],
                {"inner": ("top", DRAIN_CONTACTS), "source": ("bottom", SOURCE_CONTACTS),
                 "dummy": ("bottom", SOURCE_CONTACTS)}))
        self.drawn["dump"], self.drawn["load"] = dump, load
        self.levels["load_top"] = load_y + width

    def gate_bars(self):
        """Each group's dump and load gates joined in a bar contacted under the group's inner
        column, with first metal to the group's lines; the units' sources joined from the dump
        row up to the load row; the end dummies tied to their sources."""
        d, rule, layers = self.d, self.rule, self.layers
        contact = layers.contact
        bar_half = self.levels["bar_half"]
        half_pad = self.levels["half_pad"]
        mcon_end = rule("mcon_size") / 2 + rule("met1_mcon_enclosure_end")
        via_end = rule("via1_size") / 2 + rule("met1_via1_enclosure_end")
        last = len(self.groups) - 1
        for index, group in enumerate(self.groups):
            dump, load = self.drawn["dump"][index], self.drawn["load"][index]
            real = [i for i, net in enumerate(dump.nets) if not net.startswith("DP")]
            x = self.inner_x(group)
            stubs = self.stub_x[index]
            for y, row, stub, level in ((self.levels["dump_bar"], dump, stubs["gdump"], "dump"),
                                        (self.levels["load_bar"], load, stubs["gload"], "load")):
                gates = [row.gates[i] for i in real]
                self.box("poly", min(gates[0].x0, x - contact / 2 - layers.li_end),
                         y - bar_half, max(gates[-1].x1, x + contact / 2 + layers.li_end),
                         y + bar_half)
                for gate in gates:
                    if level == "dump":
                        self.box("poly", gate.x0, gate.y1 - SLACK, gate.x1, y)
                    else:
                        self.box("poly", gate.x0, y, gate.x1, gate.y0 + SLACK)
                self.contact(x, y)
                self.mcon(x, y)
                self.box("met1", min(x - mcon_end, stub - via_end), y - half_pad,
                         max(x + mcon_end, stub + via_end), y + half_pad)
                via_pads(d, stub, y, "met1", "met2")

            # sources and the dummies' columns rise on local interconnect between the rows
            for column, (net, lower) in enumerate(dump.columns):
                if net.startswith("DP"):
                    upper = load.columns[column][1]
                    self.box("li", lower.x0, lower.y1 - SLACK, lower.x1, upper.y0 + SLACK)

            # the end dummies: one poly line through both rows, tied to the source beside it
            ends = []
            if index == 0:
                ends.append((0, 0, 1))
            if index == last:
                ends.append((len(dump.gates) - 1, len(dump.columns) - 1,
                             len(dump.columns) - 2))
            for gate_index, far, near in ends:
                gate = dump.gates[gate_index]
                self.box("poly", gate.x0, gate.y1 - SLACK, gate.x1,
                         load.gates[gate_index].y0 + SLACK)
                y = (self.levels["dump_bar"] + self.levels["load_bar"]) / 2
                self.contact(gate.cx, y, across=False)
                left, right = sorted((dump.columns[far][1], dump.columns[near][1]),
                                     key=lambda rect: rect.x0)
                tall = contact / 2 + layers.li_end
                self.box("li", left.x0, y - tall, right.x1, y + tall)

    def compensation_row(self):
        d, rule, layers = self.d, self.rule, self.layers
        contact = layers.contact
        width, length = self.compensation
        over = layers.li_end - rule("diff_contact_enclosure_end")
        overhang = rule("poly_past_diff")
        li = rule("li_width")
        load_top = self.levels["load_top"]
        # the row's bar of local interconnect keeps its spacing to the drains' tops, and its
        # gates theirs to the load gates' ends
        bottom = d.snap(max(load_top + over + rule("li_space") + li + over,
                            load_top + 2 * overhang + rule("poly_space")))
        # the load-gate lines' pads of local interconnect stand upright, so they stay below the
        # columns of the compensation devices above them
        link = d.snap(bottom - rule("li_area") / (2 * rule("mcon_size")) - d.rules.GRID)
        self.levels["compensation"], self.levels["link"] = bottom, link
        strips = []
        for index, group in enumerate(self.groups):
            x = self.inner_x(group)
            cell = group.cells[0]
            gload = gate_nets(cell)[0]
            slots = [x] if len(group.cells) == 1 else sorted((x, x + group.side * self.pitch))
            gates = ["OUTN"] * len(slots)
            nets = [gload] * (len(slots) + 1)
            ends = dict.fromkeys(range(len(nets)), ("bottom", COMPENSATION_CONTACTS))
            first = slots[0] - self.pitch / 2
            found = strip(layers, width, [length] * len(slots), nets, gates,
                          d.snap(first - self.inset), bottom, contacts=ends)
            strips.append(found)

            # the group's columns joined below the diffusion, out to its load-gate line
            stub = self.stub_x[index]["gload"]
            left = min(local.x0 for _, local in found.columns)
            right = max(local.x1 for _, local in found.columns)
            self.box("li", min(left, stub - contact / 2), bottom - over - li,
                     max(right, stub + contact / 2), bottom)
            via_pads(d, stub, link, "li", "met2", met1="y")
        self.drawn["compensation"] = strips

        # the line, clear of every column by the clearance, and the gates' heads under it
        real = [(found, [i for i, net in enumerate(found.nets) if net == "OUTN"])
                for found in strips]
        top = max(local.y1 for found in strips for _, local in found.columns)
        line_bottom = d.snap(top + CLEARANCE)
        head_y = d.snap(line_bottom + rule("met1_mcon_enclosure") + rule("mcon_size") / 2)
        bar_half = self.levels["bar_half"]
        contacts, heads, gate_poly = [], [], []
        for found, indices in real:
            for start in range(0, len(indices), 2):
                pair = [found.gates[i] for i in indices[start:start + 2]]
                if len(pair) == 2:
                    head = Rect(pair[0].x0, head_y - bar_half, pair[1].x1, head_y + bar_half)
                    self.box("poly", head.x0, head.y0, head.x1, head.y1)
                    x = d.snap((pair[0].cx + pair[1].cx) / 2)
                    self.contact(x, head_y)
                else:
                    x = pair[0].cx
                    head = self.contact(x, head_y, across=False)
                self.mcon(x, head_y)
                contacts.append(x)
                heads.append(head)
                for gate in pair:
                    self.box("poly", gate.x0, gate.y1 - SLACK, gate.x1, head.y0 + SLACK)
                    gate_poly.append(Rect(gate.x0, gate.y1, gate.x1, head.y0))

        # drain straps from each output drain's top contact to the line
        mcon_half = rule("mcon_size") / 2
        straps = []
        y = d.snap(load_top - rule("diff_contact_enclosure_end") - contact / 2)
        for group in self.groups:
            x = self.inner_x(group)
            self.mcon(x, y)
            pad = Rect(x - mcon_half - rule("met1_mcon_enclosure"),
                       y - mcon_half - rule("met1_mcon_enclosure_end"),
                       x + mcon_half + rule("met1_mcon_enclosure"),
                       y + mcon_half + rule("met1_mcon_enclosure_end"))
            self.box("met1", pad.x0, pad.y0, pad.x1, pad.y1)
            self.box("met1", x - rule("met1_width") / 2, pad.y1 - SLACK, x + rule("met1_width") / 2,
                     line_bottom + SLACK)
            straps.append(Rect(pad.x0, pad.y0, pad.x1, line_bottom))
            contacts.append(x)
        end = mcon_half + rule("met1_mcon_enclosure_end")
        line = Rect(d.snap(min(contacts) - end), line_bottom, d.snap(max(contacts) + end),
                    d.snap(line_bottom + LINE_WIDTH))
        self.box("met1", line.x0, line.y0, line.x1, line.y1)
        self.figures = Figures(line, straps, heads, gate_poly)
    def track_nets(self):
        """The gate lines along the block, top to bottom."""
        return [net for cell in range(CELLS) for net in gate_nets(cell)]

    def lower_rows(self):
        """The supply strap across the dump row's bottom, the pair row below the gate lines,
        each unit's drain up to its dump and load sources, the tap strip between, the input
        line and the common-source tracks."""
        d, rule, layers = self.d, self.rule, self.layers
        contact = layers.contact
        mcon_half = rule("mcon_size") / 2
        half_pad = self.levels["half_pad"]
        dump = self.drawn["dump"]

        # supply strap over the dump row's bottom contacts
        drains = [local for found in dump for net, local in found.columns if net == "VDD"]
        supply = d.snap(min(local.y0 for local in drains) + mcon_half)
        for local in drains:
            self.mcon(local.cx, supply)
        self.supply = (supply, min(local.cx for local in drains), max(local.cx for local in drains))

        # the gate lines from the load row's bottom down, and the pair row below them
        self.tracks = {net: d.snap(self.levels["load"] - TRACK_WIDTH / 2 - level * TRACK_PITCH)
                       for level, net in enumerate(self.track_nets())}
        lowest = min(self.tracks.values())
        via2_pad = rule("via2_size") / 2 + rule("met2_via2_enclosure_end")
        self.input = d.snap(lowest - via2_pad - rule("met2_space") - LOW_TRACK_WIDTH / 2)
        gap = max(rule("poly_contact_diff_space"), rule("li_space")) + contact / 2
        pair_y = d.snap(self.input + gap)
        width = self.pair[0]
        strips = []
        for index, group in enumerate(self.groups):
            strips.append(self.row_strip(index, group, pair_y, width,
                                         lambda g: f"CS{g.cells[0]}", lambda cell: "INP",
                                         pair=True))
        self.drawn["pair"] = strips
        pair_top = pair_y + width
        self.pair_fingers = {}
        for unit in self.unit_list:
            self.pair_fingers.setdefault(unit.cell, []).append(unit.gate)
        self.pair_centre = (strips[0].diffusion.x0 + strips[-1].diffusion.x1) / 2

        # the input bar below the pairs, contacted under every drain, and the input track
        bar_half = self.levels["bar_half"]
        gates = [gate for found in strips for gate, net in zip(found.gates, found.nets)
                 if net == "INP"]
        self.box("poly", gates[0].x0, self.input - bar_half, gates[-1].x1, self.input + bar_half)
        for gate in gates:
            self.box("poly", gate.x0, self.input, gate.x1, gate.y0 + SLACK)
        for unit in self.unit_list:
            self.contact(unit.pair_drain, self.input)
            via_pads(d, unit.pair_drain, self.input, "li", "met2", li="x", met1="y", met2="x")
        pad = rule("via1_size") / 2 + rule("met2_via1_enclosure_end")
        xs = [unit.pair_drain for unit in self.unit_list]
        self.input_reach = (min(xs) - pad, max(xs) + pad)

        # each group's common source drops on first metal to its cell's track
        self.common = {cell: d.snap(self.input - (1 + cell) * LOW_TRACK_PITCH)
                       for cell in range(CELLS)}
        self.sources = {cell: [] for cell in range(CELLS)}
        half = mcon_half + rule("met1_mcon_enclosure")
        for index, found in enumerate(strips):
            for column, (net, local) in enumerate(found.columns):
                dummy = (index == 0 and column == 0) or (
                    index == len(strips) - 1 and column == len(found.columns) - 1)
                if not net.startswith("CS") or dummy:
                    continue
                cell = int(net[2:])
                y = self.common[cell]
                self.mcon(local.cx, local.y0 + mcon_half)
                self.box("met1", local.cx - half, y, local.cx + half,
                         local.y0 + 2 * mcon_half + rule("met1_mcon_enclosure_end"))
                via_pads(d, local.cx, y, "met1", "met2", met1="y", met2="x")
                self.sources[cell].append(local.cx)

        # each unit's drain rises on first metal to its dump source's column, below the supply
        # strap, with a jog where the pair finger is turned round
        below = d.snap(supply - half_pad - rule("met1_space") - mcon_half
                       - rule("met1_mcon_enclosure_end"))
        jog = d.snap((pair_top + below) / 2)
        columns = {round(local.cx, 3): local for found in dump for _, local in found.columns}
        drains = {round(local.cx, 3): local for found in strips for _, local in found.columns}
        for unit in self.unit_list:
            local = columns[round(unit.source, 3)]
            self.box("li", local.x0, below - mcon_half, local.x1, local.y0 + SLACK)
            self.mcon(unit.source, below)
            # The drain's mcon hangs from the top of its column's local interconnect, not from
            # the diffusion's top, because the contacts that fit across the finger are centred
            # and leave the column short of the top by a slack that changes with the width.
            top = drains[round(unit.pair_drain, 3)].y1
            self.mcon(unit.pair_drain, top - mcon_half)
            low = top - 2 * mcon_half - rule("met1_mcon_enclosure_end")
            high = below + mcon_half + rule("met1_mcon_enclosure_end")
            if abs(unit.pair_drain - unit.source) < 1e-9:
                self.box("met1", unit.source - half, low, unit.source + half, high)
            else:
                self.box("met1", unit.pair_drain - half, low, unit.pair_drain + half, jog + half)
                self.box("met1", min(unit.pair_drain, unit.source) - half, jog - half,
                         max(unit.pair_drain, unit.source) + half, jog + half)
                self.box("met1", unit.source - half, jog - half, unit.source + half, high)

        # the end dummies' gates tied above the row to both their columns
        tall = contact / 2 + layers.li_end
        near = d.snap(pair_top + rule("poly_contact_diff_space") + contact / 2)
        for found, gate_index, far, inner in ((strips[0], 0, 0, 1),
                                              (strips[-1], -1, len(strips[-1].columns) - 1,
                                               len(strips[-1].columns) - 2)):
            gate = found.gates[gate_index]
            pad = self.contact(gate.cx, near, across=False)
            self.box("poly", gate.x0, gate.y1 - SLACK, gate.x1, pad.cy)
            locals_ = (found.columns[far][1], found.columns[inner][1])
            left, right = sorted(locals_, key=lambda rect: rect.x0)
            self.box("li", left.x0, near - tall, right.x1, near + tall)
            for local in locals_:
                self.box("li", local.x0, local.y1 - SLACK, local.x1, near + tall)

        # a contacted substrate-tap strip midway between the pairs and the dump row
        low = near + tall + rule("li_space")
        high = below - mcon_half - rule("li_space")
        middle = (low + high) / 2
        self.tap = (d.snap(middle - TAP_HEIGHT / 2), d.snap(middle + TAP_HEIGHT / 2))
        self.levels.update(pair=pair_y, pair_top=pair_top, below=below)

    def gate_lines(self):
        """Each group's gate lines down from its bars to their tracks, the load gate's also up
        to the group's compensation devices."""
        d = self.d
        half = STUB_WIDTH / 2
        reach = {net: [] for net in self.tracks}
        for index, group in enumerate(self.groups):
            gload, gdump = gate_nets(group.cells[0])
            stubs = self.stub_x[index]
            for net, x, top in ((gload, stubs["gload"], self.levels["link"]),
                                (gdump, stubs["gdump"], self.levels["dump_bar"])):
                y = self.tracks[net]
                via_pads(d, x, y, "met2", "met3")
                self.box("met2", x - half, min(y, top), x + half, max(y, top))
                reach[net].append(x)
        self.reach = reach

    def implants(self):
        d, rule = self.d, self.rule
        enclosure = rule("implant_diff_enclosure")
        implant = d.rules.DEVICES["nmos"]["implant"]
        for rows in (("dump", "load", "compensation"), ("pair",)):
            found = [s.diffusion for name in rows for s in self.drawn[name]]
            self.box(implant, min(r.x0 for r in found) - enclosure,
                     min(r.y0 for r in found) - enclosure,
                     max(r.x1 for r in found) + enclosure, max(r.y1 for r in found) + enclosure)

    def edges(self):
        """The side columns that join the two sides' lines, outside everything drawn so far,
        and each line's track carried out to its column with a stack up to fourth metal. The
        tracks pass under the columns beyond their own."""
        d, rule = self.d, self.rule
        box = d.cell.dbbox()
        gates = self.track_nets()
        right = [net for net in gates if net != "VSS" and net[-1] in "245"]
        # the supply's column stands outermost, because its stack from first metal would touch
        # any track that passed under it
        left = [net for net in gates if net != "VSS" and net not in right] + [
            f"CS{cell}" for cell in range(CELLS)] + ["VDD"]
        self.edge_x = {}
        for index, net in enumerate(left):
            self.edge_x[net] = d.snap(box.left - SIDE_GAP - COLUMN_WIDTH / 2
                                      - index * COLUMN_PITCH)
        for index, net in enumerate(right):
            self.edge_x[net] = d.snap(box.right + SIDE_GAP + COLUMN_WIDTH / 2
                                      + index * COLUMN_PITCH)
        self.heights = {}
        half_pad = self.levels["half_pad"]
        mcon_end = rule("mcon_size") / 2 + rule("met1_mcon_enclosure_end")
        via3_end = rule("via3_size") / 2 + rule("met3_via3_enclosure_end")
        lines = {"VDD": (self.supply[0], [self.supply[1] - mcon_end, self.supply[2] + mcon_end],
                         "met1", 2 * half_pad)}
        pad = rule("via1_size") / 2 + rule("met2_via1_enclosure_end")
        for cell in range(CELLS):
            xs = self.sources[cell]
            lines[f"CS{cell}"] = (self.common[cell], [min(xs) - pad, max(xs) + pad], "met2",
                                  LOW_TRACK_WIDTH)
        half = rule("via2_size") / 2 + rule("met3_via2_enclosure")
        for net in gates:
            xs = self.reach[net]
            lines[net] = (self.tracks[net], [min(xs) - half, max(xs) + half], "met3",
                          TRACK_WIDTH)
        for net, (y, xs, layer, width) in lines.items():
            if net in self.edge_x:
                edge = self.edge_x[net]
                xs = xs + [edge - via3_end, edge + via3_end]
                via_pads(d, edge, y, layer, "met4",
                         **{level: "y" for level in LEVELS if level != layer})
                self.heights[net] = y
            self.box(layer, min(xs), y - width / 2, max(xs), y + width / 2)
        self.lines = lines
        outer = min(self.edge_x.values()) - COLUMN_WIDTH / 2
        self.input_track = Rect(d.snap(outer), d.snap(self.input - LOW_TRACK_WIDTH / 2),
                                d.snap(self.input_reach[1]),
                                d.snap(self.input + LOW_TRACK_WIDTH / 2))
        self.box("met2", self.input_track.x0, self.input_track.y0, self.input_track.x1,
                 self.input_track.y1)


# the block

def mirrored(rect, axis):
    return Rect(rect.x0, round(2 * axis - rect.y1, 6), rect.x1, round(2 * axis - rect.y0, 6))


def draw(kit, params, cell_name="vga_core_array"):
    """Draw the core block from the core's sizes and the cells' counts; return the drawing."""
    return build(kit, params, cell_name).drawing


def build(kit, params, cell_name="vga_core_array"):
    if kit.name not in KITS:
        raise LayoutError(f"{cell_name} is drawn on {', '.join(KITS)} only, because its rows "
                          f"stand on sky130A's local interconnect")
    missing = missing_sizes(params)
    if missing:
        raise LayoutError(f"the sizes of {cell_name} on {kit.name} hold no {', '.join(missing)}")
    counts, _ = cell_counts(params, CELLS)
    rules = vga_unit.rules_for(kit)
    side = Side(rules, params, counts).draw()
    d = Drawing(rules, cell_name)
    rule = d.rule

    # the side below the channel and its mirror image above
    line = side.figures.line
    axis = d.snap(line.y1 + CLEARANCE / 2)
    copied = set()
    for key, index in side.d.layers.items():
        if index in copied:
            continue
        copied.add(index)
        shapes = side.d.cell.shapes(index)
        d.cell.shapes(d.layers[key]).insert(shapes)
        d.cell.shapes(d.layers[key]).insert(shapes, kdb.Trans(kdb.Trans.M0, 0, d.dbu(2 * axis)))

    # side columns joining each line's two halves
    columns = {}
    for net, x in side.edge_x.items():
        low, high = sorted((side.heights[net], 2 * axis - side.heights[net]))
        reach = rule("via3_size") / 2 + rule("met4_via3_enclosure")
        columns[net] = Rect(x - COLUMN_WIDTH / 2, d.snap(low - reach), x + COLUMN_WIDTH / 2,
                            d.snap(high + reach))
        d.box("met4", columns[net])

    # the ring; each side's tap strip and VSS gate line carried out to it
    box = d.cell.dbbox()
    inner = Rect(d.snap(box.left - RING_CLEARANCE), d.snap(box.bottom - RING_CLEARANCE),
                 d.snap(box.right + RING_CLEARANCE), d.snap(box.top + RING_CLEARANCE))
    outer = guard_ring(d, inner, RING_WIDTH)
    y, _, layer, width = side.lines["VSS"]
    tap = Rect(inner.x0, side.tap[0], inner.x1, side.tap[1])
    for height, found in ((y, tap), (2 * axis - y, mirrored(tap, axis))):
        tap_line(d, found)
        for x in (inner.x0 - RING_WIDTH / 2, inner.x1 + RING_WIDTH / 2):
            via_pads(d, x, height, "met1", layer, met2="y")
        d.box(layer, Rect(d.snap(inner.x0 - RING_WIDTH / 2), d.snap(height - width / 2),
                          d.snap(inner.x1 + RING_WIDTH / 2), d.snap(height + width / 2)))

    # labels: the joined lines on their columns, the inputs on their tracks, the outputs at
    # their lines' middles and VSS on the ring
    labels = []
    for net, rect in columns.items():
        labels.append(("met4", net, Rect(rect.x0, axis - 0.5, rect.x1, axis + 0.5)))
    track = side.input_track
    for net, rect in (("INP", track), ("INN", mirrored(track, axis))):
        labels.append(("met2", net, Rect(rect.x0, rect.y0, rect.x0 + 1.0, rect.y1)))
    lines = {"OUTN": line, "OUTP": mirrored(line, axis)}
    for net, rect in lines.items():
        labels.append(("met1", net, Rect(rect.cx - 0.5, rect.y0, rect.cx + 0.5, rect.y1)))
    labels.append(("met1", "VSS", Rect(outer.x0, inner.y0, inner.x0, inner.y1)))
    for layer, net, rect in labels:
        rect = Rect(*(d.snap(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1)))
        d.box(f"{layer}_pin", rect)
        d.label(f"{layer}_label", net, rect.cx, rect.cy)
        d.label(f"{layer}_pin", net, rect.cx, rect.cy)

    figures = side.figures
    flipped = Figures(mirrored(figures.line, axis), [mirrored(r, axis) for r in figures.straps],
                      [mirrored(r, axis) for r in figures.heads],
                      [mirrored(r, axis) for r in figures.gate_poly])
    rows = {}
    for name, strips in side.drawn.items():
        rows[("OUTN", name)] = [s.diffusion for s in strips]
        rows[("OUTP", name)] = [mirrored(s.diffusion, axis) for s in strips]
    return Core(d, outer.grown(rule("implant_diff_enclosure")), axis, lines,
                {"OUTN": figures, "OUTP": flipped}, rows, side.pair_fingers, side.pair_centre,
                side.pitch, [group.cells for group in side.groups], counts)


def tap_line(d, rect):
    """A substrate-tap strip contacted to local interconnect, in its implant, which first-metal
    lines may cross."""
    rule = d.rule
    for layer in ("tap", "li"):
        d.box(layer, rect)
    margin = rule("contact_space") / 2 + SLACK
    cut_array(d, "contact", rect, rule("contact_size"), rule("contact_space"), margin,
              rule("tap_contact_enclosure_end"))
    d.box(d.rules.TAP_IMPLANT, rect.grown(0, rule("implant_diff_enclosure")))


def geometry(kit, params):
    """The drawn figures of each output that sizing's wiring allowance takes: the line's run in
    the block, the drain straps that drop from each shared output drain to the line, and the
    compensation gates' heads with their poly from the diffusion up to the heads."""
    core = build(kit, params)
    found = {}
    for net, figures in core.figures.items():
        found[net] = {"run_um": round(figures.line.width, 3),
                      "drops_um": round(sum(rect.height for rect in figures.straps), 3),
                      "drop_count": len(figures.straps),
                      "head_count": len(figures.heads),
                      "gate_poly_um": round(sum(rect.height for rect in figures.gate_poly), 3)}
    return found
