"""Table reader tests"""

import pytest

from kimira.table import read_rows


def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def test_rows_skip_comments_and_number_from_the_header(tmp_path):
    path = write(tmp_path, "# title\nname,value\na,1\n# note\nb,2\n")
    assert [(number, record["name"]) for number, record in read_rows(path, ("name", "value"), "table")] == \
        [(2, "a"), (3, "b")]


def test_blank_only_where_allowed(tmp_path):
    path = write(tmp_path, "name,value\na,\n")
    assert read_rows(path, ("name", "value"), "table", blank=("value",))[0][1]["value"] == ""
    with pytest.raises(ValueError, match="row 2: wrong count of fields"):
        read_rows(path, ("name", "value"), "table", blank=("name",))


def test_extra_field_fails(tmp_path):
    with pytest.raises(ValueError, match="row 2: wrong count of fields"):
        read_rows(write(tmp_path, "name,value\na,1,2\n"), ("name", "value"), "table")


def test_empty_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no header line"):
        read_rows(write(tmp_path, "# only a title\n"), ("name",), "table")


def test_missing_table_names_what_it_is(tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit table"):
        read_rows(tmp_path / "absent.csv", ("name",), "nokit table")
