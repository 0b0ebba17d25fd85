"""Layout of one unit's tail alone: the tail row that the unit draws, over its substrate-tap rail."""
from dataclasses import dataclass

from . import vga_unit
from .primitives import Drawing, LayoutError, Rect
from .vga_unit import Layers, tail_row

PORTS = ["CS", "VTAIL", "VSS"]
SIZES = ["tail_w", "tail_l", "tail_nf"]


@dataclass
class Tail:
    """A drawn tail. Its outline spans one pitch of the tail array, from the bottom of its rail
    to its highest conductor; `pins` holds the first-metal pins of its three ports."""
    drawing: Drawing
    outline: Rect
    pitch: float
    rail: Rect
    row: object
    pins: dict


def tail_size(kit, params, cell_name):
    missing = [name for name in SIZES if name not in params]
    if missing:
        raise LayoutError(f"the sizes of {cell_name} on {kit.name} hold no {', '.join(missing)}")
    size = vga_unit.finger_size(params, "tail")
    vga_unit.check_sizes(vga_unit.rules_for(kit), {"tail": size})
    return size


def pitch_of(layers, size):
    """The tail array's pitch: the tail's diffusion and the gap to its neighbour's, which is the
    edge strips' width and gap too."""
    trial = Layers(Drawing(layers.d.rules, "trial"))
    drawn = tail_row(trial, size, 0, Rect(0, 0, 1, vga_unit.RAIL_HEIGHT))
    return layers.d.snap(drawn.strip.diffusion.width + vga_unit.TAIL_GAP)


def draw(kit, params, cell_name="vga_tail"):
    """Draw the tail from its sizes and return the drawing."""
    return build(kit, params, cell_name).drawing


def build(kit, params, cell_name="vga_tail", labels=True):
    """Draw the tail centred on one pitch of the tail array, over a rail that spans the pitch,
    so that tails placed side by side join their rails and implants. Without `labels` the pins
    are drawn unlabelled, for the tail array to place."""
    if vga_unit.FLOORPLANS.get(kit.name) != "columns":
        raise LayoutError(f"{cell_name} is drawn from the unit's tail row, which {kit.name} does "
                          f"not draw yet")
    size = tail_size(kit, params, cell_name)
    d = Drawing(vga_unit.rules_for(kit), cell_name)
    layers = Layers(d)
    rule = d.rule
    pitch = pitch_of(layers, size)

    rail = Rect(0, 0, pitch, vga_unit.RAIL_HEIGHT)
    vga_unit.tap_rail(d, layers, rail)
    row = tail_row(layers, size, pitch / 2, rail)
    vga_unit.nitride_cuts(d, row.pads)
    enclosure = rule("implant_diff_enclosure")
    diffusion = row.strip.diffusion
    d.box(d.rules.DEVICES["nmos"]["implant"],
          Rect(0, diffusion.y0 - enclosure, pitch, diffusion.y1 + enclosure))

    pins = {"CS": row.drain, "VTAIL": row.gate, "VSS": rail}
    if labels:
        for net, pin in pins.items():
            d.box("met1_pin", pin)
            d.label("met1_label", net, pin.cx, pin.cy)
            d.label("met1_pin", net, pin.cx, pin.cy)
    top = max(d.cell.dbbox_per_layer(d.layers[name]).top for name in ("poly", "li", "met1"))
    return Tail(d, Rect(0, 0, pitch, top), pitch, rail, row, pins)
