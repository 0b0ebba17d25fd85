import json
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from vastra import verify
from vastra.kits import KITS

FOLDERS = {kit.name: kit.file_name for kit in KITS.values()}


@pytest.fixture
def project(tmp_path, root):
    """A project that reads the device tables of `make tables` and the committed sizes."""
    for folder in ("signoff", "specs", "cells"):
        (tmp_path / folder).symlink_to(root / folder)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "lut").symlink_to(root / "build" / "lut")
    return tmp_path


def vastra(project, source, *argv):
    environment = dict(os.environ, PYTHONPATH=str(source))
    return subprocess.run([sys.executable, "-m", "vastra", *argv, "--root", str(project)],
                          capture_output=True, text=True, env=environment)


def predicted_at(project, source, kit, param=None):
    folder = FOLDERS[kit]
    done = vastra(project, source, "size", "vga-fine", "--kit", kit, "--spec",
                  "specs/vga_fine.toml", "--at", param or f"cells/{folder}/vga_fine.param")
    return done, project / "build" / folder / "vga_fine.prediction.json"


def faulted_source(root, tmp_path):
    copy = tmp_path / "faulted"
    shutil.copytree(root / "src", copy / "src")
    patch = root / "tests" / "faults" / "other_kit_table.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    return copy / "src"


def bench_figures(prediction):
    """Bench figures that equal a prediction at tt, standing in for the benches of the clean
    design, which lie within tolerance of it."""
    tt = prediction["corners"]["tt"]
    point = tt["operating_point"]
    return {"ac": {"gain_db": [tt["gain_db"]], "bw_ghz": [tt["bandwidth_ghz"]]},
            "op": {"idd_ma": [tt["supply_ma"]], "pair_vgs_v": [point["pair_vgs"]],
                   "tail_v": [point["tail_node"]], "vcas_v": [point["vcas"]],
                   "output_cm_v": [point["output"]]}}


@pytest.mark.parametrize("kit", FOLDERS)
def test_prediction_at_the_committed_sizes_equals_the_search(project, root, kit):
    searched = root / "build" / FOLDERS[kit] / "vga_fine.prediction.json"
    assert searched.is_file(), "make size writes the search's prediction"
    search = json.loads(searched.read_text())
    assert "at" not in search, "build/ holds a prediction of vastra size --at: run make -B size"
    done, path = predicted_at(project, root / "src", kit)
    assert done.returncode == 0, done.stderr
    given = json.loads(path.read_text())
    assert given["at"] == f"cells/{FOLDERS[kit]}/vga_fine.param"
    for corner, figures in search["corners"].items():
        assert given["corners"][corner]["missing"] == {}
        assert given["corners"][corner]["gain_db"] == pytest.approx(figures["gain_db"], abs=0.01)
        assert given["corners"][corner]["bandwidth_ghz"] == pytest.approx(
            figures["bandwidth_ghz"], rel=0.001)


@pytest.mark.parametrize("text, message", [
    (None, "no such .param file"),
    (".param pair_w=1.01 pair_l=\n", "cannot read"),
    (".param pair_w=1.01 pair_l=0.15\n", "lacks cascode_w"),
])
def test_a_missing_or_garbled_param_stops_the_prediction(project, root, text, message):
    param = project / "given.param"
    if text is not None:
        param.write_text(text)
    shutil.copy(root / "cells" / "sg13g2" / "vga_fine.bias.sp", project / "vga_fine.bias.sp")
    done, path = predicted_at(project, root / "src", "ihp-sg13g2", "given.param")
    assert done.returncode == 2
    assert message in done.stderr
    assert not path.exists()


@pytest.mark.parametrize("kit", FOLDERS)
def test_the_other_kits_tables_fail_the_comparison(project, root, tmp_path, kit):
    tolerance = tomllib.loads((root / "specs" / "vga_fine.toml").read_text())["tolerance"]
    done, path = predicted_at(project, root / "src", kit)
    assert done.returncode == 0, done.stderr
    clean = json.loads(path.read_text())
    simulated = bench_figures(clean)
    rows = verify.comparisons("tt", simulated, clean, tolerance)
    assert all(row[-1] for row in rows)

    done, path = predicted_at(project, faulted_source(root, tmp_path), kit)
    assert done.returncode == 0, done.stderr
    assert "no gain_db from the tables" in done.stdout
    faulted = json.loads(path.read_text())
    failed = {row[0] for row in verify.comparisons("tt", simulated, faulted, tolerance)
              if not row[-1]}
    assert {"gain", "bandwidth", "pair VGS", "tail node"} <= failed


def test_the_search_refuses_the_other_kits_tables(project, root, tmp_path):
    # one candidate keeps the search short
    (project / "specs").unlink()
    (project / "specs").mkdir()
    text = (root / "specs" / "vga_fine.toml").read_text()
    own = text[text.index("[kit.ihp-sg13g2]"):]
    narrowed = own
    for key in ("pair_lengths", "cascode_lengths", "compensation_lengths", "tail_vds_v"):
        line = next(line for line in own.splitlines() if line.startswith(key))
        first = line.split("[", 1)[1].split(",")[0].rstrip("]")
        narrowed = narrowed.replace(line, f"{key} = [{first}]")
    (project / "specs" / "vga_fine.toml").write_text(text.replace(own, narrowed))
    done = vastra(project, faulted_source(root, tmp_path), "size", "vga-fine", "--kit",
                  "ihp-sg13g2", "--spec", "specs/vga_fine.toml")
    assert done.returncode == 2
    assert "no candidate meets its targets" in done.stderr
    assert not (project / "build" / "sg13g2" / "vga_fine.prediction.json").exists()
