"""Layout of the fine stage's unit cell: the pair, its tail, the four switched cascodes and the
two compensation capacitors."""
import importlib

from .primitives import Drawing, LayoutError, Rect, guard_ring, mos_array, via_stack

PORTS = ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "VTAIL", "GLOAD", "GDUMP"]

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


def rules_for(kit):
    return importlib.import_module(f"vastra.layout.rules_{kit.file_name}")


def finger_size(params, group):
    """Width of one finger, length and finger count of a size group."""
    fingers = int(params[f"{group}_nf"])
    return params[f"{group}_w"] / fingers, params[f"{group}_l"], fingers


def draw(kit, params, cell_name="vga_unit"):
    """Draw the unit cell from its sizes and return the drawing."""
    d = Drawing(rules_for(kit), cell_name)

    # sizes of every group
    groups = dict.fromkeys(entry[1] for entry in DEVICES + COMPENSATION)
    missing = [f"{group}_{size}" for group in groups for size in ("w", "l", "nf")
               if f"{group}_{size}" not in params]
    if missing:
        raise LayoutError(f"the sizes of {cell_name} on {kit.name} hold no {', '.join(missing)}")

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
    guard_ring(d, inner, RING_WIDTH)
    ring_centres = (inner.x0 - RING_WIDTH / 2, inner.x1 + RING_WIDTH / 2)
    reach["VSS"].extend(ring_centres)
    for x in ring_centres:
        via_stack(d, x, tracks["VSS"], "met1", "met2")

    # track metal and port labels
    pad = d.rule("via1_size") / 2 + d.rule("met2_via1_enclosure_end")
    for net, y in tracks.items():
        left, right = min(reach[net]) - pad, max(reach[net]) + pad
        short = d.rule("met2_area") / TRACK_WIDTH - (right - left)
        if short > 0:
            left, right = left - d.snap(short / 2 + 0.005), right + d.snap(short / 2 + 0.005)
        track = Rect(left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        d.box("met2", track)
        if net in PORTS:
            d.box("met2_pin", track)
            d.label("met2_label", net, track.x0 + 0.2, y)
            d.label("met2_pin", net, track.x0 + 0.2, y)

    return d
