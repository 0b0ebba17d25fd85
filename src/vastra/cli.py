"""The `vastra` command."""
import argparse
import importlib
import sys
from pathlib import Path

from .kits import KITS, KitError, get_kit
from .layout.primitives import LayoutError
from .lut import TableError
from .mismatch import MismatchError
from .resistor import ResistorError
from .size import SizingError
from .verify import VerifyError
from .params import ParamError, read_params
from .report import ReportError
from .specification import SpecificationError, read_corners
from .topology import TopologyError, first_difference, read_netlist, sources

BLOCKS = {"vga-unit": "vga_unit", "vga-tail": "vga_tail", "vga-core-array": "vga_core_array",
          "vga-tail-array": "vga_tail_array", "vga-switch": "vga_switch", "vga-bias": "vga_bias"}
# the sizes files in cells/KIT/ that each block's layout reads
SIZES = {"vga-unit": ("vga_core", "vga_tail"), "vga-tail": ("vga_tail",),
         "vga-core-array": ("vga_core", "vga_counts"), "vga-tail-array": ("vga_tail", "vga_counts"),
         "vga-switch": ("vga_switch",), "vga-bias": ("vga_bias",)}
# the blocks that each kit draws so far
DRAWN = {"sky130A": ("vga-tail", "vga-unit", "vga-core-array", "vga-tail-array", "vga-switch",
                     "vga-bias"),
         "ihp-sg13g2": ("vga-unit",)}
SIZED = ("vga-fine",)


def layout(args):
    kit = get_kit(args.kit)
    cell, drawing = draw_block(args.root, kit, args.block)
    out = Path(args.root) / "build" / kit.file_name / "gds" / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(out)
    print(f"wrote {out}")
    return 0


def draw_block(root, kit, block):
    """A block's cell name and its drawing from the committed sizes."""
    if block not in BLOCKS:
        raise LayoutError(f"unknown block '{block}': the blocks are {', '.join(BLOCKS)}")
    if block not in DRAWN[kit.name]:
        raise LayoutError(f"{block} is not drawn on {kit.name} yet: the blocks drawn there "
                          f"are {', '.join(DRAWN[kit.name])}")
    cell = BLOCKS[block]

    # each block's module is imported only to draw it, so that one still being written stops
    # no other block
    name = f"{__package__}.layout.{cell}"
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        raise LayoutError(f"{block} has no layout module yet: {name} is missing") from None
    params = block_sizes(root, kit, block)
    if block == "vga-tail-array":
        # the common-source lines are drawn for the largest unit current that sizing may choose
        return cell, module.draw(kit, params, cell, module.allowed_unit_current(root, kit))
    return cell, module.draw(kit, params, cell)


def block_sizes(root, kit, block):
    """The sizes that a block's layout reads, from its sizes files in cells/KIT/. A name that two
    files give is refused, because the layout could take either."""
    sizes, given = {}, {}
    for name in SIZES[block]:
        path = Path(root) / "cells" / kit.file_name / f"{name}.param"
        for key, value in read_params(path).items():
            if key in sizes:
                raise ParamError(f"{path}: {key} is given in {given[key]} too")
            sizes[key], given[key] = value, path
    return sizes


def table(args):
    from . import lut

    kit = get_kit(args.kit)
    # every name is checked before any table is built, so a wrong one writes nothing
    device, corners = lut.plan(kit, args.device, args.l, args.root, args.corner)
    if args.jobs is not None and args.jobs < 1:
        raise TableError(f"--jobs {args.jobs}: give at least one job")

    failed = []
    for corner, path, error in lut.build_corners(kit, device, args.l, corners, args.jobs,
                                                 root=args.root, width=args.w, fingers=args.nf):
        if error is None:
            print(f"wrote {path}", flush=True)
            continue
        failed.append(lut.table_path(args.root, kit, device, args.l, corner).stem)
        print(f"vastra: table {failed[-1]} failed: {error}", file=sys.stderr, flush=True)
    if failed and len(corners) > 1:
        print(f"vastra: {len(failed)} of {len(corners)} tables failed: {', '.join(failed)}",
              file=sys.stderr)
    return 2 if failed else 0


def sized_block(args, error):
    """The kit of a command on a sized block, or the error that names the blocks."""
    kit = get_kit(args.kit)
    if args.block not in SIZED:
        raise error(f"unknown block '{args.block}': the blocks are {', '.join(SIZED)}")
    return kit


def sizing(args):
    from . import size

    kit = sized_block(args, size.SizingError)
    if args.tables:
        spec = size.read_spec(Path(args.root) / args.spec, kit)
        corners = read_corners(args.root, kit)
        for device, length, corner in size.required_tables(kit, spec, corners):
            print(f"{device}:{length:g}:{corner}")
        return 0
    run = size.Run(kit, Path(args.root) / args.spec, args.root)
    command = f"vastra size {args.block} --kit {kit.name} --spec {args.spec}"
    if args.at:
        result = run.at(args.at)
        for corner, figures in result["corners"].items():
            for figure, reason in figures["missing"].items():
                print(f"{corner}: no {figure} from the tables: {reason}")
        print(f"wrote {run.write_prediction(result, command + f' --at {args.at}')}")
        return 0
    result = run.size()
    for path in run.write(result, command):
        print(f"wrote {path}")
    return 0


def verification(args):
    from . import verify

    corners = [corner for corner in args.corners.split(",") if corner]
    if args.block == "vga-bias":
        return verify.verify_bias(get_kit(args.kit), args.root, corners)
    kit = sized_block(args, verify.VerifyError)
    return verify.verify(kit, args.root, corners, args.mc, args.seed)


def reporting(args):
    from . import report

    kit = get_kit(args.kit)
    cell = args.cell.replace("-", "_")
    return report.wiring(kit, args.root, cell, args.spec, args.netlist)


