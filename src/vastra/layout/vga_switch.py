"""Layout of a cell's cascode-gate switch: two inverters on VCAS, the first driving GLOAD from
the code bit B and the second driving GDUMP from GLOAD.

The NMOS stand in a substrate ring and the PMOS in an n-tap ring, so that the cell meets the
kit's latch-up rules standing alone.
"""
from dataclasses import replace

from .nwell import least_clearance, least_ring_width, well_ring
from .primitives import Drawing, LayoutError, Rect, guard_ring, mos_array, via_stack
from .vga_unit import finger_size, rules_for

PORTS = ["B", "GLOAD", "GDUMP", "VCAS", "VSS"]
INPUTS = ["B"]
OUTPUTS = ["GLOAD", "GDUMP"]
SUPPLIES = {"nmos": "VSS", "pmos": "VCAS"}

# name, kind, size group, drain, gate, from left to right. The second inverter stands on either
# side of the gap between the rings, where its gate track joins GLOAD's drain track.
DEVICES = [
    ("MLN", "nmos", "inverter_nmos", "GLOAD", "B"),
    ("MDN", "nmos", "inverter_nmos", "GDUMP", "GLOAD"),
    ("MDP", "pmos", "inverter_pmos", "GDUMP", "GLOAD"),
    ("MLP", "pmos", "inverter_pmos", "GLOAD", "B"),
]
# second-metal tracks from the row outward: gates strap up, drains down, sources to their ring
UPPER_TRACKS = ["GLOAD", "B"]
LOWER_TRACKS = ["GLOAD", "GDUMP"]

TRACK_WIDTH = 0.3
# The rules table holds no spacing of a p-tap to the n-well, so the gap between the substrate
# ring and the n-well is a placement choice that the kit's DRC checks.
RING_GAP = 0.3


