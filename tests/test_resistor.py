import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vastra import resistor
from vastra.kits import KitError, get_kit
from vastra.resistor import ResistorError
from vastra.specification import read_corners

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
SKY130 = PDK_ROOT / "sky130A/libs.tech/combined"
SG13G2 = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STRIPS = {"sky130A": (5.73, 3.6), "ihp-sg13g2": (2.0, 1.5)}


@pytest.fixture(scope="module")
def project(tmp_path_factory, root):
    folder = tmp_path_factory.mktemp("project")
    (folder / "signoff").symlink_to(root / "signoff")
    return folder


def corners(project, kit_name):
    return read_corners(project, get_kit(kit_name))


def parameter(text, name):
    """The leading number that a model file gives a parameter, before any corner term."""
    found = re.search(rf"\b{name}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", text)
    assert found, f"no parameter {name}"
    return float(found.group(1))


def test_sky130_strip_at_tt_follows_the_model_parameters(project):
    kit = get_kit("sky130A")
    width, length = STRIPS["sky130A"]
    measured = resistor.measure(kit, [corners(project, "sky130A")["tt"]], width, length,
                                root=project)["tt"]

    # sw_sky130_fd_pr__res_high_po_rs in continuous/parameters_res_nom.spice, rhead_ps of the
    # subcircuit in continuous/models_resistors.spice, crpf_precision (F/m2) of
    # sky130_fd_pr__model__parasitic__cap_p2ps in continuous/models_capacitors.spice
    sheet = parameter((SKY130 / "continuous/parameters_res_nom.spice").read_text(),
                      "sw_sky130_fd_pr__res_high_po_rs")
    head = parameter((SKY130 / "continuous/models_resistors.spice").read_text(), "rhead_ps")
    area_capacitance = parameter((SKY130 / "continuous/models_capacitors.spice").read_text(),
                                 "crpf_precision") * 1e-12

    # The subcircuit's body is l + 0.247 long and w - 0.001 wide, its head w + 0.1558 wide, and
    # each end carries half of a plate l + 2.08 long.
    body = width - 0.001
    ohms = sheet * (length + 0.247) / body + head / (body + 0.1558)
    capacitance = 0.5 * area_capacitance * body * (length + 2.08)
    assert measured.ohms == pytest.approx(ohms, rel=0.02)
    assert measured.capacitance_f == pytest.approx(capacitance, rel=0.02)


def test_sg13g2_strip_at_tt_follows_the_model_parameters(project):
    kit = get_kit("ihp-sg13g2")
    width, length = STRIPS["ihp-sg13g2"]
    measured = resistor.measure(kit, [corners(project, "ihp-sg13g2")["tt"]], width, length,
                                root=project)["tt"]

    # rsh_rppd of section res_typ in cornerRES.lib; rzspec (ohm m), lhead (m), cax (F/um2) and
    # cpx (F/um) of subcircuit rppd in resistors_mod.lib
    sheet = parameter((SG13G2 / "cornerRES.lib").read_text(), "rsh_rppd")
    subcircuit = re.search(r"^\.subckt rppd .*?^\.ends rppd",
                           (SG13G2 / "resistors_mod.lib").read_text(), re.S | re.M).group(0)
    contact = parameter(subcircuit, "rzspec") * 1e6 / width
    head = parameter(subcircuit, "lhead") * 1e6
    area_capacitance = parameter(subcircuit, "cax")
    perimeter_capacitance = parameter(subcircuit, "cpx")

    # The width grows by 0.006 um in the subcircuit and by xw = 0.006 um in the model. Each end
    # carries half of the area and perimeter capacitance behind its contact resistance.
    ohms = 2 * contact + sheet * length / (width + 0.012)
    end = (area_capacitance * 0.5 * (length + head) * width
           + perimeter_capacitance * (length + head + width))
    capacitance = end * (((ohms - contact) / ohms) ** 2 + (contact / ohms) ** 2)
    assert measured.ohms == pytest.approx(ohms, rel=0.02)
    assert measured.capacitance_f == pytest.approx(capacitance, rel=0.02)


def test_measure_takes_the_corners_of_the_limits_file(project):
    listed = corners(project, "ihp-sg13g2")
    measured = resistor.measure(get_kit("ihp-sg13g2"), listed, 2.0, 1.5, root=project)
    assert list(measured) == list(listed)
    assert all(strip.ohms > 0 and strip.capacitance_f > 0 for strip in measured.values())


