"""Layout of the fine stage's unit cell: the pair, its tail, the four switched cascodes and the
two compensation capacitors."""
import importlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .primitives import Drawing, LayoutError, Rect, cut_array, guard_ring, mos_array, via_stack

PORTS = ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "VTAIL", "GLOAD", "GDUMP"]
OUTPUTS = ["OUTP", "OUTN"]

# name, size group, source, drain, gate, from left to right
DEVICES = [
    ("MDP", "cascode", "DP", "VDD", "GDUMP"),
    ("MLP", "cascode", "DP", "OUTN", "GLOAD"),
    ("MP", "pair", "TAIL", "DP", "INP"),
    ("MT", "tail", "VSS", "TAIL", "VTAIL"),
    ("MN", "pair", "TAIL", "DN", "INN"),
    ("MLN", "cascode", "DN", "OUTP", "GLOAD"),
    ("MDN", "cascode", "DN", "VDD", "GDUMP"),
]
# name, size group, source, drain, gate, and the two row devices whose gap it stands above.
# Each capacitor sits in the room above the row's short devices, next to the output column of
# its side's load cascode, so the cell does not widen. Its gate goes to a lower track and its
# diffusion to an upper one, so it is drawn with the gate below the diffusion.
COMPENSATION = [
    ("MCN", "compensation", "GLOAD", "GLOAD", "OUTN", ("MLP", "MP")),
    ("MCP", "compensation", "GLOAD", "GLOAD", "OUTP", ("MLN", "MDN")),
]
# second-metal tracks from the row outward; nets of one side of the pair share a level with
# their mirror images, so that both sides see the same wiring
LOWER_TRACKS = [["TAIL"], ["DP", "DN"], ["OUTN", "OUTP"], ["VDD"], ["VSS"]]
UPPER_TRACKS = [["VTAIL"], ["INP", "INN"], ["GLOAD"], ["GDUMP"]]

DEVICE_GAP = 0.6
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
RING_WIDTH = 0.45
RING_CLEARANCE = 0.6

# The unit of the array stands in columns: the tail over the substrate-tap rail, the pair above
# it, the cascodes above the pair, and the compensation devices on the channel side, each
# capacitor right above its side's output column. Each device row below names its columns' nets
# and its gates' nets from left to right; a gate whose net is its neighbours' is a dummy. The
# tail's row follows its finger count (tail_nets).
PAIR_ROW = (["DP", "DP", "TAIL", "DN", "DN"], ["DP", "INP", "INN", "DN"])
CASCODE_ROW = (["OUTN", "DP", "VDD", "DN", "OUTP"], ["GLOAD", "GDUMP", "GDUMP", "GLOAD"])
COMPENSATION_ROW = (["GLOAD", "GLOAD", "GLOAD", "GLOAD"], ["GLOAD", None, "GLOAD"])
# The output columns keep two contacts at the channel end, or one where two do not fit across
# the finger, so that their local interconnect runs beside the pair's drain columns for less of
# the width. The pair's drain columns keep every contact, because the cascode's source is a
# low-impedance node where contact resistance counts.
OUTPUT_COLUMNS = (0, 4)
OUTPUT_CONTACTS = 2
# vertical second-metal pins, left to right from the cell's middle, in pin pitches; the array's
# third-metal lines cross them all and drop a via on their own
PIN_PLACES = {"GLOAD": -4, "INP": -3, "VTAIL": -1, "GDUMP": 0, "VDD": 1, "INN": 3}
PIN_WIDTH = 0.4
PIN_PITCH = 0.65
# the pins start above the rail's middle, clear of the pins of the unit mirrored on the same rail
PIN_BOTTOM = 0.37
RAIL_HEIGHT = 0.48
# room between the tail's gate bar and the pair's input pads, which makes the pins long enough
# for the array's fifteen third-metal lines
TRACK_ROOM = 1.5
# The drain column between the pair's two gates and between the dump cascodes is widened, so
# that the pair's and the cascodes' drains line up for straight risers and the gate contacts
# beside it keep the poly spacing.
MIDDLE_COLUMN = 0.8
# one grid step of slack wherever the rules are met with no margin
SLACK = 0.01

# the floorplan that each kit draws: the array's columns, or today's single row
FLOORPLANS = {"sky130A": "columns", "ihp-sg13g2": "row"}
# the least pitch of the column floorplan, which a wider tail or wider core rows widen
COLUMN_PITCH = 6.62
# each output's own wiring in the unit signed off alone (the architecture, section 3.5)
OUTPUT_WIRING_LIMIT = 0.3e-15


def rules_for(kit):
    return importlib.import_module(f"vastra.layout.rules_{kit.file_name}")


def finger_size(params, group):
    """Width of one finger, length and finger count of a size group."""
    fingers = int(params[f"{group}_nf"])
    if fingers != params[f"{group}_nf"] or fingers < 1:
        raise LayoutError(f"{group}_nf={params[f'{group}_nf']:g} is no finger count")
    return params[f"{group}_w"] / fingers, params[f"{group}_l"], fingers


def check_sizes(rules, sizes):
    """Refuse finger counts that the column floorplan does not draw, and fingers below the
    kit's least size or off its grid. The tail takes any count, each core device one."""
    least = rules.DEVICES["nmos"]
    for group, (width, length, fingers) in sizes.items():
        if group != "tail" and fingers != 1:
            raise LayoutError(f"the array's unit draws 1 {group} finger, not {fingers}")
        for name, value, minimum in (("wide", width, least["min_width"]),
                                     ("long", length, least["min_length"])):
            if value < minimum - 1e-9:
                raise LayoutError(f"{group} fingers {value:g} um {name} are below the kit's "
                                  f"least of {minimum:g} um")
            if abs(round(value / rules.GRID) * rules.GRID - value) > 1e-9:
                raise LayoutError(f"{group} fingers {value:g} um {name} are off the kit's "
                                  f"{rules.GRID} um grid")


def missing_sizes(params):
    groups = dict.fromkeys(entry[1] for entry in DEVICES + COMPENSATION)
    return [f"{group}_{size}" for group in groups for size in ("w", "l", "nf")
            if f"{group}_{size}" not in params]


@dataclass
class Strip:
    """One diffusion of a device row: its gates from left to right with their nets, and its
    contacted columns as (net, local interconnect)."""
    diffusion: Rect
    gates: list
    nets: list
    columns: list


