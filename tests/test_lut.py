import json
import math
import os
import re
import shutil
import subprocess
import zipfile

import numpy as np
import pytest

from vastra import lut
from vastra.cli import main
from vastra.kits import get_kit
from vastra.specification import read_corners

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
PDK_ROOT = os.environ["PDK_ROOT"]

SG13G2 = dict(
    kit="ihp-sg13g2", length=0.13, off_drain=0.6,
    library=f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
    drawn="w=1u l=0.13u ng=1 m=1",
    bare="w=1u l=0.13u ng=1 m=1 as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12")

# The second simulation loads the kit's full library, so on sky130A it also shows that the
# table's smaller model load gives the same device.
CASES = {
    "sky130 nfet": dict(
        kit="sky130A", device="sky130_fd_pr__nfet_01v8", length=0.15, point=(1.2, 0.8, 0.0),
        weak=(0.6, 0.45, 0.0), off_drain=0.8,
        library=f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        drawn="L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
              "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
              "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1",
        bare="L=0.15 W=1 nf=1 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1",
        listed="@m.xg.msky130_fd_pr__nfet_01v8[gm]"),
    "sg13g2 nmos": dict(
        SG13G2, device="sg13_lv_nmos", point=(0.8, 0.6, 0.0), weak=(0.4, 0.45, 0.0),
        listed="@n.xg.nsg13_lv_nmos[gm]"),
    "sg13g2 pmos": dict(
        SG13G2, device="sg13_lv_pmos", point=(0.9, 0.6, 0.0), weak=(0.45, 0.45, 0.0),
        listed="@n.xg.nsg13_lv_pmos[gm]"),
}
STEP = 0.005
LOW_FREQUENCY = 1e6


@pytest.fixture(scope="session")
def project(tmp_path_factory, root):
    folder = tmp_path_factory.mktemp("project")
    (folder / "signoff").symlink_to(root / "signoff")
    return folder


@pytest.fixture(scope="session")
def tables(project):
    built = {}

    def table(kit_name, device, length, corner):
        key = (kit_name, device, length, corner)
        if key not in built:
            kit = get_kit(kit_name)
            path = lut.build(kit, device, length, corner, root=project)
            built[key] = lut.read_table(path, kit, device, length, corner)
        return built[key]
    return table


def reference(case, folder):
    """A second simulation of the device: its own deck, the kit's full library, at 25 C."""
    kit = get_kit(case["kit"])
    sign = kit.devices[case["device"]]
    vgs, vds, vbs = case["point"]
    weak_vgs, weak_vds, weak_vbs = case["weak"]
    device = case["device"]
    lines = ["* second simulation", case["library"], ".temp 25",
             f"XG dg gg 0 bg {device} {case['drawn']}",
             f"VGG gg 0 DC {sign * vgs} AC 1",
             f"VDG dg 0 DC {sign * vds}",
             f"VBG bg 0 DC {sign * vbs}",
             f"XW dw gw 0 bw {device} {case['drawn']}",
             f"VGW gw 0 DC {sign * weak_vgs} AC 1",
             f"VDW dw 0 DC {sign * weak_vds}",
             f"VBW bw 0 DC {sign * weak_vbs}",
             f"XO do 0 0 0 {device} {case['drawn']}",
             f"VDO do 0 DC {sign * case['off_drain']} AC 1",
             f"XB db 0 0 0 {device} {case['bare']}",
             f"VDB db 0 DC {sign * case['off_drain']} AC 1",
             f"XC0 0 gc0 0 0 {device} {case['drawn']}",
             f"VGC0 gc0 0 DC {sign * 0.8} AC 1",
             f"XC1 lc1 gc1 lc1 0 {device} {case['drawn']}",
             f"VGC1 gc1 0 DC {sign * 0.795} AC 1",
             f"VLC1 lc1 0 DC {sign * 1.045}",
             ".control", "set wr_singlescale", "set num_threads=1",
             "op", f"print {case['listed']}",
             "ac dec 40 1e6 1e12",
             "wrdata ac.txt i(vgg) i(vdg) i(vgw) i(vdw) i(vdo) i(vdb) i(vgc0) i(vgc1)",
             f"dc VGG {sign * (vgs - STEP)} {sign * (vgs + STEP)} {sign * STEP}",
             "wrdata dcg.txt i(vdg)",
             f"dc VGW {sign * (weak_vgs - STEP)} {sign * (weak_vgs + STEP)} {sign * STEP}",
             "wrdata dcw.txt i(vdw)",
             ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    shutil.copyfile(os.path.expandvars(kit.spiceinit), folder / ".spiceinit")
    shown = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                           text=True, env=dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.name),
                           check=True)

    ac = np.loadtxt(folder / "ac.txt")
    frequency = ac[:, 0]
    currents = ac[:, 1::2] + 1j * ac[:, 2::2]
    low = int(np.argmin(np.abs(frequency - LOW_FREQUENCY)))
    omega = 2 * math.pi * frequency[low]
    # gate current is out of the gate source, drain current into the drain's source
    gate, drain = -currents[:, 0], -currents[:, 1]
    ratio = np.abs(drain / gate)
    above = int(np.flatnonzero(ratio < 1)[0])
    unity = math.exp(np.interp(0, np.log(ratio[above - 1:above + 1][::-1]),
                               np.log(frequency[above - 1:above + 1][::-1])))

    def difference(name):
        current = -sign * np.loadtxt(folder / name)[:, 1]
        return current[1], (current[2] - current[0]) / (2 * STEP)

    strong_id, strong_gm = difference("dcg.txt")
    weak_id, weak_gm = difference("dcw.txt")
    listed = re.search(r"\[gm\]\s*=\s*(\S+)", shown.stdout)
    return {
        "id": strong_id, "gm": strong_gm, "cgg": (-currents[low, 0]).imag / omega,
        "unity": unity, "weak_id": weak_id, "weak_gm": weak_gm,
        "weak_cgg": (-currents[low, 2]).imag / omega,
        "cdd_off": (-currents[low, 4]).imag / omega,
        "cdd_bare": (-currents[low, 5]).imag / omega,
        "c_inverted": (-currents[low, 6]).imag / omega,
        "c_depleted": (-currents[low, 7]).imag / omega,
        "gm_listed": float(listed.group(1)) if listed else math.nan,
    }


