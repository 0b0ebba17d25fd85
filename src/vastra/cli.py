"""The `vastra` command."""
import argparse
import sys
from pathlib import Path

from .kits import KitError, get_kit
from .layout.primitives import LayoutError
from .params import ParamError, read_params

BLOCKS = {"vga-unit": "vga_unit"}


def layout(args):
    kit = get_kit(args.kit)
    if args.block not in BLOCKS:
        raise LayoutError(f"unknown block '{args.block}': the blocks are {', '.join(BLOCKS)}")
    cell = BLOCKS[args.block]
    params = read_params(Path(args.root) / "cells" / kit.file_name / f"{cell}.param")

    from .layout import vga_unit
    drawing = vga_unit.draw(kit, params, cell)
    out = Path(args.root) / "build" / kit.file_name / "gds" / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(out)
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vastra", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    drawn = commands.add_parser("layout", help="draw a block's layout into build/KIT/gds/")
    drawn.add_argument("block", help="block to draw: " + ", ".join(BLOCKS))
    drawn.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    drawn.add_argument("--root", default=".", help="the project's root folder")
    drawn.set_defaults(run=layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (KitError, LayoutError, ParamError) as error:
        print(f"vastra: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