def topology(args):
    sides = []
    for kit in KITS.values():
        path = Path(args.root) / "build" / kit.file_name / "netlist" / f"{args.cell}.spice"
        sides.append(read_netlist(path, kit.name, args.cell))

    kits = " and ".join(KITS)
    difference = first_difference(*sides)
    if difference:
        print(f"{args.cell} is not one topology on {kits}: {difference}")
        return 1
    print(f"{args.cell} is one topology on {kits}, with {len(sides[0].devices)} devices and "
          f"{len(sides[0].nets)} nets")
    return 0


def scan(args):
    from .topology import RULE

    found = []
    for kit in KITS.values():
        path = Path(args.root) / "build" / kit.file_name / "netlist" / f"{args.cell}.spice"
        for name, kind, line in sources(path, kit.name, args.cell):
            found.append(f"{args.cell} holds {name} on {kit.name} ({path}:{line}), {kind}, but "
                         f"{RULE}")

    if found:
        print("\n".join(found))
        return 1
    print(f"{args.cell} holds only calls of each kit's devices and of its netlist's own "
          f"subcircuits on {' and '.join(KITS)}: no source, passive, code model or other element")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vastra", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    drawn = commands.add_parser("layout", help="draw a block's layout into build/KIT/gds/")
    drawn.add_argument("block", help="block to draw: " + ", ".join(BLOCKS))
    drawn.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    drawn.add_argument("--root", default=".", help="the project's root folder")
    drawn.set_defaults(run=layout)

    swept = commands.add_parser("lut", help="tabulate one device at one length, at every "
                                "corner of the kit's limits file or at one, into build/lut/KIT/")
    swept.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    swept.add_argument("--device", required=True, help="the kit's device name, full or as its "
                       "xschem symbol names it (nfet_01v8 on sky130A)")
    swept.add_argument("--l", type=float, required=True, help="channel length in um")
    swept.add_argument("--corner", help="one corner of the kit's limits file (default: every "
                       "corner, one ngspice a core)")
    swept.add_argument("--jobs", type=int, help="tables built at once (default: the number of "
                       "cores)")
    swept.add_argument("--w", type=float, default=1.0, help="width in um (default 1)")
    swept.add_argument("--nf", type=int, default=1, help="fingers (default 1)")
    swept.add_argument("--root", default=".", help="the project's root folder")
    swept.set_defaults(run=table)

    sized = commands.add_parser("size", help="size a block from the device tables into "
                                "build/KIT/")
    sized.add_argument("block", help="block to size: " + ", ".join(SIZED))
    sized.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    sized.add_argument("--spec", required=True, help="the block's design inputs, "
                       "specs/BLOCK.toml")
    sized.add_argument("--tables", action="store_true",
                       help="list the device tables that sizing reads, and size nothing")
    sized.add_argument("--at", metavar="PARAM",
                       help="predict the sizes of a .param file, such as "
                       "cells/KIT/vga_fine.param, at every corner without a search")
    sized.add_argument("--root", default=".", help="the project's root folder")
    sized.set_defaults(run=sizing)

    verified = commands.add_parser("verify", help="run a block's benches through signoff and "
                                   "compare them with the prediction")
    verified.add_argument("block", help="block to verify: " + ", ".join(SIZED) + ", or "
                          "vga-bias, whose bench runs on the schematic and the extracted netlist")
    verified.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    verified.add_argument("--corners", default="tt,ss,ss_rlow,ff,ff_rhigh",
                          help="corners, with commas between them")
    verified.add_argument("--mc", type=int, default=0, help="mismatch samples at tt")
    verified.add_argument("--seed", type=int, default=7, help="seed of the mismatch samples")
    verified.add_argument("--root", default=".", help="the project's root folder")
    verified.set_defaults(run=verification)

    reports = commands.add_parser("report", help="print figures of an extracted cell beside "
                                  "what sizing assumed")
    reported = reports.add_subparsers(dest="report", required=True)
    wired = reported.add_parser("wiring", help="each output's extracted capacitance to "
                                "everything else, beside sizing's wiring allowance")
    wired.add_argument("cell", help="the extracted cell, such as vga-core-array")
    wired.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    wired.add_argument("--spec", default="specs/vga_fine.toml", help="the block's design inputs")
    wired.add_argument("--netlist", help="the extracted netlist (default: signoff's, in "
                       "build/signoff/vga_fine_KIT/netlists/)")
    wired.add_argument("--root", default=".", help="the project's root folder")
    wired.set_defaults(run=reporting)

    checks = commands.add_parser("check", help="run one of the project's own checks")
    check = checks.add_subparsers(dest="check", required=True)
    compared = check.add_parser("topology", help="compare a cell's netlists in "
                                "build/KIT/netlist/ on the two kits")
    compared.add_argument("cell", help="cell to compare, as named in its .subckt line")
    compared.add_argument("--root", default=".", help="the project's root folder")
    compared.set_defaults(run=topology)

    scanned_help = ("check that a cell's netlists in build/KIT/netlist/ on the two kits hold "
                    "only subcircuit calls of the kit's devices and of the netlist's own "
                    "subcircuits, and name every other element: source, passive, code model, raw "
                    "device card or call of an unknown subcircuit")
    scanned = check.add_parser("sources", help=scanned_help, description=scanned_help)
    scanned.add_argument("cell", help="cell to scan, as named in its .subckt line")
    scanned.add_argument("--root", default=".", help="the project's root folder")
    scanned.set_defaults(run=scan)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (KitError, LayoutError, ParamError, SpecificationError, TableError,
            TopologyError, SizingError, ResistorError, MismatchError, VerifyError,
            ReportError) as error:
        print(f"vastra: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
