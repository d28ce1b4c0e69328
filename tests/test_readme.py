"""The README's results table is the datasheet's: regenerated from docs/datasheet.md it is
what the README holds (make datasheet writes both)."""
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
    for word in ("kind `chip`", "the brief"):
        assert word not in text, f"README uses '{word}', which needs outside context"
    assert "Apache" in text and "PDK_ROOT" in text
