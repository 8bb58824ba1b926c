import pytest

from akin_sizer.tables import COLUMNS, RELATIVE_TOLERANCE, compare

NAME = "nfet_g5v0d10v5_tt.csv"
HEADER = [
    "# generator: akin_sizer.sweep",
    "# device: sky130_fd_pr__nfet_g5v0d10v5",
    "# corner: tt",
    "# process: tt",
    "# temp_c: 27",
    "# width_um: 5",
]
ROWS = [
    "1,0.4,1.65,0,2.5e-10,4.9e-09,8.1e-12,5.6e-15,0.72,5e-11,19.6,605,1.39e+05",
    "1,0.5,1.65,0,1.2e-09,2.3e-08,4.1e-11,5.7e-15,0.72,2.4e-10,19.2,561,6.42e+05",
    "1,0.6,1.65,0,5.4e-09,9.8e-08,1.9e-10,5.9e-15,0.72,1.08e-09,18.1,516,2.64e+06",
]

MIDDLE_ROW = len(HEADER) + 3


def lines(rows=ROWS, header=HEADER):
    return [*header, ",".join(COLUMNS), *rows]


def write(folder, name=NAME, content=None):
    folder.mkdir(exist_ok=True)
    (folder / name).write_text("\n".join(lines() if content is None else content) + "\n")


def with_current(current: str):
    rows = list(ROWS)
    rows[1] = rows[1].replace("1.2e-09", current, 1)
    return rows


def two_tables(folder):
    write(folder)
    write(folder, "pfet_g5v0d10v5_tt.csv")
    return folder


@pytest.fixture
def reference(tmp_path):
    return two_tables(tmp_path / "reference")


@pytest.fixture
def built(tmp_path):
    return two_tables(tmp_path / "built")


def test_tolerance_is_ten_ppm():
    assert RELATIVE_TOLERANCE == 1e-5


def test_identical_folders(reference, built):
    assert compare(reference, built) == []


@pytest.mark.parametrize("current", ["1.200006e-09", "1.199994e-09"])
def test_change_within_tolerance(reference, built, current):
    write(built, content=lines(with_current(current)))
    assert compare(reference, built) == []


@pytest.mark.parametrize("current", ["1.200024e-09", "1.199976e-09"])
def test_change_beyond_tolerance(reference, built, current):
    rows = with_current(current)
    write(built, content=lines(rows))
    assert compare(reference, built) == [
        f"{NAME} line {MIDDLE_ROW}: {rows[1]} built, {ROWS[1]} committed"]


def test_changed_header(reference, built):
    header = [line.replace("27", "28") for line in HEADER]
    write(built, content=lines(header=header))
    assert compare(reference, built) == [
        f"{NAME} line 5: '# temp_c: 28' built, '# temp_c: 27' committed"]


def test_missing_built_table(reference, built):
    (built / NAME).unlink()
    assert compare(reference, built) == [f"{built / NAME} was not built"]


def test_extra_built_table(reference, built):
    write(built, "nfet_g5v0d10v5_ss_hot.csv")
    assert compare(reference, built) == [
        f"{built / 'nfet_g5v0d10v5_ss_hot.csv'} is not committed in {reference}"]


def test_different_line_count(reference, built):
    write(built, content=lines(ROWS[:2]))
    assert compare(reference, built) == [f"{NAME}: 9 lines built, 10 committed"]


def test_empty_reference(tmp_path, built):
    empty = tmp_path / "empty"
    empty.mkdir()
    assert compare(empty, built) == [f"{empty} holds no tables"]


def test_text_where_a_number_was(reference, built):
    rows = with_current("none")
    write(built, content=lines(rows))
    assert compare(reference, built) == [
        f"{NAME} line {MIDDLE_ROW}: {rows[1]} built, {ROWS[1]} committed"]