@dataclass
class Unit:
    """A drawn unit cell. Its top edge faces the output channel and its rail lies along the
    bottom; `pins` holds the second-metal pins of every port but VSS, whose port is the rail."""
    drawing: Drawing
    outline: Rect
    pitch: float
    pins: dict
    rail: Rect
    rows: dict = field(default_factory=dict)
    tab: Rect = None


def draw(kit, params, cell_name="vga_unit"):
    """Draw the unit cell from its sizes and return the drawing."""
    return build(kit, params, cell_name).drawing


def build(kit, params, cell_name="vga_unit"):
    """Draw the unit cell in the floorplan of its kit. In the column floorplan the tail has the
    tail array's edge strips beside it."""
    missing = missing_sizes(params)
    if missing:
        raise LayoutError(f"the sizes of {cell_name} on {kit.name} hold no {', '.join(missing)}")
    if FLOORPLANS.get(kit.name) == "columns":
        return draw_columns(kit, params, cell_name)
    return draw_row(kit, params, cell_name)


# the array's unit

class Layers:
    """Contacts, pads and pins of the column floorplan, sized from the kit's rules."""

    def __init__(self, d):
        self.d = d
        rule = d.rule
        self.contact = rule("contact_size")
        self.column = 2 * rule("contact_gate_space") + self.contact
        self.end = max(rule("contact_gate_space") + self.contact + rule("diff_contact_enclosure"),
                       rule("diff_past_gate"))
        self.li_end = rule("li_licon_enclosure_end")
        # first-metal pads that hold an mcon or a first via, and meet the least area
        across = max(rule("mcon_size") / 2 + rule("met1_mcon_enclosure"),
                     rule("via1_size") / 2 + rule("met1_via1_enclosure"))
        along = max(rule("mcon_size") / 2 + rule("met1_mcon_enclosure_end"),
                    rule("via1_size") / 2 + rule("met1_via1_enclosure_end"),
                    rule("met1_area") / (2 * across) / 2 + SLACK)
        self.metal1 = (d.snap(across + SLACK / 2), d.snap(along + SLACK / 2))
        across = rule("via1_size") / 2 + rule("met2_via1_enclosure")
        along = max(rule("via1_size") / 2 + rule("met2_via1_enclosure_end"),
                    rule("met2_area") / (2 * across) / 2 + SLACK)
        self.metal2 = (d.snap(across + SLACK / 2), d.snap(along + SLACK / 2))

    def cut(self, layer, x, y):
        size = self.d.rule(f"{layer}_size")
        self.d.box(layer, Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def mcon(self, x, y):
        """An mcon with its first-metal pad, on local interconnect drawn by the caller."""
        self.cut("mcon", x, y)
        half_x, half_y = self.metal1
        pad = Rect(x - half_x, y - half_y, x + half_x, y + half_y)
        self.d.box("met1", pad)
        return pad

    def via1(self, x, y, pad=True):
        """A first via with its first-metal pad and, unless a pin covers it, its second-metal
        pad."""
        self.cut("via1", x, y)
        half_x, half_y = self.metal1
        self.d.box("met1", Rect(x - half_x, y - half_y, x + half_x, y + half_y))
        if pad:
            half_x, half_y = self.metal2
            self.d.box("met2", Rect(x - half_x, y - half_y, x + half_x, y + half_y))

    def poly_contact(self, x, y):
        """A contacted poly pad centred on (x, y) with its local interconnect, which runs up and
        down. Returns the pad and the local interconnect."""
        d, half = self.d, self.contact / 2
        cut = Rect(x - half, y - half, x + half, y + half)
        pad = cut.grown(d.rule("poly_contact_enclosure"), d.rule("poly_contact_enclosure_end"))
        local = Rect(cut.x0, cut.y0 - self.li_end, cut.x1, cut.y1 + self.li_end)
        d.box("poly", pad)
        d.box("contact", cut)
        d.box("li", local)
        return pad, local


def strip(layers, width, lengths, nets, gates, x0, y0, wide=None, contacts=None):
    """Fingers on one diffusion with its lower left corner at (x0, y0), every column contacted
    and covered with local interconnect. `wide` maps an inner column to a larger width, and
    `contacts` maps a column to the end of the diffusion and the count of contacts that it
    keeps, where the others fill the whole width."""
    d = layers.d
    wide = wide or {}
    contacts = contacts or {}
    if len(nets) != len(lengths) + 1 or len(gates) != len(lengths):
        raise LayoutError(f"a strip of {len(lengths)} gates needs {len(lengths) + 1} column nets")
    x = x0 + layers.end
    poly, centres = [], []
    overhang = d.rule("poly_past_diff")
    for index, length in enumerate(lengths):
        if index:
            span = wide.get(index, layers.column)
            centres.append(x + span / 2)
            x += span
        poly.append(Rect(x, y0 - overhang, x + length, y0 + width + overhang))
        x += length
    gap = d.rule("contact_gate_space") + layers.contact / 2
    centres = [poly[0].x0 - gap] + centres + [poly[-1].x1 + gap]
    diffusion = Rect(x0, y0, x + layers.end, y0 + width)
    d.box("diff", diffusion)
    for rect in poly:
        d.box("poly", rect)

    columns = []
    half = layers.contact / 2
    space, end = d.rule("contact_space"), d.rule("diff_contact_enclosure_end")
    for index, (net, cx) in enumerate(zip(nets, centres)):
        cx = d.snap(cx)
        low, high = y0, y0 + width
        if index in contacts:
            side, count = contacts[index]
            if side not in ("top", "bottom"):
                raise LayoutError(f"contacts kept at '{side}', not at the top or the bottom")
            reach = 2 * end + count * layers.contact + (count - 1) * space
            if reach > width + 1e-9:
                raise LayoutError(f"{count} contacts do not fit across {width:g} um")
            low, high = (high - reach, high) if side == "top" else (low, low + reach)
        cuts = cut_array(d, "contact", Rect(cx - half, low, cx + half, high), layers.contact,
                         space, 0, end)
        local = Rect(cuts.x0, cuts.y0 - layers.li_end, cuts.x1, cuts.y1 + layers.li_end)
        d.box("li", local)
        columns.append((net, local))
    return Strip(diffusion, poly, list(gates), columns)


def centred(layers, width, lengths, nets, gates, cx, y0, wide=None, contacts=None):
    """A strip whose middle lies at cx."""
    trial = strip(Layers(Drawing(layers.d.rules, "trial")), width, lengths, nets, gates, 0, 0,
                  wide)
    return strip(layers, width, lengths, nets, gates,
                 layers.d.snap(cx - trial.diffusion.width / 2), y0, wide, contacts)


def merged(rects, space):
    """Rectangles joined into their bounding boxes wherever two stand closer than `space`."""
    rects = list(rects)
    joined = True
    while joined:
        joined = False
        for i, a in enumerate(rects):
            for j in range(i + 1, len(rects)):
                b = rects[j]
                if (a.x0 - space < b.x1 and b.x0 - space < a.x1 and a.y0 - space < b.y1
                        and b.y0 - space < a.y1):
                    rects[i] = Rect(min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1),
                                    max(a.y1, b.y1))
                    del rects[j]
                    joined = True
                    break
            if joined:
                break
    return rects