@pytest.fixture(scope="session")
def references(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    return {name: reference(case, folder / name.replace(" ", "_")) for name, case in CASES.items()}


def disagreements(table, second, point):
    """The second simulation's checks of a table at one bias point, as failures."""
    failures = []
    for column, value, tolerance in (("cgg", second["cgg"], 0.02), ("gm", second["gm"], 0.01),
                                     ("ft", second["unity"], 0.20)):
        tabulated = table.at(column, *point)
        if not abs(tabulated / value - 1) <= tolerance:
            failures.append(f"{column} {tabulated:.4g} against {value:.4g}")
    return failures


def variant(table, **scale):
    columns = dict(table.columns)
    for name, factor in scale.items():
        columns[name] = columns[name] * factor
    columns["ft"] = columns["gm"] / (2 * math.pi * columns["cgg"])
    return lut.Table(table.header, table.vgs, table.vds, table.vbs, columns, table.cdd_off)


@pytest.mark.parametrize("name", CASES)
def test_table_agrees_with_a_second_simulation(name, tables, references):
    case = CASES[name]
    table = tables(case["kit"], case["device"], case["length"], "tt")
    assert disagreements(table, references[name], case["point"]) == []


@pytest.mark.parametrize("name", CASES)
def test_second_simulation_refuses_a_table_with_halved_capacitance(name, tables, references):
    case = CASES[name]
    table = tables(case["kit"], case["device"], case["length"], "tt")
    halved = variant(table, cgg=0.5, cgs=0.5, cgd=0.5, cgb=0.5, cdd=0.5, cdb=0.5)
    failures = disagreements(halved, references[name], case["point"])
    assert any(failure.startswith("cgg") for failure in failures)


def test_second_simulation_refuses_gm_of_the_operating_point_listing_on_sky130(tables,
                                                                               references):
    case = CASES["sky130 nfet"]
    table = tables(case["kit"], case["device"], case["length"], "tt")
    second = references["sky130 nfet"]
    listed = variant(table, gm=second["gm_listed"] / table.at("gm", *case["point"]))
    assert second["gm_listed"] > second["gm"] * 1.01
    assert any(failure.startswith("gm") for failure in
               disagreements(listed, second, case["point"]))


def test_smaller_sky130_model_load_gives_the_full_library_device(tables, references):
    case = CASES["sky130 nfet"]
    table = tables(case["kit"], case["device"], case["length"], "tt")
    second = references["sky130 nfet"]
    pairs = [(table.at("id", *case["point"]), second["id"]),
             (table.at("id", *case["weak"]), second["weak_id"]),
             (table.at("gm", *case["weak"]), second["weak_gm"]),
             (table.at("cgg", *case["weak"]), second["weak_cgg"]),
             (table.off_capacitance(case["off_drain"]), second["cdd_off"])]
    for tabulated, full in pairs:
        assert tabulated == pytest.approx(full, rel=0.002)


@pytest.mark.parametrize("name", CASES)
def test_off_state_drain_capacitance_follows_the_device_as_drawn(name, tables, references):
    case = CASES[name]
    table = tables(case["kit"], case["device"], case["length"], "tt")
    second = references[name]
    tabulated = table.off_capacitance(case["off_drain"])
    assert tabulated == pytest.approx(second["cdd_off"], rel=0.02)
    assert tabulated == pytest.approx(table.at("cdd", 0.0, case["off_drain"]), rel=1e-9)
    assert not abs(second["cdd_bare"] / tabulated - 1) <= 0.02


def test_compensation_device_capacitance_on_sg13g2(tables, references):
    table = tables("ihp-sg13g2", "sg13_lv_nmos", 0.13, "tt")
    second = references["sg13g2 nmos"]
    inverted = table.at("cgg", 0.8, 0.0, 0.0)
    depleted = table.at("cgg", -0.25, 0.0, -1.045)
    assert inverted == pytest.approx(second["c_inverted"], rel=0.03)
    assert depleted == pytest.approx(second["c_depleted"], rel=0.03)
    assert inverted > depleted


@pytest.mark.parametrize("kit_name, device, length", [
    ("sky130A", "sky130_fd_pr__nfet_01v8", 0.15), ("ihp-sg13g2", "sg13_lv_nmos", 0.13)])
def test_slow_corner_lowers_and_fast_corner_raises_the_current(kit_name, device, length,
                                                              tables):
    vdd = get_kit(kit_name).vdd
    current = {corner: tables(kit_name, device, length, corner).at("id", vdd, vdd / 2)
               for corner in ("ss", "tt", "ff")}
    assert current["ss"] < current["tt"] < current["ff"]


def test_table_header_names_its_build(tables):
    table = tables("ihp-sg13g2", "sg13_lv_nmos", 0.13, "ss")
    header = table.header
    assert (header["kit"], header["device"], header["corner"]) == \
        ("ihp-sg13g2", "sg13_lv_nmos", "ss")
    assert (header["length_um"], header["width_um"], header["temperature_c"]) == (0.13, 1.0, 125)
    assert "cornerMOSlv.lib mos_ss" in header["models"][0]
    assert re.fullmatch(r"\d+\S*", header["ngspice"])


def test_grid_reaches_negative_gate_and_body_at_the_supply():
    vgs, vds, vbs = lut.grid(1.32)
    assert vgs[0] < 0 and 0.0 in vgs and vgs[-1] >= 1.32
    assert vds[0] == 0 and vds[-1] >= 1.32
    assert vbs[0] == 0 and vbs[-1] <= -1.32
    assert 1500 <= len(vgs) * len(vds) * len(vbs) <= 6000


def test_interpolation_is_exact_on_a_linear_column_with_a_falling_axis():
    axes = (np.array([0.0, 0.5, 1.0]), np.array([0.0, 0.2, 0.6]), np.array([0.0, -0.5, -1.0]))
    mesh = np.meshgrid(*axes, indexing="ij")
    values = 2 * mesh[0] - 3 * mesh[1] + 5 * mesh[2]
    assert lut._interpolate(values, axes, (0.7, 0.5, -0.8)) == pytest.approx(
        2 * 0.7 - 3 * 0.5 - 5 * 0.8)
    with pytest.raises(lut.TableError, match="outside"):
        lut._interpolate(values, axes, (0.7, 0.5, -1.2))
    with pytest.raises(lut.TableError, match="outside"):
        lut._interpolate(values, axes, (1.1, 0.5, 0.0))


def test_reader_refuses_another_kit_corner_or_length(tables, project):
    tables("ihp-sg13g2", "sg13_lv_nmos", 0.13, "tt")
    sg13g2, sky130 = get_kit("ihp-sg13g2"), get_kit("sky130A")
    path = lut.table_path(project, sg13g2, "sg13_lv_nmos", 0.13, "tt")
    with pytest.raises(lut.TableError, match="kit 'ihp-sg13g2', not 'sky130A'"):
        lut.read_table(path, sky130, "sg13_lv_nmos", 0.13, "tt")
    with pytest.raises(lut.TableError, match="corner 'tt', not 'ss'"):
        lut.read_table(path, sg13g2, "sg13_lv_nmos", 0.13, "ss")
    with pytest.raises(lut.TableError, match="length 0.13 um, not 0.26 um"):
        lut.read_table(path, sg13g2, "sg13_lv_nmos", 0.26, "tt")
    with pytest.raises(lut.TableError, match="device 'sg13_lv_nmos', not 'sg13_lv_pmos'"):
        lut.read_table(path, sg13g2, "sg13_lv_pmos", 0.13, "tt")


def test_reader_fails_on_a_truncated_or_incomplete_table(tables, project, tmp_path):
    tables("ihp-sg13g2", "sg13_lv_nmos", 0.13, "tt")
    kit = get_kit("ihp-sg13g2")
    path = lut.table_path(project, kit, "sg13_lv_nmos", 0.13, "tt")

    truncated = tmp_path / "truncated.npz"
    truncated.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(lut.TableError, match="not a readable table"):
        lut.read_table(truncated, kit, "sg13_lv_nmos", 0.13, "tt")

    incomplete = tmp_path / "incomplete.npz"
    with zipfile.ZipFile(path) as source, zipfile.ZipFile(incomplete, "w") as target:
        for item in source.namelist():
            if item != "gm.npy":
                target.writestr(item, source.read(item))
    with pytest.raises(lut.TableError, match="gm"):
        lut.read_table(incomplete, kit, "sg13_lv_nmos", 0.13, "tt")

    with pytest.raises(lut.TableError, match="no such table"):
        lut.read_table(tmp_path / "absent.npz", kit, "sg13_lv_nmos", 0.13, "tt")


@pytest.mark.parametrize("argv, message", [
    (["--kit", "nokit", "--device", "sg13_lv_nmos"], "unknown kit 'nokit'"),
    (["--kit", "nokit", "--device", "sg13_lv_nmos", "--corner", "tt"], "unknown kit 'nokit'"),
    (["--kit", "ihp-sg13g2", "--device", "nodevice"], "unknown device 'nodevice'"),
    (["--kit", "ihp-sg13g2", "--device", "nodevice", "--corner", "tt"],
     "unknown device 'nodevice'"),
    (["--kit", "ihp-sg13g2", "--device", "nfet_01v8"], "unknown device 'nfet_01v8'"),
    (["--kit", "ihp-sg13g2", "--device", "sg13_lv_nmos", "--corner", "nocorner"],
     "unknown corner 'nocorner'"),
    (["--kit", "ihp-sg13g2", "--device", "sg13_lv_nmos", "--jobs", "0"], "--jobs 0"),
])
def test_command_stops_on_unknown_names_and_writes_nothing(argv, message, tmp_path, root,
                                                           capsys):
    (tmp_path / "signoff").symlink_to(root / "signoff")
    status = main(["lut", "--l", "0.13", "--root", str(tmp_path)] + argv)
    assert status == 2
    error = capsys.readouterr().err
    assert error.startswith("vastra: ") and message in error
    assert sorted(path.name for path in tmp_path.iterdir()) == ["signoff"]


def limits_with(root, folder, kit, corners):
    """A project root in `folder` holding a copy of the kit's limits file with only some
    corners, each given by name or as a whole corner."""
    text = (root / "signoff" / f"vga_fine_{kit.file_name}.limits.toml").read_text()
    head, *blocks = text.split("\n[[")
    kept = [block for block in blocks if not block.startswith("corner]]")]
    whole = [read_corners(root, kit)[corner] if isinstance(corner, str) else corner
             for corner in corners]
    added = ["corner]]\n" + "\n".join(f"{key} = {json.dumps(value)}"
                                       for key, value in corner.items()) + "\n"
             for corner in whole]
    (folder / "signoff").mkdir()
    (folder / "signoff" / f"vga_fine_{kit.file_name}.limits.toml").write_text(
        "\n[[".join([head] + added + kept))
    assert list(read_corners(folder, kit)) == [corner["name"] for corner in whole]


def written(output):
    return sorted(line.removeprefix("wrote ") for line in output.splitlines())


def test_command_without_a_corner_builds_every_corner(root, tmp_path, capsys):
    kit = get_kit("ihp-sg13g2")
    limits_with(root, tmp_path, kit, ["tt", "ss"])
    status = main(["lut", "--kit", kit.name, "--device", "sg13_lv_nmos", "--l", "0.13",
                   "--root", str(tmp_path)])
    assert status == 0
    paths = {corner: lut.table_path(tmp_path, kit, "sg13_lv_nmos", 0.13, corner)
             for corner in ("tt", "ss")}
    assert written(capsys.readouterr().out) == sorted(str(path) for path in paths.values())
    assert sorted(path.name for path in paths["tt"].parent.iterdir()) == \
        sorted(["run"] + [path.name for path in paths.values()])
    for corner, path in paths.items():
        assert lut.read_table(path, kit, "sg13_lv_nmos", 0.13, corner).header["vdd"] == \
            read_corners(root, kit)[corner]["vdd"]


def test_command_names_a_failed_table_and_leaves_no_file_of_it(root, tmp_path, capsys):
    kit = get_kit("ihp-sg13g2")
    broken = dict(name="broken", process="nosuch", vdd=1.2, temp=25)
    limits_with(root, tmp_path, kit, ["tt", broken])
    status = main(["lut", "--kit", kit.name, "--device", "sg13_lv_nmos", "--l", "0.13",
                   "--jobs", "2", "--root", str(tmp_path)])
    assert status == 2
    shown = capsys.readouterr()
    good = lut.table_path(tmp_path, kit, "sg13_lv_nmos", 0.13, "tt")
    assert written(shown.out) == [str(good)]
    assert "vastra: table sg13_lv_nmos_l0.13_broken failed" in shown.err
    assert sorted(path.name for path in good.parent.iterdir()) == ["run", good.name]


def test_command_takes_the_short_name_of_the_kit_symbol(root, tmp_path, capsys):
    kit = get_kit("sky130A")
    (tmp_path / "signoff").symlink_to(root / "signoff")
    status = main(["lut", "--kit", kit.name, "--device", "nfet_01v8", "--l", "0.15",
                   "--corner", "tt", "--root", str(tmp_path)])
    assert status == 0
    path = lut.table_path(tmp_path, kit, "sky130_fd_pr__nfet_01v8", 0.15, "tt")
    assert written(capsys.readouterr().out) == [str(path)]
    assert path.name == "sky130_fd_pr__nfet_01v8_l0.15_tt.npz"
    table = lut.read_table(path, kit, "sky130_fd_pr__nfet_01v8", 0.15, "tt")
    assert (table.header["device"], table.header["polarity"]) == ("sky130_fd_pr__nfet_01v8", 1)


def test_kit_table_names_the_symbols_short_names():
    sky130 = get_kit("sky130A")
    assert sky130.device_name("pfet_01v8") == "sky130_fd_pr__pfet_01v8"
    assert sky130.device_name("sky130_fd_pr__pfet_01v8") == "sky130_fd_pr__pfet_01v8"
    for kit in map(get_kit, ("sky130A", "ihp-sg13g2")):
        assert set(kit.short_names.values()) <= set(kit.devices)


def test_table_write_that_fails_leaves_no_file(tmp_path, monkeypatch):
    def cut(stream, **arrays):
        stream.write(b"PK")
        raise OSError("disk full")
    monkeypatch.setattr(np, "savez", cut)
    axes = lut.grid(1.32)
    path = tmp_path / "table.npz"
    with pytest.raises(OSError, match="disk full"):
        lut.write_table(path, {}, axes, {name: np.zeros([len(axis) for axis in axes])
                                         for name in lut.COLUMNS})
    assert list(tmp_path.iterdir()) == []


def test_sweep_output_cut_short_or_missing_fails(tables, project, tmp_path):
    tables("ihp-sg13g2", "sg13_lv_nmos", 0.13, "tt")
    kit = get_kit("ihp-sg13g2")
    run = lut.table_path(project, kit, "sg13_lv_nmos", 0.13, "tt").parent / "run"
    raw = run / "sg13_lv_nmos_l0.13_tt" / "sweep.raw"
    plots = lut.read_raw(raw)
    axes = lut.grid(1.32)
    assert len(plots) == len(axes[1]) * len(axes[2])

    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(lut.TableError, match="cut short"):
        lut.read_raw(cut)
    with pytest.raises(lut.TableError, match="wrote no output"):
        lut.read_raw(tmp_path / "absent.raw")
    with pytest.raises(lut.TableError, match=f"{len(plots) - 1} of {len(plots)} bias points"):
        lut.reduce(kit, "sg13_lv_nmos", axes, plots[:-1], 1.0)
