"""The MOS capacitor: an NMOS whose source and drain form one plate and whose gate the other."""
from .primitives import Device, LayoutError, Rect, Terminal, mos_array


def mos_capacitor(d, name, width, length, fingers, x0, y0, plate="PLATE", gate="GATE"):
    """An NMOS of total `width` in `fingers` gates of `length`, its diffusion's lower left
    corner at (x0, y0).

    Every diffusion column is tied to a first-metal strap below the diffusion, which is the
    plate's terminal. The gate's terminal is the contact bar above the diffusion.
    """
    if fingers < 1 or int(fingers) != fingers:
        raise LayoutError(f"{name}: finger count {fingers} is not a positive integer")
    finger = width / fingers
    if abs(d.snap(finger) - finger) > 1e-9:
        raise LayoutError(f"{name}: a width of {width:g} um in {fingers} fingers gives "
                          f"fingers {finger:g} um wide, off the kit's {d.rules.GRID} um grid")
    device = mos_array(d, name, "nmos", d.snap(finger), length, fingers, x0, y0, plate, plate,
                       gate)

    # plate strap under the diffusion
    columns = [terminal.metal for terminal in device.terminals[1:]]
    height = d.rule("via1_size") + 2 * d.rule("met1_via1_enclosure_end")
    strap = Rect(columns[0].x0, device.outline.y0 - height, columns[-1].x1, device.outline.y0)
    d.box("met1", strap)
    for column in columns:
        d.box("met1", Rect(column.x0, strap.y1 - d.rule("met1_width"), column.x1, column.y0))

    outline = Rect(device.outline.x0, strap.y0, device.outline.x1, device.outline.y1)
    return Device(name, "nmos", device.width, length, fingers, device.diffusion, outline,
                  [device.terminals[0], Terminal(plate, strap)])