def nitride_cuts(d, pads):
    """Nitride cuts over the poly contacts' pads, merged where they would stand too close."""
    npc = d.rule("npc_poly_contact_enclosure")
    covers = [pad.grown(npc - d.rule("poly_contact_enclosure"),
                        npc - d.rule("poly_contact_enclosure_end")) for pad in pads]
    for cover in merged(covers, d.rule("npc_space")):
        d.box("npc", cover)


class Capacitor:
    """A compensation device drawn upright in a cell of its own and turned by a quarter, so that
    its gate's contact faces the output column beside it. Upright, the gate rises to its
    contact above the diffusion, the dummies drop to theirs below, and a bar of local
    interconnect below joins the dummies' gates and every column."""

    def __init__(self, rules, sizes, net):
        self.net = net
        part = Drawing(rules, f"capacitor_{net.lower()}")
        layers = Layers(part)
        width, length, _ = sizes["compensation"]
        nets, gates = COMPENSATION_ROW
        # The columns are contacted at the end away from the gate's contact, which then stands
        # at the poly contact's spacing from the diffusion, so that the least poly and local
        # interconnect on the output lie outside the diffusion.
        self.strip = strip(layers, part.snap(width), [length] * len(gates), nets,
                           [gate or net for gate in gates], 0, 0,
                           contacts=dict.fromkeys(range(len(nets)), ("bottom", 1)))
        rule = part.rule
        pad_end = rule("poly_contact_enclosure_end")
        near = part.snap(rule("poly_contact_diff_space") + layers.contact / 2)
        columns_top = max(local.y1 for _, local in self.strip.columns)
        if self.strip.diffusion.y1 + near - layers.contact / 2 - layers.li_end < (
                columns_top + rule("li_space") - 1e-9):
            raise LayoutError("the compensation gate's contact is too near the columns' local "
                              "interconnect")
        # the dummies' contacts keep the local interconnect spacing to the columns beside them
        clear = max(rule("poly_contact_diff_space"),
                    2 * layers.li_end + rule("li_space")
                    - rule("diff_contact_enclosure_end")) + layers.contact / 2
        diffusion = self.strip.diffusion
        gate = self.strip.gates[1]
        pad, local = layers.poly_contact(gate.cx, part.snap(diffusion.y1 + near))
        part.box("poly", Rect(gate.x0, gate.y1 - SLACK, gate.x1, pad.y1))
        pads = [pad]
        self.upright_contact = local
        half = layers.contact / 2
        self.upright_cut = Rect(local.x0, local.cy - half, local.x1, local.cy + half)
        low = part.snap(diffusion.y0 - clear)
        for index in (0, 2):
            gate = self.strip.gates[index]
            pad, _ = layers.poly_contact(gate.cx, low)
            part.box("poly", Rect(gate.x0, pad.y0, gate.x1, gate.y0 + SLACK))
            pads.append(pad)
        bar = Rect(min(local.x0 for _, local in self.strip.columns), low - layers.contact / 2
                   - layers.li_end, max(local.x1 for _, local in self.strip.columns),
                   low + layers.contact / 2 + layers.li_end)
        part.box("li", bar)
        for _, local in self.strip.columns:
            part.box("li", Rect(local.x0, bar.y0, local.x1, local.y1))
        npc = rule("npc_poly_contact_enclosure")
        for cover in merged([p.grown(npc - rule("poly_contact_enclosure"), npc - pad_end)
                             for p in pads], rule("npc_space")):
            part.box("npc", cover)
        self.upright_bar = bar
        self.part = part
        # how far the drawing reaches beyond the gate's contact on the side away from it, the
        # contact's distance from a diffusion, and the diffusion's length, which the turn makes
        # its height
        box = part.cell.dbbox()
        self.reach = self.upright_contact.cy - box.bottom
        self.near = near
        self.length = diffusion.width

    def place(self, d, x, y, gap):
        """Copy the capacitor into `d`, turned, with its gate's contact centred at the height y
        and `gap` beside the diffusion edge of the output column at x."""
        layers = Layers(d)
        left = self.net == "OUTN"
        column_edge = layers.end - d.rule("contact_gate_space") - layers.contact / 2
        contact_x = x - column_edge - gap if left else x + column_edge + gap
        # three quarter turns take the left capacitor's upright top to the right, one the
        # right capacitor's to the left
        turn = 3 if left else 1
        probe = kdb.DTrans(turn, False, 0, 0) * kdb.DPoint(self.upright_contact.cx,
                                                           self.upright_contact.cy)
        self.trans = kdb.DTrans(turn, False, d.snap(contact_x - probe.x), d.snap(y - probe.y))
        copied = set()
        for key, index in self.part.layers.items():
            if index not in copied:
                copied.add(index)
                d.cell.shapes(d.layers[key]).insert(self.part.cell.shapes(index),
                                                    self.trans.to_itype(d.layout.dbu))
        self.contact = self.moved(self.upright_contact)
        self.cut = self.moved(self.upright_cut)
        self.bar = self.moved(self.upright_bar)
        self.strip = Strip(self.moved(self.strip.diffusion),
                           [self.moved(g) for g in self.strip.gates], self.strip.nets,
                           [(n, self.moved(r)) for n, r in self.strip.columns])

    def moved(self, rect):
        box = self.trans * kdb.DBox(rect.x0, rect.y0, rect.x1, rect.y1)
        return Rect(round(box.left, 6), round(box.bottom, 6), round(box.right, 6),
                    round(box.top, 6))


