from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def root():
    return ROOT


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def gates(path, rules):
    """Gate rectangles (poly over diffusion) of a GDS file's top cell, in um."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    found = region(layout, cell, rules.LAYERS["poly"]) & region(layout, cell, rules.LAYERS["diff"])
    scale = layout.dbu
    return sorted((box.left * scale, box.bottom * scale, box.width() * scale, box.height() * scale)
                  for box in (polygon.bbox() for polygon in found.each_merged()))
