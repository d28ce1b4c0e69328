"""The README's results table is the datasheet's: regenerated from docs/datasheet.md it is
what the README holds (make datasheet writes both)."""
import pytest

from nudrel.report import readme


def test_glance_table_is_current(tmp_path):
    copy = tmp_path / "README.md"
    copy.write_text(readme.README.read_text())
    readme.write(copy)
    assert copy.read_text() == readme.README.read_text(), "run make datasheet"


def test_glance_follows_the_datasheet(tmp_path):
    ds = tmp_path / "datasheet.md"
    ds.write_text(readme.DATASHEET.read_text().replace("| trip_v |", "| trip_v_renamed |", 1))
    assert "trip_v_renamed" in readme.glance(ds)


def test_readme_speaks_for_itself():
    text = readme.README.read_text()
    for word in ("kind `chip`", "the " + "bri" + "ef"):
        assert word not in text, f"README uses '{word}', which needs outside context"
    assert "Apache" in text and "PDK_ROOT" in text


def test_escaped_pipe_stays_in_its_cell_and_each_at_column_is_kept(tmp_path):
    """A condition such as |model - sim| is escaped in the datasheet; the schematic's and the
    extracted view's locations are two columns, not one name read twice."""
    ds = tmp_path / "datasheet.md"
    ds.write_text("| id | conditions | worst | at | worst (extracted) | at (extracted) |\n"
                  "|---|---|---|---|---|---|\n"
                  "| e | \\|model - sim\\| / sim | 12.6 | fs 70C 3V | 18.4 | ss 0C 3V |\n")
    (row,) = readme.datasheet_rows(ds)
    assert row["conditions"] == "\\|model - sim\\| / sim"
    assert row["at"] == "fs 70C 3V" and row["at (extracted)"] == "ss 0C 3V"
    ds.write_text(ds.read_text().replace("\\|model - sim\\|", "|model - sim|"))
    with pytest.raises(ValueError, match="cells"):
        readme.datasheet_rows(ds)
