import re
import tomllib
from itertools import takewhile

import pytest

from vastra.kits import KITS
from vastra.params import read_params

# the fine stage's calls of each cell, with the units' multipliers taken from its sizes
CALLS = {"vga_unit": 6, "vga_switch": 5, "vga_bias": 1}


def netlist(root, kit, cell):
    return root / "build" / kit.file_name / "netlist" / f"{cell}.spice"


def subcircuit(text, cell):
    """The ports and the statements of one .subckt, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt {cell} (.*)\n((?:(?!\.subckt |\.ends).*\n)*)\.ends\b", joined,
                      re.M)
    if not found:
        raise ValueError(f"no .subckt {cell} in the netlist")
    return found[1].split(), found[2].splitlines()


def calls(text):
    """The multipliers of the fine stage's subcircuit calls, by the cell that each calls."""
    found = {}
    for line in subcircuit(text, "vga_fine")[1]:
        if not line.startswith("X"):
            continue
        words = line.split()
        model = list(takewhile(lambda word: "=" not in word, words))[-1]
        multiplier = next((word[2:] for word in words if word.startswith("m=")), "1")
        found.setdefault(model, []).append(multiplier)
    return found


def problems(path, params):
    """How the fine stage's netlist departs from its cells: the number of calls of each and the
    units' multipliers, which must name the cell counts of the sizes once each."""
    found = calls(path.read_text())
    wrong = [f"{len(found.get(cell, []))} calls of {cell}, not {count}"
             for cell, count in CALLS.items() if len(found.get(cell, [])) != count]
    counts = sorted(name for name in params if re.fullmatch(r"cell\d+_units", name))
    if sorted(found.get("vga_unit", [])) != counts:
        wrong.append(f"unit multipliers {sorted(found.get('vga_unit', []))}, not {counts}")
    return wrong


def ports_wanted(config, cell):
    entries = [entry for entry in tomllib.loads(config.read_text()).get("cell", [])
               if entry.get("name") == cell]
    if len(entries) != 1:
        raise ValueError(f"{config} has {len(entries)} [[cell]] entries for {cell}")
    return entries[0]["ports"].split()


def sizes(root, kit):
    return read_params(root / "cells" / kit.file_name / "vga_fine.param")


@pytest.mark.parametrize("kit", KITS.values(), ids=lambda kit: kit.file_name)
def test_fine_stage_calls_its_cells(root, kit):
    assert problems(netlist(root, kit, "vga_fine"), sizes(root, kit)) == []


@pytest.mark.parametrize("old, new, message", [
    (r"^XS3 .*\n", "", "4 calls of vga_switch, not 5"),
    (r"^(XS5 )(.*)$", r"\1\2\nXS6 \2", "6 calls of vga_switch, not 5"),
    (r"^(XBIAS )(.*)$", r"\1\2\nXBIAS2 \2", "2 calls of vga_bias, not 1"),
    (r"^XC4 .*\n", "", "5 calls of vga_unit, not 6"),
    (r"m=cell3_units$", "m=cell2_units", "unit multipliers"),
])
def test_a_changed_fine_stage_fails(root, tmp_path, old, new, message):
    kit = KITS["ihp-sg13g2"]
    text, count = re.subn(old, new, netlist(root, kit, "vga_fine").read_text(), flags=re.M)
    assert count == 1
    copy = tmp_path / "vga_fine.spice"
    copy.write_text(text)
    assert any(message in problem for problem in problems(copy, sizes(root, kit)))


def test_a_missing_or_garbled_netlist_fails(root, tmp_path):
    kit = KITS["sky130A"]
    with pytest.raises(FileNotFoundError):
        problems(tmp_path / "vga_fine.spice", sizes(root, kit))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(netlist(root, kit, "vga_fine").read_text().replace(".ends", "", 1))
    with pytest.raises(ValueError, match="no .subckt vga_fine"):
        problems(garbled, sizes(root, kit))


@pytest.mark.parametrize("cell", ["vga_switch", "vga_bias"])
@pytest.mark.parametrize("kit", KITS.values(), ids=lambda kit: kit.file_name)
def test_cell_ports_follow_the_signoff_entry(root, kit, cell):
    config = root / "signoff" / f"vga_fine_{kit.file_name}.toml"
    ports = subcircuit(netlist(root, kit, cell).read_text(), cell)[0]
    assert ports == ports_wanted(config, cell)


def test_swapped_ports_or_a_missing_entry_fail(root, tmp_path):
    kit = KITS["sky130A"]
    config = root / "signoff" / f"vga_fine_{kit.file_name}.toml"
    text = netlist(root, kit, "vga_switch").read_text()
    swapped = text.replace(".subckt vga_switch B GLOAD GDUMP ", ".subckt vga_switch B GDUMP GLOAD ")
    assert swapped != text
    assert subcircuit(swapped, "vga_switch")[0] != ports_wanted(config, "vga_switch")

    trimmed = tmp_path / "config.toml"
    trimmed.write_text(config.read_text().replace('name = "vga_bias"', 'name = "vga_other"'))
    with pytest.raises(ValueError, match="0 \\[\\[cell\\]\\] entries for vga_bias"):
        ports_wanted(trimmed, "vga_bias")
