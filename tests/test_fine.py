import csv
import json
import re
import shutil
import subprocess
import tomllib

import pytest

from vastra import lut, resistor
from vastra.kits import KITS
from vastra.params import read_param_lines, read_params
from vastra.topology import first_difference, read_netlist, sources

# the thermometer code of the architecture, section 1.1: units on the load at codes 0 to 5,
# kept here apart from the sizing input
UNITS_ON_LOAD = [42, 38, 34, 30, 27, 24]
DUMPED_BY = {"B0": "XCORE.XC5", "B1": "XCORE.XC4", "B2": "XCORE.XC3", "B3": "XCORE.XC2",
             "B4": "XCORE.XC1"}


def netlist(root, kit):
    return root / "build" / kit.file_name / "netlist" / "vga_fine.spice"


def code_table(path, kit, counts, bench):
    """Units on the load at each code, from each cell's load cascode in the flattened stage, the
    inverters that pull each cell's load line to VSS and the bench's sources."""
    devices = read_netlist(path, kit.name, "vga_fine").devices
    cascodes = {found[1]: device for device in devices
                if (found := re.fullmatch(r"(XCORE\.XC\d)\.XMLP", device.name))}
    drivers = {}
    for cell, cascode in cascodes.items():
        line = cascode.nets[1]
        for device in devices:
            if device.role == "nmos" and {device.nets[0], device.nets[2]} == {line, "VSS"}:
                drivers[device.nets[1]] = cell
    levels = dict(re.findall(r"^V(B\d) \S+ 0 \{vdd\*\(code>=(\d)\)\}", bench, re.M))
    table, dumped = [], {}
    for code in range(6):
        high = [pin for pin, least in levels.items() if code >= int(least)]
        dumped[code] = sorted(drivers[pin] for pin in high)
        table.append(sum(int(counts[cascode.multiplier]) for cell, cascode in cascodes.items()
                         if cell not in dumped[code]))
    return table, drivers


@pytest.mark.parametrize("kit", KITS.values(), ids=lambda kit: kit.file_name)
def test_each_code_dumps_the_cells_of_the_architecture(root, kit):
    counts = read_params(root / "cells" / kit.file_name / "vga_counts.param")
    bench = (root / "benches" / "op.sp").read_text()
    table, drivers = code_table(netlist(root, kit), kit,
                                {key: int(value) for key, value in counts.items()}, bench)
    assert table == UNITS_ON_LOAD
    assert drivers == DUMPED_BY


@pytest.mark.parametrize("kit", KITS.values(), ids=lambda kit: kit.file_name)
def test_swapped_code_bits_are_seen(root, tmp_path, kit):
    text = netlist(root, kit).read_text()
    swapped, count = re.subn(r"^(X\S+) B(1|2) (.* vga_switch)$",
                             lambda match: f"{match[1]} B{3 - int(match[2])} {match[3]}", text,
                             flags=re.M)
    assert count == 2
    copy = tmp_path / "vga_fine.spice"
    copy.write_text(swapped)
    counts = read_params(root / "cells" / kit.file_name / "vga_counts.param")
    bench = (root / "benches" / "op.sp").read_text()
    _, drivers = code_table(copy, kit, {key: int(value) for key, value in counts.items()}, bench)
    assert drivers != DUMPED_BY


def test_the_two_kits_are_one_topology_and_an_inverter_on_vdd_is_not(root, tmp_path):
    sides = [read_netlist(netlist(root, kit), kit.name, "vga_fine") for kit in KITS.values()]
    assert first_difference(*sides) is None

    kit = KITS["sky130A"]
    text = netlist(root, kit).read_text()
    moved, count = re.subn(r"^(XS1 B4 GLOAD1 GDUMP1) VCAS ", r"\1 VDD ", text, flags=re.M)
    assert count == 1
    copy = tmp_path / "vga_fine.spice"
    copy.write_text(moved)
    changed = read_netlist(copy, kit.name, "vga_fine")
    assert first_difference(changed, sides[1])


def test_no_source_inside_the_block_and_an_added_one_is_found(root, tmp_path):
    for kit in KITS.values():
        assert sources(netlist(root, kit), kit.name, "vga_fine") == []
    kit = KITS["ihp-sg13g2"]
    text = netlist(root, kit).read_text()
    copy = tmp_path / "vga_fine.spice"
    added, count = re.subn(r"^(XMP VCAS .*)$", r"\1\nVFAKE VCAS VSS 1.0", text, flags=re.M)
    assert count == 1
    copy.write_text(added)
    assert sources(copy, kit.name, "vga_fine")


