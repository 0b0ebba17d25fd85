import math
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from vastra import lut, mismatch
from vastra.kits import get_kit
from vastra.mismatch import MismatchError, Spread

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
PDK_ROOT = os.environ["PDK_ROOT"]

CURRENT = 60e-6
VDS = 0.15

# Study F2's unit tails and its sigma of 200 samples at tt
TAILS = {
    "sky130A": dict(width=20.0, length=0.5, study=0.0161),
    "ihp-sg13g2": dict(width=18.0, length=0.25, study=0.0343),
}

SKY130_GLOBAL = f"{PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_global.spice"
SG13G2_MISMATCH = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# The sample sigma of 200 draws has a relative standard error of 1/sqrt(2*199) = 5 %, so a
# hand calculation and the study's figure are held to three of them. The hand calculations
# take every term that the kit draws, and taking ID as linear in each draw errs by about 0.1 %.
AGREEMENT = 0.15


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return tmp_path_factory.mktemp("mismatch")


@pytest.fixture(scope="module")
def spread(project):
    found = {}

    def run(kit_name, width, length, **options):
        key = (kit_name, width, length, tuple(sorted(options.items())))
        if key not in found:
            kit = get_kit(kit_name)
            found[key] = mismatch.current_spread(kit, kit.nmos, width, length, CURRENT, VDS,
                                                 root=project, **options)
        return found[key]
    return run


def kit_parameter(path, name):
    """The first value given to a parameter in one of the kit's model files."""
    found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", Path(path).read_text())
    assert found, f"{path} lacks {name}"
    return float(found.group(1))


