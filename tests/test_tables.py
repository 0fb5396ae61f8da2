import pytest

from tabnix.tables import number, read_rows

FIELDS = ("a", "b")


def write(path, text):
    path.write_text(text)
    return path


def test_rows_after_the_header(tmp_path):
    path = write(tmp_path / "t.csv", "a,b\n1,2\n\n3,4\n")
    assert read_rows(path, FIELDS) == [["1", "2"], ["3", "4"]]


@pytest.mark.parametrize("text", ["b,a\n1,2\n", "a\n1\n", ""])
def test_wrong_or_missing_header_fails(tmp_path, text):
    with pytest.raises(ValueError, match="header"):
        read_rows(write(tmp_path / "t.csv", text), FIELDS)


def test_short_row_fails_and_names_its_line(tmp_path):
    with pytest.raises(ValueError, match=r"t\.csv:3: 1 fields for 2"):
        read_rows(write(tmp_path / "t.csv", "a,b\n1,2\n3\n"), FIELDS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_rows(tmp_path / "none.csv", FIELDS)


def test_number_known_and_refused():
    assert number(" -2.5e-3 ", "here") == -0.0025
    for text in ("nan", "inf", "x", None):
        with pytest.raises(ValueError, match="here"):
            number(text, "here")
