"""The n-well of a group of PMOS devices, with the n-tap ring that biases it.

NMOS groups take the substrate ring that guard_ring draws.
"""
import math
from dataclasses import dataclass

import klayout.db as kdb

from .primitives import LayoutError, Rect, guard_ring, local_levels

NEEDED_RULES = ("nwell_ntap_enclosure", "implant_opposite_space", "tap_contact_enclosure_end")


@dataclass
class WellRing:
    inner: Rect
    outer: Rect
    well: Rect


def least_clearance(d):
    """The least gap between the devices' outlines and the ring's inner edge.

    A device's outline holds its implant, whose edge lies the implant's enclosure outside its
    diffusion, and its gate metal.
    """
    conductors = [level for level, _ in local_levels(d)] + ["met1"]
    return max([d.rule("implant_opposite_space"), d.rule("implant_diff_enclosure"),
                d.rule("diff_space") - d.rule("implant_diff_enclosure")]
               + [d.rule(f"{level}_space") for level in conductors])


def least_ring_width(d):
    return d.rule("contact_size") + 2 * d.rule("tap_contact_enclosure_end")


def well_ring(d, devices, ring_width=None, clearance=None):
    """An n-well over PMOS `devices`, drawn by mos_array, with a contacted n-tap ring inside it.

    The ring keeps `clearance` from the devices' outlines and is `ring_width` wide; both default
    to the least that the kit's rules allow.
    """
    missing = [name for name in NEEDED_RULES if name not in d.rules.RULES]
    if not hasattr(d.rules, "NTAP_IMPLANT"):
        missing.append("NTAP_IMPLANT")
    if missing:
        raise LayoutError(f"no n-tap ring is drawn on this kit: its rules table "
                          f"{d.rules.__name__} holds no {', '.join(missing)}")
    if not devices:
        raise LayoutError("an n-well ring needs at least one device")
    others = [device.name for device in devices if device.kind != "pmos"]
    if others:
        raise LayoutError(f"an n-well ring holds PMOS devices only, not {', '.join(others)}")

    least = least_clearance(d)
    clearance = least if clearance is None else clearance
    if clearance < least - 1e-9:
        raise LayoutError(f"ring clearance {clearance:g} um is below the kit's least "
                          f"{least:g} um")
    least = least_ring_width(d)
    ring_width = least if ring_width is None else ring_width
    if ring_width < least - 1e-9:
        raise LayoutError(f"ring width {ring_width:g} um is below the {least:g} um that a "
                          f"contacted tap needs")

    # ring on the grid, outside the clearance
    grid = d.rules.GRID

    def down(value):
        return round(math.floor(value / grid + 1e-6) * grid, 6)

    def up(value):
        return round(math.ceil(value / grid - 1e-6) * grid, 6)

    inner = Rect(down(min(device.outline.x0 for device in devices) - clearance),
                 down(min(device.outline.y0 for device in devices) - clearance),
                 up(max(device.outline.x1 for device in devices) + clearance),
                 up(max(device.outline.y1 for device in devices) + clearance))
    outer = guard_ring(d, inner, d.snap(ring_width), well=True)

    # well
    well = outer.grown(d.rule("nwell_ntap_enclosure"))
    d.box("nwell", well)
    return WellRing(inner, outer, well)


def ring_closed(path, layer, area):
    """Whether the shapes on `layer` (GDS layer and datatype) of a GDS file's top cell close
    around `area`, a Rect in um."""
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return False
    drawn = kdb.Region(layout.top_cell().begin_shapes_rec(index))
    scale = 1 / layout.dbu
    probe = kdb.Region(kdb.Box(round(area.x0 * scale), round(area.y0 * scale),
                               round(area.x1 * scale), round(area.y1 * scale)))
    return (probe - drawn.merged().holes()).is_empty()
