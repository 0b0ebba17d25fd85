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


def load_limit(spec):
    """The most load that each output may put on the pole, in farads."""
    limit = spec.get("output_load_ff")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not limit > 0:
        raise ReportError(f"the specification gives no positive output_load_ff, but {limit!r}")
    return limit * 1e-15


def output_loads(elements):
    """Each output's load on the pole in farads: its capacitance to everything else, and its
    part to the other output once more, because the two outputs swing in opposite senses. Each
    as the load, the total, the mutual part and the parts by net."""
    found = {}
    for net in OUTPUTS:
        total, parts = net_wiring(elements, net)
        mutual = parts.get(OUTPUTS[1 - OUTPUTS.index(net)], 0.0)
        found[net] = (total + mutual, total, mutual, parts)
    return found


def wiring(kit, root, cell, spec_path, netlist=None):
    """Each output's extracted load on the pole beside sizing's allowance and the limit, printed
    as a table. Returns 1 when a load exceeds the limit."""
    spec = read_spec(Path(root) / spec_path, kit)
    limit = load_limit(spec)
    allowance = wiring_allowance(spec["kit"][kit.name], sum(spec["counts"]))
    path = Path(netlist) if netlist else extracted_path(root, kit, cell)
    loads = output_loads(capacitors(path))
    print(f"{cell} on {kit.name}, from {path}")
    print("| net | to everything else | to the other output | load on the pole | "
          "largest other part | allowance of sizing | limit |")
    print("|---|---|---|---|---|---|---|")
    over = []
    for net, (load, total, mutual, parts) in loads.items():
        other = OUTPUTS[1 - OUTPUTS.index(net)]
        others = [name for name in parts if name != other]
        largest = (f"{parts[max(others, key=parts.get)] * 1e15:.2f} fF to "
                   f"{max(others, key=parts.get)}" if others else "none")
        print(f"| {net} | {total * 1e15:.2f} fF | {mutual * 1e15:.2f} fF | "
              f"{load * 1e15:.2f} fF | {largest} | {allowance * 1e15:.2f} fF | "
              f"{limit * 1e15:.2f} fF |")
        if not load <= limit * (1 + 1e-9):
            over.append(f"{net} puts {load * 1e15:.2f} fF on the pole")
    if over:
        print(f"over the limit of {limit * 1e15:.2f} fF a side: {'; '.join(over)}")
        return 1
    print(f"both outputs within the limit of {limit * 1e15:.2f} fF a side")
    return 0


FLOORPLAN = ("wire_run_um", "wire_spine_um", "wire_drops_um")
FLOORPLAN_TOLERANCE = 0.10


def floorplan_rows(own, drawn):
    """Each floorplan figure of the specification against the drawn block: name, specified,
    drawn, relative distance, and whether it lies within tolerance. A part that the block does
    not draw, such as a spine, is drawn as zero and holds only where the specification gives
    zero too."""
    rows = []
    for name in FLOORPLAN:
        if name not in drawn:
            raise ReportError(f"the drawn block gives no {name}")
        if not drawn[name] >= 0 or drawn[name] == float("inf"):
            raise ReportError(f"the drawn block gives {name} = {drawn[name]!r}")
        if drawn[name] > 0:
            distance = own[name] / drawn[name] - 1
        else:
            distance = 0.0 if own[name] == 0 else float("inf")
        rows.append((name, own[name], drawn[name], distance,
                     abs(distance) <= FLOORPLAN_TOLERANCE))
    return rows