@pytest.mark.parametrize("kit_name, low, high", [("sky130A", "low", "high"),
                                                 ("ihp-sg13g2", "bcs", "wcs")])
def test_resistor_corners_rise_from_low_through_typical_to_high(kit_name, low, high, project):
    kit = get_kit(kit_name)
    width, length = STRIPS[kit_name]
    named = [{"name": f"r{part}", "process": "tt", "vdd": kit.vdd, "temp": 25, "res": part,
              "cap": part} for part in (low, "typ", high)]
    measured = resistor.measure(kit, named, width, length, root=project)
    ohms = [measured[f"r{part}"].ohms for part in (low, "typ", high)]
    assert ohms[0] < ohms[1] < ohms[2]
    if kit_name == "sky130A":
        capacitance = [measured[f"r{part}"].capacitance_f for part in (low, "typ", high)]
        assert capacitance[0] < capacitance[1] < capacitance[2]


@pytest.mark.parametrize("kit_name, ohms", [("sky130A", 277.8), ("ihp-sg13g2", 230.2)])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff_rhigh"])
def test_length_for_gives_the_asked_resistance(kit_name, ohms, corner, project):
    kit = get_kit(kit_name)
    width = STRIPS[kit_name][0]
    length = resistor.length_for(kit, corner, width, ohms, root=project)
    assert length == pytest.approx(round(length / kit.grid_um) * kit.grid_um, abs=1e-9)
    again = resistor.measure(kit, [corners(project, kit_name)[corner]], width, length,
                             root=project)[corner]
    assert again.ohms == pytest.approx(ohms, rel=0.005)


def full_sky130_library(corner):
    """The section of a corner as the sign-off tool composes it, every card included."""
    library = SKY130 / "sky130.lib.spice"
    section = re.search(rf"^\.lib {corner['process']}[ \t]*$(.*?)^\.endl", library.read_text(),
                        re.S | re.M).group(1)
    cards = [f".include {library.parent / line.split()[1]}" if line.startswith(".include")
             else line for line in section.splitlines() if line.startswith(".")]
    text = "\n".join(cards)
    res, cap = corner["res"], corner["cap"]
    text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
    return text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")


def test_smaller_sky130_model_load_gives_the_full_library_resistor(project, tmp_path):
    kit = get_kit("sky130A")
    width, length = STRIPS["sky130A"]
    corner = corners(project, "sky130A")["ss"]
    assert (corner["res"], corner["cap"]) == ("high", "high")
    measured = resistor.measure(kit, [corner], width, length, root=project)["ss"]

    top, bottom = corner["vdd"], corner["vdd"] - 0.3
    lines = ["* full library", full_sky130_library(corner), f".temp {corner['temp']}",
             f"XR a b 0 sky130_fd_pr__res_high_po W={width} L={length} mult=1 m=1",
             f"VT a 0 DC {top}", f"VB b 0 DC {bottom} AC 1",
             ".control", "set numdgt=10", "op", "print i(vt)", "ac lin 1 10meg 10meg",
             "print imag(i(vb))", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    shutil.copyfile(os.path.expandvars(kit.spiceinit), tmp_path / ".spiceinit")
    shown = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                           text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), check=True)
    current = float(re.search(r"^i\(vt\)\s*=\s*(\S+)", shown.stdout, re.M).group(1))
    admittance = float(re.search(r"^imag\(i\(vb\)\)\s*=\s*(\S+)", shown.stdout, re.M).group(1))

    assert measured.ohms == pytest.approx(0.3 / -current, rel=1e-6)
    assert measured.capacitance_f == pytest.approx(-admittance / (2 * math.pi * 1e7),
                                                   rel=1e-6)


def test_widths_snap_to_the_kit_rules():
    sky130, sg13g2 = get_kit("sky130A"), get_kit("ihp-sg13g2")
    assert resistor.snap_width(sky130, 1.0) == 0.69
    assert resistor.snap_width(sky130, 0.1) == 0.35
    assert resistor.snap_width(sky130, 9.0) == 5.73
    assert resistor.snap_width(sg13g2, 2.0012) == 2.0
    assert resistor.snap_width(sg13g2, 1.2376) == 1.24
    assert resistor.snap_width(sg13g2, 0.3) == 0.5