def tap_rail(d, layers, rail):
    """A contacted substrate-tap rail on first metal, in its implant."""
    rule = d.rule
    for layer in ("tap", "li", "met1"):
        d.box(layer, rail)
    margin = max(rule("contact_space"), rule("mcon_space")) / 2 + SLACK
    cut_array(d, "contact", rail, layers.contact, rule("contact_space"), margin,
              rule("tap_contact_enclosure_end"))
    cut_array(d, "mcon", rail, rule("mcon_size"), rule("mcon_space"), margin,
              rule("met1_mcon_enclosure_end"))
    d.box(d.rules.TAP_IMPLANT, rail.grown(rule("implant_tap_enclosure")))


def lengthen(rect, y0=None, y1=None):
    return Rect(rect.x0, rect.y0 if y0 is None else min(rect.y0, y0), rect.x1,
                rect.y1 if y1 is None else max(rect.y1, y1))


# the tail, which the unit, vga_tail and the tail array draw alike

@dataclass
class TailRow:
    """A drawn tail: its strip, its gate bar, its poly pads for the nitride cut, and the
    first-metal pads of its joined drains and of its gate."""
    strip: Strip
    bar: Rect
    pads: list
    drain: Rect
    gate: Rect


def tail_nets(fingers):
    """The column nets and gate nets of a tail row of `fingers` working fingers from left to
    right: sources on VSS and drains on TAIL in turn, and at each end a dummy gate on the
    diffusion beside it, tied to that diffusion's net."""
    inner = ["TAIL" if index % 2 else "VSS" for index in range(fingers + 1)]
    return [inner[0]] + inner + [inner[-1]], [inner[0]] + ["VTAIL"] * fingers + [inner[-1]]


def tail_columns(layers, length):
    """Widths of the columns beside the first working gate, whose poly pad carries the gate's
    contact: the one on its left keeps the poly spacing from the dummy's pad, and the one on its
    right keeps the local interconnect spacing from the gate's contact to the drains. Only a
    short finger widens them."""
    d = layers.d
    rule = d.rule
    step = 2 * d.rules.GRID
    pad = max(length, layers.contact + 2 * rule("poly_contact_enclosure"))
    needs = {1: rule("poly_space") + pad - length,
             2: 2 * (rule("li_space") + layers.contact) - length}
    return {index: round(math.ceil(need / step - 1e-6) * step, 6)
            for index, need in needs.items() if need > layers.column + 1e-9}


def tail_row(layers, size, cx, rail):
    """The tail's fingers of tail_nets with the diffusion centred at cx above a substrate-tap
    rail: the sources down to the rail on local interconnect, the gates' bar and the dummies'
    pads above the diffusion, the drains joined on local interconnect level with the bar, and
    an mcon with its first-metal pad on the gate's contact and on the joined drains. The
    drains' pad stands at cx unless that is too near the gate's contact on the first working
    finger; with one or two fingers it may stand right of cx. The caller draws the nitride cut
    over the pads."""
    d = layers.d
    rule, snap = d.rule, d.snap
    width, length, fingers = size
    nets, gates = tail_nets(fingers)
    implant_gap = 2 * rule("implant_diff_enclosure") + rule("implant_opposite_space")
    found = centred(layers, snap(width), [length] * len(gates), nets, gates, cx,
                    snap(rail.y1 + implant_gap + SLACK), tail_columns(layers, length))
    pad_height = layers.contact + 2 * rule("poly_contact_enclosure_end")
    clear = max(rule("poly_contact_diff_space"),
                2 * layers.li_end + rule("li_space") - rule("diff_contact_enclosure_end"))
    bar_y = snap(found.diffusion.y1 + clear - rule("poly_contact_enclosure_end"))
    bar_pad_y = bar_y + pad_height / 2

    # sources down to the rail, the gate bar and the dummies' pads above
    for net, local in found.columns:
        if net == "VSS":
            d.box("li", lengthen(local, y0=rail.y0))
    last = len(gates) - 1
    bar = Rect(found.gates[1].x0, bar_y, found.gates[last - 1].x1, bar_y + pad_height)
    d.box("poly", bar)
    for index in range(1, last):
        d.box("poly", lengthen(found.gates[index], y1=bar.y0))
    pad, gate_local = layers.poly_contact(found.gates[1].cx, bar_pad_y)
    pads = [pad]
    for index, far_index in ((0, 0), (last, last + 1)):
        gate = found.gates[index]
        pad, local = layers.poly_contact(gate.cx, bar_pad_y)
        d.box("poly", lengthen(gate, y0=pad.y0, y1=pad.y1))
        d.box("poly", Rect(min(gate.x0, pad.x0), pad.y0, max(gate.x1, pad.x1), pad.y1))
        pads.append(pad)
        far = found.columns[far_index][1]
        d.box("li", Rect(min(far.x0, local.x0), local.y0, max(far.x1, local.x1), local.y1))
        d.box("li", lengthen(far, y1=local.y1))

    # the drains meet on local interconnect level with the bar, under their pad
    drains = [local for net, local in found.columns if net == "TAIL"]
    half_mcon = rule("mcon_size") / 2
    x = snap(max(cx, gate_local.cx + 2 * layers.metal1[0] + rule("met1_space"),
                 drains[0].x0 + half_mcon))
    join = Rect(drains[0].x0, gate_local.y0, max(drains[-1].x1, x + half_mcon), gate_local.y1)
    d.box("li", join)
    for local in drains:
        d.box("li", lengthen(local, y1=join.y1))
    drain = layers.mcon(x, join.cy)
    gate = layers.mcon(gate_local.cx, bar_pad_y)
    return TailRow(found, bar, pads, drain, gate)


# The tail array keeps this space between neighbouring tails' diffusions and between its edge
# tails and the dummy strips beyond them; the unit keeps it to the same dummy strips beside its
# own tail, so that the replica's tail sees the edge tails' neighbours.
TAIL_GAP = 0.27
TAIL_EDGE_FINGERS = 2


def tail_edge_width(layers, size):
    """The diffusion's width of the dummy strip beside a tail."""
    width, length, _ = size
    trial = strip(Layers(Drawing(layers.d.rules, "trial")), layers.d.snap(width),
                  [length] * TAIL_EDGE_FINGERS, ["VSS"] * (TAIL_EDGE_FINGERS + 1),
                  ["VSS"] * TAIL_EDGE_FINGERS, 0, 0)
    return trial.diffusion.width


