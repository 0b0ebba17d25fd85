import re
import shutil
import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(patch):
    return re.findall(r"^--- a/(\S+)", patch.read_text(), flags=re.MULTILINE)


def dry_run(patch, folder):
    return subprocess.run(["patch", "-p1", "--dry-run", "-d", str(folder), "-i", str(patch)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_each_fault_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    assert touched(patch)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_each_fault_applies_to_the_committed_files(tmp_path, patch):
    for name in touched(patch):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    done = dry_run(patch, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_fault_whose_context_has_moved_does_not_apply(tmp_path):
    patch = ROOT / "tests" / "faults" / "load_resistor_halved_sky130.patch"
    name = touched(patch)[0]
    (tmp_path / name).parent.mkdir(parents=True)
    text = (ROOT / name).read_text()
    moved = re.sub(r"resistor_l=[0-9.]+", "resistor_l=9.99", text)
    assert moved != text
    (tmp_path / name).write_text(moved)
    assert dry_run(patch, tmp_path).returncode != 0
