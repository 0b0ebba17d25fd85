import pytest

from vastra.cli import main
from vastra.kits import KitError, get_kit


def test_known_kits_map_their_names():
    assert get_kit("sky130A").signoff_name == "sky130"
    assert get_kit("ihp-sg13g2").file_name == "sg13g2"


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")


@pytest.mark.parametrize("argv", [["layout", "vga-unit", "--kit", "nokit"]])
def test_every_command_stops_on_unknown_kit_and_writes_nothing(argv, tmp_path, root, capsys):
    (tmp_path / "cells").symlink_to(root / "cells")
    status = main(argv + ["--root", str(tmp_path)])
    assert status == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cells"]


def test_unknown_block_is_refused(tmp_path, capsys):
    assert main(["layout", "nocell", "--kit", "sky130A", "--root", str(tmp_path)]) == 2
    assert "unknown block 'nocell'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