def tail_edge(layers, size, x0, y0, rail):
    """The dummy strip beside a tail, its diffusion's lower left corner at (x0, y0): the tail's
    fingers on VSS, their columns down to the rail."""
    width, length, _ = size
    found, _ = dummy_strip(layers, layers.d.snap(width), length, x0, y0, TAIL_EDGE_FINGERS)
    for _, local in found.columns:
        layers.d.box("li", lengthen(local, y0=rail.y0))
    return found


def draw_columns(kit, params, cell_name):
    rules = rules_for(kit)
    sizes = {group: finger_size(params, group)
             for group in ("tail", "pair", "cascode", "compensation")}
    check_sizes(rules, sizes)

    def row(layers, group, layout, cx, y0, wide=None, contacts=None):
        width, length, _ = sizes[group]
        nets, gates = layout
        return centred(layers, layers.d.snap(width), [length] * len(gates), nets, gates, cx,
                       y0, wide, contacts)

    # the pitch: the tail row, or the cascode row with a turned capacitor on each side
    trial = Layers(Drawing(rules, "trial"))
    cascode_half = row(trial, "cascode", CASCODE_ROW, 0, 0,
                       {2: MIDDLE_COLUMN}).diffusion.width / 2
    # each capacitor's gate contact stands at the poly contact's spacing from the cascodes too
    probe = Capacitor(trial.d.rules, sizes, "OUTN")
    gap = probe.near
    # the tail stands so that its drains' pad lies under the pair's middle column
    probe_tail = tail_row(trial, sizes["tail"], 0, Rect(0, 0, 1, RAIL_HEIGHT))
    shift = probe_tail.drain.cx
    half = max(probe_tail.strip.diffusion.width / 2 + abs(shift),
               cascode_half + gap + probe.reach)
    space = trial.d.rule("diff_space")
    step = 2 * rules.GRID
    pitch = max(COLUMN_PITCH, round(math.ceil((2 * half + space) / step - 1e-6) * step, 6))

    d = Drawing(rules, cell_name)
    layers = Layers(d)
    rule, snap = d.rule, d.snap
    middle = pitch / 2
    overhang = rule("poly_past_diff")
    pad_height = layers.contact + 2 * rule("poly_contact_enclosure_end")
    pad_end = rule("poly_contact_enclosure_end")
    poly_space = rule("poly_space")

    def above_pads(y):
        """The lowest diffusion over pads whose poly starts at y: its contacts keep the poly
        contact's spacing, and its columns' local interconnect keeps the spacing to the pads'."""
        return snap(y + pad_end + layers.contact + clear)

    def below_pads(y):
        """The lowest poly of pads over a diffusion whose top is y."""
        return snap(y + clear - pad_end)

    clear = max(rule("poly_contact_diff_space"),
                2 * layers.li_end + rule("li_space") - rule("diff_contact_enclosure_end"))

    # rows from the rail up, centred on the cell's middle, with the pads of each gap between
    rail = Rect(0, 0, pitch, RAIL_HEIGHT)
    drawn_tail = tail_row(layers, sizes["tail"], middle - shift, rail)
    tail = drawn_tail.strip
    bar_y = drawn_tail.bar.y0
    # the room above the tail's gate bar lets the pins span every third-metal line of the
    # array
    low_pads_y = snap(bar_y + pad_height + poly_space + TRACK_ROOM)
    pair = row(layers, "pair", PAIR_ROW, middle, above_pads(low_pads_y), {2: MIDDLE_COLUMN})
    dummy_pads_y = below_pads(pair.diffusion.y1)
    gate_pads_y = snap(dummy_pads_y + pad_height + poly_space)
    contact_space = rule("contact_space")
    fit = int((snap(sizes["cascode"][0]) - 2 * rule("diff_contact_enclosure_end")
               + contact_space) / (layers.contact + contact_space) + 1e-9)
    kept = dict.fromkeys(OUTPUT_COLUMNS, ("top", max(1, min(OUTPUT_CONTACTS, fit))))
    cascodes = row(layers, "cascode", CASCODE_ROW, middle, above_pads(gate_pads_y),
                   {2: MIDDLE_COLUMN}, kept)
    if abs(cascodes.columns[1][1].cx - pair.columns[1][1].cx) > 1e-6:
        raise LayoutError("the pair's and the cascodes' drain columns do not line up")

    # a capacitor on each side of the cascodes, turned so that its gate's contact faces the
    # output column at the middle of the row. Beside a narrow cascode the contact rises, so
    # that its poly, local interconnect and nitride cut clear the load gate's pad below it.
    half = layers.contact / 2
    npc = rule("npc_poly_contact_enclosure")
    pads_top = gate_pads_y + pad_height
    lowest = max(pads_top + poly_space + half + rule("poly_contact_enclosure"),
                 pads_top - pad_end + layers.li_end + rule("li_space") + half,
                 pads_top + npc - pad_end + rule("npc_space") + half + npc)
    capacitors = {}
    for net, column_index in (("OUTN", 0), ("OUTP", -1)):
        drain = cascodes.columns[column_index][1]
        capacitors[net] = Capacitor(rules, sizes, net)
        pin_top = drain.y1 - rule("mcon_size") / 2 + layers.metal1[1]
        y = max(snap(pin_top - capacitors[net].length / 2), snap(lowest + SLACK / 2))
        capacitors[net].place(d, drain.cx, y, gap)
    rows = {"tail": tail, "pair": pair, "cascode": cascodes,
            "compensation_n": capacitors["OUTN"].strip,
            "compensation_p": capacitors["OUTP"].strip}

    # the tail array's edge strips beside the tail, with the rail run on under them
    enclosure = rule("implant_diff_enclosure")
    implant = d.rules.DEVICES["nmos"]["implant"]
    width = tail_edge_width(layers, sizes["tail"])
    edges = [tail_edge(layers, sizes["tail"], x0, tail.diffusion.y0, rail)
             for x0 in (tail.diffusion.x0 - TAIL_GAP - width, tail.diffusion.x1 + TAIL_GAP)]
    rows["tail_edge_left"], rows["tail_edge_right"] = edges
    rail = Rect(edges[0].diffusion.x0, rail.y0, edges[1].diffusion.x1, rail.y1)
    d.box(implant, Rect(edges[0].diffusion.x0, tail.diffusion.y0, edges[1].diffusion.x1,
                        tail.diffusion.y1).grown(enclosure))

    # rail and implants
    tap_rail(d, layers, rail)
    # the implant spans the pitch, so that the units' implants abut in the array
    every = list(rows.values())
    d.box(implant, Rect(0, tail.diffusion.y0 - enclosure, pitch,
                        max(s.diffusion.y1 for s in every) + enclosure))

    def column(strip_, index):
        return strip_.columns[index][1]

    def gate_pad(gate, x, y):
        """A poly pad centred on (x, y) joined to a gate that stands above or below it."""
        pad, local = layers.poly_contact(x, y)
        d.box("poly", lengthen(gate, y0=pad.y0, y1=pad.y1))
        d.box("poly", Rect(min(gate.x0, pad.x0), pad.y0, max(gate.x1, pad.x1), pad.y1))
        pads.append(pad)
        return pad, local

    pads = list(drawn_tail.pads)

    # pair: its gates' pads below; each dummy's pad above, tied to both its columns
    low_pad_y = low_pads_y + pad_height / 2
    input_pads = {}
    for index, net in ((1, "INP"), (2, "INN")):
        gate = pair.gates[index]
        gate_pad(gate, gate.cx, low_pad_y)
        input_pads[net] = layers.mcon(gate.cx, low_pad_y)
    dummy_pad_y = dummy_pads_y + pad_height / 2
    for index, far_index, near_index in ((0, 0, 1), (3, 4, 3)):
        gate, far, near = pair.gates[index], column(pair, far_index), column(pair, near_index)
        pad, local = gate_pad(gate, far.cx, dummy_pad_y)
        d.box("li", lengthen(far, y1=local.y1))
        d.box("li", lengthen(near, y1=local.y1))
        d.box("li", Rect(far.x0, local.y0, near.x1, local.y1) if far.x0 < near.x0
              else Rect(near.x0, local.y0, far.x1, local.y1))
    # the tail's drain rises on first metal to the pair's middle column, and the pair's drains
    # on local interconnect to the cascodes' sources
    half_metal = layers.metal1[0]
    x = column(pair, 2).cx
    if abs(x - drawn_tail.drain.cx) > 1e-6:
        raise LayoutError("the tail's drain pad and the pair's middle column do not line up")
    bottom = drawn_tail.drain
    top = layers.mcon(x, column(pair, 2).y0 + column(pair, 2).height / 3)
    d.box("met1", Rect(x - half_metal, bottom.y0, x + half_metal, top.y1))
    for index in (1, 3):
        low, high = column(pair, index), column(cascodes, index)
        d.box("li", Rect(low.x0, low.y1 - SLACK, low.x1, high.y0 + SLACK))

    # load gates: pads under the output columns, joined on first metal to the capacitors'
    # bars
    gate_pad_y = gate_pads_y + pad_height / 2
    gload_pads = []
    for index, column_index in ((0, 0), (3, 4)):
        x = column(cascodes, column_index).cx
        gate_pad(cascodes.gates[index], x, gate_pad_y)
        gload_pads.append(layers.mcon(x, gate_pad_y))
    bars = [capacitors[net].bar for net in ("OUTN", "OUTP")]
    for bar_ in bars:
        d.box("li", lengthen(bar_, y0=gate_pad_y - layers.contact / 2))
        gload_pads.append(layers.mcon(bar_.cx, gate_pad_y))
    gload = Rect(min(p.x0 for p in gload_pads), gate_pad_y - layers.metal1[1],
                 max(p.x1 for p in gload_pads), gate_pad_y + layers.metal1[1])
    d.box("met1", gload)

    # dump gates: a bar level with the load gates' pads, contacted between the drain risers
    # and dropping on local interconnect to a first via below
    dump = Rect(cascodes.gates[1].x0, gate_pads_y, cascodes.gates[2].x1, gate_pads_y + pad_height)
    d.box("poly", dump)
    for index in (1, 2):
        d.box("poly", lengthen(cascodes.gates[index], y0=dump.y1 - SLACK))
    pad, local = layers.poly_contact(dump.cx, gate_pad_y)
    pads.append(pad)
    d.box("li", Rect(local.x0, dummy_pad_y - layers.contact / 2, local.x1, local.y1))
    gdump_pad = layers.mcon(dump.cx, dummy_pad_y)

    # outputs: each output column bridges to its capacitor's gate contact, and carries a
    # first-metal pin at its top, on the channel edge
    outputs = {}
    for net, column_index in (("OUTN", 0), ("OUTP", -1)):
        drain = column(cascodes, column_index)
        cut = capacitors[net].cut
        d.box("li", Rect(min(drain.x0, cut.x0), cut.y0, max(drain.x1, cut.x1), cut.y1))
        d.box("li", lengthen(drain, y0=cut.y0, y1=cut.y1))
        outputs[net] = layers.mcon(drain.cx, drain.y1 - rule("mcon_size") / 2)

    nitride_cuts(d, pads)

    # pins: second-metal strips from the rail up to the load gates' pads, crossed by the
    # array's third-metal lines; VDD and GDUMP reach on to their contacts
    reaches = {"VDD": snap(column(cascodes, 2).y0 + layers.metal1[1]), "GDUMP": dummy_pad_y}
    pins = {}
    for net, place in PIN_PLACES.items():
        x = snap(middle + place * PIN_PITCH)
        top = reaches.get(net, gate_pad_y) + layers.metal2[1]
        pins[net] = Rect(x - PIN_WIDTH / 2, PIN_BOTTOM, x + PIN_WIDTH / 2, snap(top))
    # a first-metal tab up from the rail under the dump gate's pin, where the array ties the
    # pin to VSS for the cell that is never dumped
    tab_y = snap(PIN_BOTTOM + rule("met2_via1_enclosure_end") + rule("via1_size") / 2)
    half_x, half_y = layers.metal1
    x = pins["GDUMP"].cx
    d.box("met1", Rect(x - half_x, rail.y1 - SLACK, x + half_x, tab_y + half_y))

    def reach(net, pad, y):
        """First metal from a pad to its net's pin at height y, and the first via there."""
        x = pins[net].cx
        half_x, half_y = layers.metal1
        d.box("met1", Rect(min(pad.x0, x - half_x), y - half_y, max(pad.x1, x + half_x),
                           y + half_y))
        layers.via1(x, y, pad=False)

    reach("VTAIL", drawn_tail.gate, drawn_tail.gate.cy)
    for net, metal in input_pads.items():
        reach(net, metal, low_pad_y)
    reach("GDUMP", gdump_pad, dummy_pad_y)
    # VDD's contact sits low in its column, so that its pin ends well clear of the channel edge
    vdd = column(cascodes, 2)
    vdd_y = snap(vdd.y0 + layers.metal1[1])
    reach("VDD", layers.mcon(vdd.cx, vdd_y), vdd_y)
    reach("GLOAD", gload, gate_pad_y)

    # the channel edge lies on the highest conductor, and each output's pin reaches it
    edge = max(d.cell.dbbox_per_layer(d.layers[name]).top for name in ("poly", "li", "met1"))
    for net, pin in outputs.items():
        outputs[net] = Rect(pin.x0, pin.y0, pin.x1, snap(edge))
        d.box("met1", outputs[net])

    # pins and labels; the outputs and the rail carry theirs on first metal
    for net, pin in pins.items():
        d.box("met2", pin)
    for layer, found in (("met2", pins), ("met1", dict(outputs, VSS=rail))):
        for net, pin in found.items():
            d.box(f"{layer}_pin", pin)
            d.label(f"{layer}_label", net, pin.cx, pin.cy)
            d.label(f"{layer}_pin", net, pin.cx, pin.cy)
    pins.update(outputs)

    outline = Rect(0, 0, pitch, max(pin.y1 for pin in outputs.values()))
    return Unit(d, outline, pitch, pins, rail, rows, Rect(x - half_x, tab_y - half_y,
                                                          x + half_x, tab_y + half_y))


