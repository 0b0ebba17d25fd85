import pytest

from vastra.params import ParamError, cell_counts, read_param_lines, read_params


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


def test_param_lines_of_an_include_with_other_statements(tmp_path):
    path = tmp_path / "bias.sp"
    path.write_text("* a bias include\n.param vref=0.4 vcm=0.77\n.subckt reference plus minus\n"
                    "XR plus minus 0 rppd w=2u l=60u\n.ends\n")
    assert read_param_lines(path) == {"vref": 0.4, "vcm": 0.77}


def test_param_lines_fail_on_a_garbled_line_or_none(tmp_path):
    path = tmp_path / "bias.sp"
    path.write_text(".param vref=0.4 vcm\n")
    with pytest.raises(ParamError, match="cannot read"):
        read_param_lines(path)
    path.write_text(".subckt reference plus minus\n.ends\n")
    with pytest.raises(ParamError, match="no .param line"):
        read_param_lines(path)
    with pytest.raises(ParamError, match="no such include"):
        read_param_lines(tmp_path / "absent.sp")


def test_cell_counts_follow_the_cells_and_name_the_missing_ones():
    params = {"cell0_units": 24.0, "cell2_units": 3.0}
    assert cell_counts(params, 3) == ([24, 0, 3], ["cell1_units"])
    assert cell_counts(dict(params, cell1_units=3.0), 3) == ([24, 3, 3], [])
