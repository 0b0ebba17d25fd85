import re
import tomllib
from itertools import takewhile

import pytest

from vastra.kits import KITS
from vastra.params import read_params

# each cell's calls of the project's cells, and the cell that each array calls once a cell with
# the cell's count as its multiplier
CALLS = {"vga_fine": {"vga_core_array": 1, "vga_tail_array": 1, "vga_switch": 5, "vga_bias": 1},
         "vga_core_array": {"vga_core": 6}, "vga_tail_array": {"vga_tail": 6},
         "vga_unit": {"vga_core": 1, "vga_tail": 1}}
COUNTED = {"vga_core_array": "vga_core", "vga_tail_array": "vga_tail"}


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


def calls(text, cell):
    """A cell's calls of the netlist's own subcircuits, by the subcircuit that each calls, as
    each call's nets and multiplier."""
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    found = {}
    for line in subcircuit(text, cell)[1]:
        if not line.startswith("X"):
            continue
        words = line.split()
        *nets, model = list(takewhile(lambda word: "=" not in word, words))[1:]
        if model not in defined:
            continue
        multiplier = next((word[2:] for word in words if word.startswith("m=")), "1")
        found.setdefault(model, []).append((nets, multiplier))
    return found


def problems(path, cell, params):
    """How a cell of the netlist departs from its calls: the number of calls of each project
    cell, and the units' multipliers, which must name the cell counts of the sizes once each."""
    found = calls(path.read_text(), cell)
    wanted = CALLS[cell]
    wrong = [f"{len(found.get(name, []))} calls of {name}, not {wanted.get(name, 0)}"
             for name in sorted(set(wanted) | set(found))
             if len(found.get(name, [])) != wanted.get(name, 0)]
    counts = sorted(name for name in params if re.fullmatch(r"cell\d+_units", name))
    if cell in COUNTED:
        multipliers = sorted(multiplier for _, multiplier in found.get(COUNTED[cell], []))
        if multipliers != counts:
            wrong.append(f"{COUNTED[cell]} multipliers {multipliers}, not {counts}")
    return wrong


def common_sources(path, cell):
    """The multiplier of an array's call on each common-source line."""
    found = calls(path.read_text(), cell)[COUNTED[cell]]
    return {next(net for net in nets if re.fullmatch(r"CS\d", net)): multiplier
            for nets, multiplier in found}


def ports_wanted(config, cell):
    entries = [entry for entry in tomllib.loads(config.read_text()).get("cell", [])
               if entry.get("name") == cell]
    if len(entries) != 1:
        raise ValueError(f"{config} has {len(entries)} [[cell]] entries for {cell}")
    return entries[0]["ports"].split()


def sizes(root, kit):
    return read_params(root / "cells" / kit.file_name / "vga_counts.param")


# each cell as netlisted alone, and as the fine stage's or the bias's netlist holds it
@pytest.mark.parametrize("built, cell", [
    ("vga_fine", "vga_fine"), ("vga_fine", "vga_core_array"), ("vga_fine", "vga_tail_array"),
    ("vga_fine", "vga_unit"), ("vga_core_array", "vga_core_array"),
    ("vga_tail_array", "vga_tail_array"), ("vga_unit", "vga_unit"), ("vga_bias", "vga_unit")])
@pytest.mark.parametrize("kit", KITS.values(), ids=lambda kit: kit.file_name)
def test_each_cell_calls_its_cells(root, kit, built, cell):
    assert problems(netlist(root, kit, built), cell, sizes(root, kit)) == []


@pytest.mark.parametrize("built, cell, old, new, message", [
    ("vga_fine", "vga_fine", r"^XS3 .*\n", "", "4 calls of vga_switch, not 5"),
    ("vga_fine", "vga_fine", r"^(XS5 )(.*)$", r"\1\2\nXS6 \2", "6 calls of vga_switch, not 5"),
    ("vga_fine", "vga_fine", r"^(XBIAS )(.*)$", r"\1\2\nXBIAS2 \2", "2 calls of vga_bias, not 1"),
    ("vga_fine", "vga_fine", r"^XCORE .*\n\+.*\n", "", "0 calls of vga_core_array, not 1"),
    ("vga_fine", "vga_fine", r"^XTAILS .*\n", "", "0 calls of vga_tail_array, not 1"),
    ("vga_fine", "vga_fine", r"^(XTAILS .*)$", r"\1\nXT9 CS0 VTAIL VSS vga_tail m=cell0_units",
     "1 calls of vga_tail, not 0"),
    ("vga_core_array", "vga_core_array", r"^XC4 .*\n", "", "5 calls of vga_core, not 6"),
    ("vga_fine", "vga_tail_array", r"^XT0 .*\n", "", "5 calls of vga_tail, not 6"),
    ("vga_tail_array", "vga_tail_array", r"m=cell3_units$", "m=cell2_units",
     "vga_tail multipliers"),
    ("vga_unit", "vga_unit", r"^XTAIL .*\n", "", "0 calls of vga_tail, not 1"),
])
def test_a_changed_cell_fails(root, tmp_path, built, cell, old, new, message):
    kit = KITS["ihp-sg13g2"]
    text, count = re.subn(old, new, netlist(root, kit, built).read_text(), flags=re.M)
    assert count == 1
    copy = tmp_path / f"{built}.spice"
    copy.write_text(text)
    assert any(message in problem for problem in problems(copy, cell, sizes(root, kit)))