def op_current(project, kit):
    """All current from VDD at code 0 and tt, from the op bench through signoff."""
    out = project / "build" / "op"
    run = subprocess.run(["signoff", "sim", f"signoff/vga_fine_{kit.file_name}.toml", "op",
                          "--corner", "tt", "--schematic", "--out", str(out)], cwd=project,
                         capture_output=True, text=True)
    # signoff sim exits 1 when a row is missed, which a broken copy may do
    assert run.returncode in (0, 1), run.stdout[-2000:] + run.stderr[-2000:]
    with open(out / "spec" / "values.csv") as stream:
        rows = [row for row in csv.DictReader(stream)
                if row.get("row") == "supply_current" and row.get("where") == "tt"]
    assert len(rows) == 6, "the op bench printed no idd_ma for each code"
    return float(rows[0]["value"])


def hand_sum(root, kit, spec_branches):
    """Units times the unit current, plus the bias branches, with IBIAS at tt."""
    bias = read_param_lines(root / "cells" / kit.file_name / "vga_fine.bias.sp")
    counts = read_params(root / "cells" / kit.file_name / "vga_counts.param")
    tt = {"name": "tt", "process": "tt", "vdd": kit.vdd, "temp": 25}
    ohms = resistor.measure(kit, [tt], bias["reference_w"], bias["reference_l"], root)["tt"].ohms
    units = sum(int(counts[f"cell{index}_units"]) for index in range(6))
    return (units + spec_branches) * bias["vref"] / ohms * 1e3


@pytest.mark.parametrize("kit", KITS.values(), ids=lambda kit: kit.file_name)
def test_supply_current_agrees_with_a_hand_sum_and_a_doubled_cell_does_not(root, tmp_path, kit):
    branches = tomllib.loads((root / "specs" / "vga_fine.toml").read_text())["bias"]["branches"]
    expected = hand_sum(root, kit, branches)

    project = tmp_path / "project"
    for folder in ("cells", "benches", "signoff"):
        shutil.copytree(root / folder, project / folder)
    (project / "build" / kit.file_name / "netlist").mkdir(parents=True)
    for built in (root / "build" / kit.file_name / "netlist").glob("*.spice"):
        shutil.copy(built, project / "build" / kit.file_name / "netlist")
    assert op_current(project, kit) == pytest.approx(expected, rel=0.10)

    # the cores' and tails' multiplier is each array's own parameter, which shadows the fine
    # stage's copy
    built = project / "build" / kit.file_name / "netlist" / "vga_fine.spice"
    text = built.read_text()
    counts = (r"^(\.subckt vga_(?:core|tail)_array (?:(?!\.ends).*\n)*?\.param .*)"
              r"cell0_units=24\b")
    doubled, count = re.subn(counts, r"\1cell0_units=48", text, flags=re.M)
    assert count == 2
    built.write_text(doubled)
    assert op_current(project, kit) != pytest.approx(expected, rel=0.10)


@pytest.mark.parametrize("kit", KITS.values(), ids=lambda kit: kit.file_name)
def test_input_capacitance_against_the_pair_gates_of_the_tables(root, tmp_path, kit):
    out = tmp_path / "ac"
    done = subprocess.run(["signoff", "sim", f"signoff/vga_fine_{kit.file_name}.toml", "ac",
                           "--corner", "tt", "--schematic", "--samples", "0", "--out", str(out)],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode in (0, 1), done.stdout[-2000:]
    log = (out / "spec" / "ac" / "tt" / "run.log").read_text()
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}

    # each input drives 42 unit pairs and the replica's, whose drain swings against the gate,
    # so the gate-drain part counts twice
    sizes = read_params(root / "cells" / kit.file_name / "vga_fine.param")
    point = json.loads((root / "build" / kit.file_name / "vga_fine.prediction.json")
                       .read_text())["corners"]["tt"]["operating_point"]
    table = lut.load(root, kit, kit.nmos, sizes["pair_l"], "tt")
    bias = (printed["pair_vgs_v"], point["pair_drain"] - printed["tail_v"], -printed["tail_v"])
    gate = (table.at("cgg", *bias) + table.at("cgd", *bias)) * sizes["pair_w"]
    assert printed["cin_ff"] == pytest.approx(43 * gate * 1e15, rel=0.20)
