"""Figures read from signoff's extracted netlists, beside what sizing assumed."""
from pathlib import Path

from .layout import vga_unit
from .layout.primitives import LayoutError
from .size import read_spec, wiring_allowance

OUTPUTS = tuple(vga_unit.OUTPUTS)


class ReportError(Exception):
    """A missing or unreadable extracted netlist, or a net that it does not hold."""


def extracted_path(root, kit, cell):
    return Path(root) / "build" / "signoff" / f"vga_fine_{kit.file_name}" / "netlists" / \
        f"{cell}.spice"


def capacitors(path):
    """Every capacitor of an extracted cell, as its two nets and farads."""
    try:
        return vga_unit.capacitors(path, OUTPUTS)
    except LayoutError as error:
        raise ReportError(str(error)) from None


def net_wiring(elements, net):
    """A net's capacitance to everything else, and its part to each other net."""
    parts = {}
    for first, second, farads in elements:
        if net in (first, second) and first != second:
            other = second if first == net else first
            parts[other] = parts.get(other, 0.0) + farads
    if not parts:
        raise ReportError(f"the extracted netlist holds no capacitor on {net}")
    return sum(parts.values()), parts


def wiring(kit, root, cell, spec_path, netlist=None):
    """Each output's extracted wiring beside the allowance of sizing, printed as a table."""
    spec = read_spec(Path(root) / spec_path, kit)
    allowance = wiring_allowance(spec["kit"][kit.name], sum(spec["counts"]))
    path = Path(netlist) if netlist else extracted_path(root, kit, cell)
    elements = capacitors(path)
    print(f"{cell} on {kit.name}, from {path}")
    print("| net | to everything else | to the other output | load on the pole | "
          "largest other part | allowance of sizing |")
    print("|---|---|---|---|---|---|")

    # the outputs swing in opposite senses, so the pole sees their mutual part twice
    for net in OUTPUTS:
        total, parts = net_wiring(elements, net)
        other = OUTPUTS[1 - OUTPUTS.index(net)]
        mutual = parts.get(other, 0.0)
        largest = max((name for name in parts if name != other), key=parts.get)
        print(f"| {net} | {total * 1e15:.2f} fF | {mutual * 1e15:.2f} fF | "
              f"{(total + mutual) * 1e15:.2f} fF | {parts[largest] * 1e15:.2f} fF to {largest} | "
              f"{allowance * 1e15:.2f} fF |")
    return 0


FLOORPLAN = ("wire_run_um", "wire_spine_um", "wire_drops_um")
FLOORPLAN_TOLERANCE = 0.10


def floorplan_rows(own, drawn):
    """Each floorplan figure of the specification against the drawn array: name, specified,
    drawn, relative distance, and whether it lies within tolerance."""
    rows = []
    for name in FLOORPLAN:
        if name not in drawn:
            raise ReportError(f"the drawn array gives no {name}")
        if not drawn[name] > 0:
            raise ReportError(f"the drawn array gives {name} = {drawn[name]!r}")
        distance = own[name] / drawn[name] - 1
        rows.append((name, own[name], drawn[name], distance,
                     abs(distance) <= FLOORPLAN_TOLERANCE))
    return rows