# today's unit, which ihp-sg13g2 still draws

def draw_row(kit, params, cell_name):
    """The unit in one row of seven devices, the compensation devices above the row and second
    metal tracks above and below it, inside its own guard ring."""
    d = Drawing(rules_for(kit), cell_name)

    # devices in one row
    devices = []
    x = 0.0
    for name, group, source, drain, gate in DEVICES:
        size = finger_size(params, group)
        # a trial drawing gives the device's reach left of its diffusion
        trial = mos_array(Drawing(d.rules, "trial"), name, "nmos", *size, 0, 0, source, drain,
                          gate)
        device = mos_array(d, name, "nmos", *size, x - trial.outline.x0, 0, source, drain, gate)
        devices.append(device)
        x = device.outline.x1 + DEVICE_GAP

    # compensation capacitors above the gaps
    placed = {device.name: device for device in devices}
    strap_clearance = (d.rule("via1_size") / 2 + d.rule("met1_via1_enclosure")
                       + d.rule("met1_space"))
    for name, group, source, drain, gate, (left_name, right_name) in COMPENSATION:
        left, right = placed[left_name], placed[right_name]
        size = finger_size(params, group)
        trial = mos_array(Drawing(d.rules, "trial"), name, "nmos", *size, 0, 0, source, drain,
                          gate, gate_below=True)
        x0 = d.snap((left.outline.x1 + right.outline.x0) / 2 - trial.outline.cx)
        y0 = d.snap(max(left.outline.y1, right.outline.y1) + DEVICE_GAP - trial.outline.y0)
        device = mos_array(d, name, "nmos", *size, x0, y0, source, drain, gate, gate_below=True)

        # the neighbours' gate straps rise past the capacitor's first metal
        metal = [terminal.metal for terminal in device.terminals]
        if (min(rect.x0 for rect in metal) < left.terminals[0].metal.cx + strap_clearance
                or max(rect.x1 for rect in metal)
                > right.terminals[0].metal.cx - strap_clearance):
            raise LayoutError(f"{name}: fingers of {size[0]:g} x {size[1]:g} um do not fit "
                              f"between the gate straps of {left_name} and {right_name}")
        devices.append(device)

    row = Rect(min(dev.outline.x0 for dev in devices), min(dev.outline.y0 for dev in devices),
               max(dev.outline.x1 for dev in devices), max(dev.outline.y1 for dev in devices))
    implant = d.rules.DEVICES["nmos"]["implant"]
    if implant:
        enclosure = d.rule("implant_diff_enclosure")
        d.box(implant, Rect(row.x0, min(dev.diffusion.y0 for dev in devices) - enclosure, row.x1,
                            max(dev.diffusion.y1 for dev in devices) + enclosure))

    # tracks on second metal
    tracks = {}
    for index, level in enumerate(LOWER_TRACKS):
        tracks.update((net, row.y0 - 0.8 - index * TRACK_PITCH) for net in level)
    for index, level in enumerate(UPPER_TRACKS):
        tracks.update((net, row.y1 + 0.8 + index * TRACK_PITCH) for net in level)

    # straps from each terminal to its track
    reach = {net: [] for net in tracks}
    for device in devices:
        for terminal in device.terminals:
            y = tracks[terminal.net]
            metal = terminal.metal
            half = d.rule("via1_size") / 2 + d.rule("met1_via1_enclosure")
            strap = (Rect(metal.cx - half, y, metal.cx + half, metal.y1) if y < metal.y0
                     else Rect(metal.cx - half, metal.y0, metal.cx + half, y))
            d.box("met1", strap)
            via_stack(d, metal.cx, y, "met1", "met2")
            reach[terminal.net].append(metal.cx)

    # guard ring around devices and tracks
    inner = Rect(row.x0 - RING_CLEARANCE, min(tracks.values()) - TRACK_WIDTH / 2 - RING_CLEARANCE,
                 row.x1 + RING_CLEARANCE, max(tracks.values()) + TRACK_WIDTH / 2 + RING_CLEARANCE)
    outer = guard_ring(d, inner, RING_WIDTH)
    ring_centres = (inner.x0 - RING_WIDTH / 2, inner.x1 + RING_WIDTH / 2)
    reach["VSS"].extend(ring_centres)
    for x in ring_centres:
        via_stack(d, x, tracks["VSS"], "met1", "met2")

    # track metal and port labels
    pins = {}
    pad = d.rule("via1_size") / 2 + d.rule("met2_via1_enclosure_end")
    for net, y in tracks.items():
        left, right = min(reach[net]) - pad, max(reach[net]) + pad
        short = d.rule("met2_area") / TRACK_WIDTH - (right - left)
        if short > 0:
            left, right = left - d.snap(short / 2 + 0.005), right + d.snap(short / 2 + 0.005)
        track = Rect(left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        d.box("met2", track)
        if net in PORTS:
            pins[net] = track
            d.box("met2_pin", track)
            d.label("met2_label", net, track.x0 + 0.2, y)
            d.label("met2_pin", net, track.x0 + 0.2, y)

    return Unit(d, outer, outer.width, pins, outer)


# dummies beside the unit

def dummy_strip(layers, width, length, x0, y0, count=2, wide=None):
    """Fingers on one diffusion with every column and gate on VSS, the gates joined by a bar
    above and contacted to a column, its columns as `strip` draws them. Returns the strip and
    its local interconnect."""
    d = layers.d
    found = strip(layers, width, [length] * count, ["VSS"] * (count + 1), ["VSS"] * count,
                  x0, y0, wide)
    pad_height = layers.contact + 2 * d.rule("poly_contact_enclosure_end")
    clear = max(d.rule("poly_contact_diff_space"),
                2 * layers.li_end + d.rule("li_space") - d.rule("diff_contact_enclosure_end"))
    bar = Rect(found.gates[0].x0, d.snap(found.diffusion.y1 + clear - d.rule(
        "poly_contact_enclosure_end")), found.gates[-1].x1, 0)
    bar.y1 = bar.y0 + pad_height
    d.box("poly", bar)
    for gate in found.gates:
        d.box("poly", Rect(gate.x0, gate.y1 - SLACK, gate.x1, bar.y0 + SLACK))
    pad, local = layers.poly_contact(found.gates[0].cx, bar.cy)
    every = [column for _, column in found.columns]
    joined = Rect(every[0].x0, local.y0, every[-1].x1, local.y1)
    d.box("li", joined)
    for column in every:
        d.box("li", Rect(column.x0, column.y0, column.x1, joined.y1))
    npc = d.rule("npc_poly_contact_enclosure") - d.rule("poly_contact_enclosure")
    d.box("npc", Rect(min(bar.x0, pad.x0), bar.y0, max(bar.x1, pad.x1), bar.y1).grown(
        max(npc, 0), d.rule("npc_poly_contact_enclosure") - d.rule("poly_contact_enclosure_end")))
    return found, joined


# The compensation device's dummy in the edge strip is one finger, which keeps the diffusion
# spacing to the cascodes' dummy beside it.
EDGE_FINGERS = {"compensation": 1}


def edge_strip(kit, params, unit, cell_name="vga_unit_edge"):
    """The dummy column beside a unit's left edge, whose right edge abuts the unit: dummy
    fingers of the pair, the cascodes and the compensation devices, each mirrored from the
    unit's own row about the shared edge, on VSS, over the unit's rail. The tail has the tail
    array's edge strips of its own, so the rail ends where the unit's begins."""
    d = Drawing(rules_for(kit), cell_name)
    layers = Layers(d)
    rule = d.rule
    sizes = {group: finger_size(params, group)
             for group in ("tail", "pair", "cascode", "compensation")}
    places = {"pair": "pair", "cascode": "cascode", "compensation": "compensation_n"}
    straps = []
    left = 0.0
    for group, name in places.items():
        width, length, _ = sizes[group]
        row = unit.rows[name]
        count = EDGE_FINGERS.get(group, 2)
        trial = strip(Layers(Drawing(d.rules, "trial")), d.snap(width), [length] * count,
                      ["VSS"] * (count + 1), ["VSS"] * count, 0, 0)
        x0 = d.snap(-row.diffusion.x0 - trial.diffusion.width)
        y0 = row.diffusion.y0 if group != "compensation" else row.diffusion.y1 - d.snap(width)
        found, joined = dummy_strip(layers, d.snap(width), length, x0, y0, count)
        straps.append(joined)
        left = min(left, found.diffusion.x0)

    # a first-metal strap on VSS from the rail up past every strip's contacts
    half = layers.metal1[0]
    strap_x = d.snap(left - rule("li_space") - half)
    taken = []
    for joined in straps:
        d.box("li", Rect(strap_x - rule("mcon_size") / 2, joined.y0, joined.x0, joined.y1))
        if all(abs(joined.cy - y) > 2 * layers.metal1[1] for y in taken):
            layers.mcon(strap_x, joined.cy)
            taken.append(joined.cy)
    top = max(joined.y1 for joined in straps)
    d.box("met1", Rect(strap_x - half, unit.rail.y0, strap_x + half, top))
    edge = d.snap(strap_x - half - rule("diff_space"))
    rail = Rect(edge, unit.rail.y0, unit.rail.x0, unit.rail.y1)
    tap_rail(d, layers, rail)
    tail = unit.rows["tail"].diffusion
    enclosure = rule("implant_diff_enclosure")
    d.box(d.rules.DEVICES["nmos"]["implant"],
          Rect(edge, tail.y0 - enclosure, 0,
               max(r.diffusion.y1 for r in unit.rows.values()) + enclosure))
    box = d.cell.dbbox()
    return d, Rect(edge, min(box.bottom, unit.outline.y0), 0, max(box.top, unit.outline.y1))


# the outputs' own wiring, read from an extracted netlist

VALUE = re.compile(r"^([-+0-9.eE]+)([fpnua]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def capacitors(path, nets=OUTPUTS):
    """The extracted netlist's capacitors, each as its two nets and its farads. Refused when a
    capacitor cannot be read or when the extracted cell has no port of `nets`."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no extracted netlist")
    found = []
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            seen.update(words[2:])
        if not words or not words[0][:1].upper() == "C":
            continue
        value = VALUE.match(words[3]) if len(words) >= 4 else None
        if value is None:
            raise LayoutError(f"{path}:{number}: cannot read a capacitor in '{line.strip()}'")
        found.append((words[1], words[2], float(value.group(1)) * SCALE[value.group(2)]))
    absent = [net for net in nets if net not in seen]
    if absent:
        raise LayoutError(f"{path}: the extracted cell has no port {', '.join(absent)}")
    return found


def output_wiring(path, nets=OUTPUTS):
    """Each net's wiring capacitance in farads: the sum of the extracted netlist's capacitors
    that touch it."""
    found = dict.fromkeys(nets, 0.0)
    for first, second, farads in capacitors(path, nets):
        for net in {first, second} & set(nets):
            found[net] += farads
    return found


def check_output_wiring(found, limit=OUTPUT_WIRING_LIMIT):
    """Refuse an output whose own wiring exceeds the limit."""
    for net, farads in sorted(found.items()):
        if not farads <= limit * (1 + 1e-9):
            raise LayoutError(f"{net} carries {farads * 1e15:.3f} fF of wiring, more than "
                              f"{limit * 1e15:.2f} fF")
    return found