def draw(kit, params, cell_name="vga_switch"):
    """Draw the switch from its sizes and return the drawing."""
    d = Drawing(rules_for(kit), cell_name)

    # sizes
    groups = dict.fromkeys(entry[2] for entry in DEVICES)
    missing = [f"{group}_{size}" for group in groups for size in ("w", "l", "nf")
               if f"{group}_{size}" not in params]
    if missing:
        raise LayoutError(f"the sizes of {cell_name} on {kit.name} hold no {', '.join(missing)}")

    clearance = least_clearance(d)
    ring_width = least_ring_width(d)
    device_gap = max(d.rule("poly_space"), d.rule("li_space"), d.rule("met1_space"))

    # devices in one row, the PMOS past the substrate ring, the gap and the n-well's edge
    devices = []
    x = 0.0
    for name, kind, group, drain, gate in DEVICES:
        if devices and devices[-1].kind != kind:
            x = (devices[-1].outline.x1 + 2 * (clearance + ring_width) + RING_GAP
                 + d.rule("nwell_ntap_enclosure"))
        size = finger_size(params, group)
        trial = mos_array(Drawing(d.rules, "trial"), name, kind, *size, 0, 0, SUPPLIES[kind],
                          drain, gate)
        device = mos_array(d, name, kind, *size, d.snap(x - trial.outline.x0), 0,
                           SUPPLIES[kind], drain, gate)
        devices.append(device)
        x = device.outline.x1 + device_gap
    rows = {kind: [device for device in devices if device.kind == kind] for kind in SUPPLIES}

    # one implant over each row
    enclosure = d.rule("implant_diff_enclosure")
    for kind, row in rows.items():
        d.box(d.rules.DEVICES[kind]["implant"],
              Rect(row[0].diffusion.x0, min(device.diffusion.y0 for device in row),
                   row[-1].diffusion.x1, max(device.diffusion.y1 for device in row))
              .grown(enclosure))

    # track levels, clear of the row by a via's first metal and its spacing
    pad = d.rule("via1_size") / 2 + d.rule("met1_via1_enclosure_end")
    offset = d.snap(d.rule("met1_space") + pad)
    pitch = d.snap(TRACK_WIDTH + d.rule("met2_space"))
    low = min(device.outline.y0 for device in devices)
    high = max(device.outline.y1 for device in devices)
    lower = {net: low - offset - index * pitch for index, net in enumerate(LOWER_TRACKS)}
    upper = {net: high + offset + index * pitch for index, net in enumerate(UPPER_TRACKS)}
    band_y0 = d.snap(min(lower.values()) - pad)
    band_y1 = d.snap(max(upper.values()) + pad)

    # rings around each row and its via pads
    nmos = rows["nmos"]
    substrate = guard_ring(d, Rect(nmos[0].outline.x0 - clearance, band_y0 - clearance,
                                   nmos[-1].outline.x1 + clearance, band_y1 + clearance),
                           ring_width)
    # the n-tap ring must hold the PMOS and their via pads, so the outlines that it clears are
    # stretched over the tracks
    stretched = [replace(device, outline=Rect(device.outline.x0, band_y0, device.outline.x1,
                                              band_y1)) for device in rows["pmos"]]
    well = well_ring(d, stretched, ring_width, clearance)
    rings = {"nmos": substrate, "pmos": well.outer}

    # straps: gates up to their track, drains down to theirs, sources down into the ring
    half = d.rule("via1_size") / 2 + d.rule("met1_via1_enclosure")
    reach = {(level, net): [] for level, tracks in (("upper", upper), ("lower", lower))
             for net in tracks}
    for device in devices:
        gate, *columns = device.terminals
        ends = [(gate, "upper", upper[gate.net])]
        for column in columns:
            if column.net == SUPPLIES[device.kind]:
                ends.append((column, None, rings[device.kind].y0))
            else:
                ends.append((column, "lower", lower[column.net]))
        for terminal, level, y in ends:
            metal = terminal.metal
            d.box("met1", Rect(metal.cx - half, min(y, metal.y0), metal.cx + half,
                               max(y, metal.y1)))
            if level:
                via_stack(d, metal.cx, y, "met1", "met2")
                reach[level, terminal.net].append(metal.cx)

    # GLOAD's two tracks joined between the rings; the ports reach the cell's edges
    link = (substrate.x1 + well.well.x0) / 2
    reach["upper", "GLOAD"].append(link)
    reach["lower", "GLOAD"].append(link)
    d.box("met2", Rect(link - TRACK_WIDTH / 2, lower["GLOAD"] - TRACK_WIDTH / 2,
                       link + TRACK_WIDTH / 2, upper["GLOAD"] + TRACK_WIDTH / 2))
    ports = {("upper", "B"): substrate.x0, ("lower", "GLOAD"): well.outer.x1,
             ("lower", "GDUMP"): well.outer.x1}

    # track metal and port labels
    pad = d.rule("via1_size") / 2 + d.rule("met2_via1_enclosure_end")
    for (level, net), xs in reach.items():
        y = (upper if level == "upper" else lower)[net]
        track = Rect(min(xs) - pad, y - TRACK_WIDTH / 2, max(xs) + pad, y + TRACK_WIDTH / 2)
        if (level, net) in ports:
            edge = ports[level, net]
            track = Rect(min(track.x0, edge), track.y0, max(track.x1, edge), track.y1)
        d.box("met2", track)
        if (level, net) in ports:
            x = track.x0 + 0.2 if net in INPUTS else track.x1 - 0.2
            d.box("met2_pin", track)
            d.label("met2_label", net, x, y)
            d.label("met2_pin", net, x, y)

    # supplies on the rings' outer sides
    for net, side in (("VSS", Rect(substrate.x0, substrate.y0, substrate.x0 + ring_width,
                                   substrate.y1)),
                      ("VCAS", Rect(well.outer.x1 - ring_width, well.outer.y0, well.outer.x1,
                                    well.outer.y1))):
        d.box("met1_pin", side)
        d.label("met1_label", net, side.cx, side.cy)
        d.label("met1_pin", net, side.cx, side.cy)

    return d