def operating_points(kit, gate, sizes, folder):
    """Drain current and gm of mismatch-free devices in the kit's plain tt section."""
    folder.mkdir(parents=True)
    lines = ["* hand calculation", *lut.model_lines(kit, "tt"), ".temp 25",
             f"VG g 0 {gate:.12g}", f"VD d 0 {VDS}"]
    lines += [lut.instance_line(kit, f"X{index}", "d g 0 0", kit.nmos, width, length, 1)
              for index, (width, length) in enumerate(sizes)]
    lines += [".control", "set numdgt=12", "op"]
    for index in range(len(sizes)):
        lines.append(f"let current{index} = "
                     + lut.operating_point(kit, f"x{index}", kit.nmos, "id"))
        lines.append(f"let gm{index} = "
                     + kit.operating_point.format(instance=f"x{index}", device=kit.nmos,
                                                  quantity="gm"))
    lines += ["print " + " ".join(f"current{index} gm{index}" for index in range(len(sizes)))
              + " > op.txt", "quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    lut.run_ngspice(folder, kit)
    values = dict(re.findall(r"(\w+) = (\S+)", (folder / "op.txt").read_text()))
    return [(float(values[f"current{index}"]), float(values[f"gm{index}"]))
            for index in range(len(sizes))]


def test_sky130_spread_follows_the_threshold_mismatch(spread, tmp_path):
    kit = get_kit("sky130A")
    width, length = TAILS["sky130A"]["width"], TAILS["sky130A"]["length"]
    found = spread("sky130A", width, length)

    # threshold, the only draw of the device's subcircuit in continuous/models_fet.spice
    constant = kit_parameter(SKY130_GLOBAL, "sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    geometry = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                * (0.001 * 56 / (width * length) + 0.999))
    sigma_threshold = constant / math.sqrt(width * length) * geometry

    # gm/ID of a mismatch-free device at the spread's gate voltage
    [(current, gm)] = operating_points(kit, found.gate_v, [(width, length)], tmp_path / "op")
    assert current == pytest.approx(CURRENT, rel=1e-6)
    expected = gm / current * sigma_threshold

    assert found.sigma == pytest.approx(expected, rel=AGREEMENT)


def test_sg13g2_spread_follows_the_threshold_mismatch(spread, tmp_path):
    kit = get_kit("ihp-sg13g2")
    width, length = TAILS["ihp-sg13g2"]["width"], TAILS["ihp-sg13g2"]["length"]
    found = spread("ihp-sg13g2", width, length)

    # threshold and mobility constants, and the width and length offsets in m
    area = math.sqrt(width * length)
    sigma_threshold = kit_parameter(SG13G2_MISMATCH, "sg13g2_lv_nmos_delvto_mm") / area
    sigma_mobility = kit_parameter(SG13G2_MISMATCH, "sg13g2_lv_nmos_factuo_mm") / area
    length_offset = kit_parameter(SG13G2_MISMATCH, "sg13g2_lv_nmos_dl_mm") * 1e6
    width_offset = kit_parameter(SG13G2_MISMATCH, "sg13g2_lv_nmos_dw_mm") * 1e6

    # The kit also draws the width and the length, by 4 nm and 2 nm whatever the size. 2 nm on
    # a 0.25 um channel moves the current by about 1 %, so both terms are read from devices
    # that much wider and longer.
    sizes = [(width, length), (width, length + length_offset), (width + width_offset, length)]
    (current, gm), (longer, _), (wider, _) = operating_points(kit, found.gate_v, sizes,
                                                              tmp_path / "op")
    assert current == pytest.approx(CURRENT, rel=1e-6)
    terms = [gm / current * sigma_threshold, sigma_mobility, longer / current - 1,
             wider / current - 1]
    expected = math.sqrt(sum(term ** 2 for term in terms))

    assert found.sigma == pytest.approx(expected, rel=AGREEMENT)


@pytest.mark.parametrize("kit_name", sorted(TAILS))
def test_spread_matches_study_f2(spread, kit_name):
    tail = TAILS[kit_name]
    found = spread(kit_name, tail["width"], tail["length"])
    assert found.samples == 200
    assert found.mean_a == pytest.approx(CURRENT, rel=0.01)
    assert found.sigma == pytest.approx(tail["study"], rel=AGREEMENT)


@pytest.mark.parametrize("kit_name", sorted(TAILS))
def test_four_times_the_area_halves_the_spread(spread, kit_name):
    width, length = TAILS[kit_name]["width"], TAILS[kit_name]["length"]
    small = spread(kit_name, width, length)
    large = spread(kit_name, 2 * width, 2 * length)
    assert large.sigma / small.sigma == pytest.approx(0.5, rel=0.2)
    assert mismatch.coefficient(large, 2 * width, 2 * length) == \
        pytest.approx(mismatch.coefficient(small, width, length), rel=0.2)


def test_coefficient_is_a_fraction_times_um():
    found = Spread(sigma=0.02, mean_a=CURRENT, gate_v=0.7, samples=200, seed=7)
    assert mismatch.coefficient(found, 8.0, 0.5) == pytest.approx(0.04)
    with pytest.raises(MismatchError, match="no area"):
        mismatch.coefficient(found, 0.0, 0.5)


@pytest.mark.parametrize("kit_name", sorted(TAILS))
def test_samples_are_separate_draws(spread, project, kit_name):
    kit = get_kit(kit_name)
    width, length = TAILS[kit_name]["width"], TAILS[kit_name]["length"]
    found = spread(kit_name, width, length)
    folder = mismatch.run_folder(project, kit, kit.nmos, width, length, CURRENT, VDS, 200, 7, 1)
    _, reference, currents = mismatch.read_output(folder / mismatch.OUTPUT, 200)
    assert currents[0] != currents[1]
    assert len(set(currents)) == 200
    assert found.sigma > 0.005
    assert reference == pytest.approx(CURRENT, rel=1e-6)


def test_seed_repeats_the_spread_and_another_seed_changes_it(spread, tmp_path):
    kit = get_kit("sky130A")
    width, length = TAILS["sky130A"]["width"], TAILS["sky130A"]["length"]
    first = spread("sky130A", width, length, samples=20, seed=7)
    again = mismatch.current_spread(kit, kit.nmos, width, length, CURRENT, VDS, root=tmp_path,
                                    samples=20, seed=7)
    other = mismatch.current_spread(kit, kit.nmos, width, length, CURRENT, VDS, root=tmp_path,
                                    samples=20, seed=11)
    assert again == first
    assert other.sigma != first.sigma
    assert other.mean_a != first.mean_a

    # the mismatch-free device keeps its gate voltage whatever the draw
    assert other.gate_v == pytest.approx(first.gate_v, abs=1e-6)


def test_sky130_fet_models_alone_give_the_full_sections_spread(spread, tmp_path, monkeypatch):
    kit = get_kit("sky130A")
    width, length = TAILS["sky130A"]["width"], TAILS["sky130A"]["length"]
    models = lut.model_lines(kit, mismatch.PROCESSES["sky130A"])
    assert ".param MC_MM_SWITCH=1" in models
    assert any(line.endswith("continuous/models_global.spice") for line in models)
    smaller = spread("sky130A", width, length, samples=20, seed=7)

    # the full section loads in about 10 s
    library = lut._expand(kit.model_library)
    monkeypatch.setattr(lut, "model_lines",
                        lambda kit, process: [f".lib {library} {process}"])
    full = mismatch.current_spread(kit, kit.nmos, width, length, CURRENT, VDS, root=tmp_path,
                                   samples=20, seed=7)
    assert full.sigma == pytest.approx(smaller.sigma, rel=1e-9)
    assert full.mean_a == pytest.approx(smaller.mean_a, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (dict(samples=1), "at least 2"),
    (dict(device="nodevice"), "unknown device 'nodevice'"),
    (dict(kit=replace(get_kit("sky130A"), name="nokit")), "kit 'nokit'"),
    (dict(seed=0), "seed 0"),
    (dict(length_um=0.1), "length at least 0.15 um"),
])
def test_bad_requests_are_refused(tmp_path, change, message):
    kit = get_kit("sky130A")
    request = dict(kit=kit, device=kit.nmos, width_um=20.0, length_um=0.5, current_a=CURRENT,
                   vds=VDS, root=tmp_path)
    with pytest.raises(MismatchError, match=message):
        mismatch.current_spread(**dict(request, **change))
    assert not (tmp_path / "build").exists()


def test_output_short_of_samples_is_refused(tmp_path, monkeypatch):
    simulate = lut.run_ngspice

    def simulate_and_cut(folder, kit):
        simulate(folder, kit)
        output = folder / mismatch.OUTPUT
        output.write_text("\n".join(output.read_text().splitlines()[:-2]) + "\n")

    monkeypatch.setattr(lut, "run_ngspice", simulate_and_cut)
    kit = get_kit("ihp-sg13g2")
    with pytest.raises(MismatchError, match="3 samples, not 5"):
        mismatch.current_spread(kit, kit.nmos, 18.0, 0.25, CURRENT, VDS, root=tmp_path,
                                samples=5)


@pytest.mark.parametrize("text, message", [
    ("applied = 7e-01\nreference = 6e-05\ncurrents[0] = 6e-05\ncurrents[1] = oops\n",
     "cannot read 'currents\\[1\\] = oops'"),
    ("applied = 7e-01\nreference = 6e-05\ncurrents[0] = 6e-05\ncurrents[2] = 6e-05\n",
     "sample 2 where sample 1 was due"),
    ("applied = 7e-01\ncurrents[0] = 6e-05\ncurrents[1] = 6e-05\n", "lacks reference"),
    ("applied = 7e-01\nreference = 6e-05\ncurrents[0] = 6e-05\ncurrents[1] = 0\n",
     "carries no current"),
])
def test_broken_output_is_refused(tmp_path, text, message):
    output = tmp_path / mismatch.OUTPUT
    output.write_text(text)
    with pytest.raises(MismatchError, match=message):
        mismatch.read_output(output, 2)


def test_missing_output_is_refused(tmp_path):
    with pytest.raises(MismatchError, match="ngspice wrote no output"):
        mismatch.read_output(tmp_path / mismatch.OUTPUT, 2)


def test_missing_pdk_root_is_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    kit = get_kit("ihp-sg13g2")
    with pytest.raises(MismatchError, match="PDK_ROOT is not set"):
        mismatch.current_spread(kit, kit.nmos, 18.0, 0.25, CURRENT, VDS, root=tmp_path)
    assert not (tmp_path / "build").exists()


def test_missing_ngspice_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    kit = get_kit("ihp-sg13g2")
    with pytest.raises(MismatchError, match="cannot run ngspice"):
        mismatch.current_spread(kit, kit.nmos, 18.0, 0.25, CURRENT, VDS, root=tmp_path,
                                samples=5)


def test_ngspice_failure_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(lut, "model_lines",
                        lambda kit, process: [f".include {tmp_path / 'absent.spice'}"])
    kit = get_kit("ihp-sg13g2")
    with pytest.raises(MismatchError, match="ngspice stopped with status"):
        mismatch.current_spread(kit, kit.nmos, 18.0, 0.25, CURRENT, VDS, root=tmp_path,
                                samples=5)


def test_current_out_of_reach_below_the_supply_is_refused(tmp_path):
    kit = get_kit("ihp-sg13g2")
    with pytest.raises(MismatchError, match=r"at 1.2 V, not 0.01 A"):
        mismatch.current_spread(kit, kit.nmos, 2.0, 0.5, 0.01, VDS, root=tmp_path, samples=5)