def test_a_missing_or_garbled_netlist_or_sizes_fail(root, tmp_path):
    kit = KITS["sky130A"]
    with pytest.raises(FileNotFoundError):
        problems(tmp_path / "vga_fine.spice", "vga_fine", sizes(root, kit))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(netlist(root, kit, "vga_fine").read_text().replace(".ends", "", 1))
    with pytest.raises(ValueError, match="no .subckt vga_fine"):
        problems(garbled, "vga_fine", sizes(root, kit))

    # sizes without the cell counts leave every multiplier unmatched
    assert any("vga_core multipliers" in problem
               for problem in problems(netlist(root, kit, "vga_core_array"), "vga_core_array", {}))


# the fault cell24_cut_to_12 must cut a cell's cores and tails together, so each common-source
# line joins the cores and the tails of one count
@pytest.mark.parametrize("kit", KITS.values(), ids=lambda kit: kit.file_name)
def test_each_common_source_line_joins_the_cores_and_tails_of_one_cell(root, kit):
    wanted = {f"CS{index}": f"cell{index}_units" for index in range(6)}
    for cell in COUNTED:
        assert common_sources(netlist(root, kit, "vga_fine"), cell) == wanted


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_a_tail_with_another_cells_count_is_seen(root, tmp_path, order):
    kit = KITS["sky130A"]
    first, second = order
    text = netlist(root, kit, "vga_fine").read_text()
    swapped, count = re.subn(rf"^(XT{first} .*)m=cell{first}_units$", rf"\1m=cell{second}_units",
                             text, flags=re.M)
    assert count == 1
    copy = tmp_path / "vga_fine.spice"
    copy.write_text(swapped)
    assert common_sources(copy, "vga_tail_array") != common_sources(copy, "vga_core_array")
    assert problems(copy, "vga_tail_array", sizes(root, kit))


@pytest.mark.parametrize("cell", ["vga_unit", "vga_tail", "vga_core_array", "vga_tail_array",
                                  "vga_switch", "vga_bias"])
@pytest.mark.parametrize("kit", KITS.values(), ids=lambda kit: kit.file_name)
def test_cell_ports_follow_the_signoff_entry(root, kit, cell):
    config = root / "signoff" / f"vga_fine_{kit.file_name}.toml"
    ports = subcircuit(netlist(root, kit, cell).read_text(), cell)[0]
    assert ports == ports_wanted(config, cell)


@pytest.mark.parametrize("cell, old, new", [
    ("vga_switch", " B GLOAD GDUMP ", " B GDUMP GLOAD "),
    ("vga_core_array", " GLOAD1 GDUMP1 ", " GDUMP1 GLOAD1 "),
    ("vga_tail_array", " CS1 CS2 ", " CS2 CS1 ")])
def test_swapped_ports_fail(root, cell, old, new):
    kit = KITS["sky130A"]
    config = root / "signoff" / f"vga_fine_{kit.file_name}.toml"
    text = netlist(root, kit, cell).read_text()
    swapped, count = re.subn(rf"^(\.subckt {cell}.*?){old}", rf"\1{new}", text, flags=re.M)
    assert count == 1
    assert subcircuit(swapped, cell)[0] != ports_wanted(config, cell)


def test_a_missing_entry_fails(root, tmp_path):
    config = root / "signoff" / "vga_fine_sky130.toml"
    trimmed = tmp_path / "config.toml"
    trimmed.write_text(config.read_text().replace('name = "vga_core_array"',
                                                  'name = "vga_other"'))
    with pytest.raises(ValueError, match="0 \\[\\[cell\\]\\] entries for vga_core_array"):
        ports_wanted(trimmed, "vga_core_array")
