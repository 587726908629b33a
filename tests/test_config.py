import pytest

from measure.config import tables
from measure.wave import MeasureError


def test_included_tables_come_first(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "locked"\n')
    top = tmp_path / "top.toml"
    top.write_text('include = "%s"\n[[spec]]\nname = "own"\n[[corner]]\nname = "tt"\n' % (tmp_path / "limits.toml"))
    found = tables(str(top), ("spec", "corner", "fault"))
    assert [row["name"] for row in found["spec"]] == ["locked", "own"]
    assert [corner["name"] for corner in found["corner"]] == ["tt"]
    assert found["fault"] == []


def test_a_file_that_includes_itself_fails(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text('include = "%s"\n' % path)
    with pytest.raises(MeasureError, match="includes itself"):
        tables(str(path), ("spec",))


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        tables(str(tmp_path / "none.toml"), ("spec",))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(MeasureError, match="cannot read"):
        tables(str(garbled), ("spec",))
