import pytest

from akin_sizer.corners import CornerError, read_corners

TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'


def write(tmp_path, text: str):
    path = tmp_path / "case.limits.toml"
    path.write_text(text)
    return path


def test_pixel_limits(repo):
    corners = read_corners(repo / "signoff" / "pixel.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ff_cold"]
    assert [corner.temp_c for corner in corners] == [27, 85, -40]
    assert [corner.process for corner in corners] == ["tt", "ss", "ff"]
    assert [corner.res for corner in corners] == ["nom", "high", "low"]
    assert [corner.cap for corner in corners] == ["nom", "high", "low"]
    assert {corner.vdd for corner in corners} == {3.3}


def test_missing_file(tmp_path):
    with pytest.raises(CornerError, match=r"cannot read limits file .*absent\.limits\.toml"):
        read_corners(tmp_path / "absent.limits.toml")


def test_garbled_toml(tmp_path):
    path = write(tmp_path, '[[corner]\nname = "tt"\n')
    with pytest.raises(CornerError, match=r"case\.limits\.toml: Expected '\]\]'"):
        read_corners(path)


def test_no_corners(tmp_path):
    path = write(tmp_path, 'kind = "analog"\nkit = "sky130"\n')
    with pytest.raises(CornerError, match=r"case\.limits\.toml: no \[\[corner\]\] entries"):
        read_corners(path)


def test_corner_without_temp(tmp_path):
    path = write(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n')
    with pytest.raises(CornerError, match=r"case\.limits\.toml: corner tt has no temp"):
        read_corners(path)


def test_temp_as_text(tmp_path):
    path = write(tmp_path, TT.replace("temp = 27", 'temp = "27"'))
    with pytest.raises(CornerError, match=r"case\.limits\.toml: corner tt has temp = '27', not a number"):
        read_corners(path)


def test_unknown_process(tmp_path):
    path = write(tmp_path, TT.replace('process = "tt"', 'process = "nokit"'))
    with pytest.raises(CornerError, match=r"case\.limits\.toml: corner tt has process 'nokit'"):
        read_corners(path)


def test_res_without_cap(tmp_path):
    path = write(tmp_path, TT + 'res = "high"\n')
    with pytest.raises(CornerError, match=r"case\.limits\.toml: corner tt sets only one of res and cap"):
        read_corners(path)


def test_duplicated_corner(tmp_path):
    path = write(tmp_path, TT + "\n" + TT.replace("temp = 27", "temp = 85"))
    with pytest.raises(CornerError, match=r"case\.limits\.toml: corner tt is given twice"):
        read_corners(path)