@pytest.mark.parametrize("kit_name, width, length, message", [
    ("sky130A", 1.0, 3.6, "1 um is not an allowed width .* snap_width gives 0.69 um"),
    ("sky130A", 5.73, 0.3, "length 0.3 um .* below the least of sky130A, 0.5 um"),
    ("ihp-sg13g2", 0.4, 1.5, "width 0.4 um .* below the least of ihp-sg13g2, 0.5 um"),
    ("ihp-sg13g2", 2.0, 0.45, "length 0.45 um .* below the least of ihp-sg13g2, 0.5 um"),
    ("ihp-sg13g2", 2.0012, 1.5, "off the 0.005 um grid"),
])
def test_measure_refuses_a_strip_the_kit_does_not_allow(kit_name, width, length, message,
                                                       project):
    kit = get_kit(kit_name)
    with pytest.raises(ResistorError, match=message):
        resistor.measure(kit, [corners(project, kit_name)["tt"]], width, length, root=project)
    name = f"tt_w{resistor._number(width)}_l{resistor._number(length)}"
    assert not (project / "build" / "size" / kit.file_name / "resistor" / name).exists()


@pytest.mark.parametrize("corner, message", [
    ({"name": "nocorner", "process": "ss", "vdd": 1.6, "temp": 100},
     "corner 'nocorner' gives no res, and the limits file of sky130A names no such corner"),
    ({"name": "slow", "process": "ss", "vdd": 1.6, "temp": 100, "res": "wcs", "cap": "wcs"},
     "res 'wcs' is not one of typ, low, high on sky130A"),
    ({"name": "slow", "process": "ss", "vdd": 1.6, "temp": 100, "res": "high"},
     "moves res and cap together"),
    ({"name": "slow", "process": "xx", "vdd": 1.6, "temp": 100, "res": "high", "cap": "high"},
     "no section 'xx'"),
    ({"name": "slow", "process": "ss", "temp": 100}, "lacks vdd"),
])
def test_measure_refuses_a_corner_it_cannot_compose(corner, message, project):
    with pytest.raises(ResistorError, match=message):
        resistor.measure(get_kit("sky130A"), [corner], 5.73, 3.6, root=project)


def test_length_for_refuses_a_resistance_below_the_least_length(project):
    with pytest.raises(ResistorError, match="below the .* ohm of the least length, 0.5 um"):
        resistor.length_for(get_kit("ihp-sg13g2"), "tt", 2.0, 20.0, root=project)


def test_garbled_or_missing_output_fails(project, tmp_path):
    kit = get_kit("ihp-sg13g2")
    resistor.measure(kit, [corners(project, "ihp-sg13g2")["tt"]], 2.0, 1.5, root=project)
    output = project / "build/size/sg13g2/resistor/tt_w2_l1.5" / resistor.OUTPUT
    assert len(resistor.read_output(output, 0.3, 1)) == 1

    cut = tmp_path / "cut.raw"
    cut.write_bytes(output.read_bytes()[:-8])
    with pytest.raises(ResistorError, match="cut short"):
        resistor.read_output(cut, 0.3, 1)
    with pytest.raises(ResistorError, match="wrote no output"):
        resistor.read_output(tmp_path / "absent.raw", 0.3, 1)
    with pytest.raises(ResistorError, match="lacks strip 1"):
        resistor.read_output(output, 0.3, 2)

    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(output.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(ResistorError, match="cannot read a plot header"):
        resistor.read_output(garbled, 0.3, 1)


def test_missing_ngspice_fails(project, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResistorError, match="cannot run ngspice"):
        resistor.measure(get_kit("ihp-sg13g2"), [corners(project, "ihp-sg13g2")["tt"]], 2.0,
                         1.5, root=project)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")
    renamed = dataclasses.replace(get_kit("sky130A"), name="nokit")
    with pytest.raises(ResistorError, match="no poly resistor is known on kit 'nokit'"):
        resistor.snap_width(renamed, 1.0)
    with pytest.raises(ResistorError, match="no poly resistor is known on kit 'nokit'"):
        resistor.measure(renamed, [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}],
                         5.73, 3.6)
