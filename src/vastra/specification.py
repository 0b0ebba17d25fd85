"""Reader of the specification's limits files in signoff/."""
import tomllib
from pathlib import Path


class SpecificationError(Exception):
    """A missing or unreadable limits file, or a corner it does not name."""


def read_limits(root, kit, block="vga_fine"):
    path = Path(root) / "signoff" / f"{block}_{kit.file_name}.limits.toml"
    if not path.is_file():
        raise SpecificationError(f"{path}: no such limits file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: {error}") from None
    if limits.get("kit") != kit.signoff_name:
        raise SpecificationError(f"{path}: written for kit '{limits.get('kit')}', "
                                 f"not {kit.signoff_name}")
    return path, limits


def read_corners(root, kit, block="vga_fine"):
    """The corners of a block's limits file by name, each with process, vdd and temp."""
    path, limits = read_limits(root, kit, block)
    corners = {}
    for corner in limits.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise SpecificationError(f"{path}: a corner lacks {', '.join(missing)}")
        corners[corner["name"]] = corner
    if not corners:
        raise SpecificationError(f"{path}: names no corner")
    return corners
