import pytest

from vastra.kits import get_kit
from vastra.specification import SpecificationError, read_corners

CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'


def write_limits(folder, text):
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff" / "vga_fine_sg13g2.limits.toml").write_text(text)


def test_corners_of_the_project_limits(root):
    corners = read_corners(root, get_kit("ihp-sg13g2"))
    assert list(corners) == ["tt", "ss", "ss_rlow", "ff", "ff_rhigh"]
    assert (corners["ss"]["process"], corners["ss"]["temp"], corners["ss"]["vdd"]) == \
        ("ss", 125, 1.08)


@pytest.mark.parametrize("text, message", [
    ('kit = "ihp-sg13g2"\n' + CORNER.replace('temp = 25\n', ''), "a corner lacks temp"),
    ('kit = "ihp-sg13g2"\n', "names no corner"),
    ('kit = "sky130"\n' + CORNER, "written for kit 'sky130'"),
    ('kit = "ihp-sg13g2"\n[[corner]\n', "vga_fine_sg13g2.limits.toml"),
])
def test_unreadable_limits_fail(text, message, tmp_path):
    write_limits(tmp_path, text)
    with pytest.raises(SpecificationError, match=message):
        read_corners(tmp_path, get_kit("ihp-sg13g2"))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SpecificationError, match="no such limits file"):
        read_corners(tmp_path, get_kit("ihp-sg13g2"))
