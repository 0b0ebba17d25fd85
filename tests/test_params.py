import pytest

from vastra.params import ParamError, read_params


def test_reads_name_number_pairs(tmp_path):
    path = tmp_path / "cell.param"
    path.write_text("* sizes\n.param a=1 b=0.15\n.param c=2e-6\n")
    assert read_params(path) == {"a": 1.0, "b": 0.15, "c": 2e-6}


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamError, match="no such"):
        read_params(tmp_path / "absent.param")


@pytest.mark.parametrize("text", [".param a=1 b=\n", ".param a=one\n", "a=1\n", "* only a comment\n",
                                  ".param a=1 junk\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "cell.param"
    path.write_text(text)
    with pytest.raises(ParamError):
        read_params(path)
