"""Schematics are generated: every committed .sch/.sym and README sizes table is what
`make schematics` writes from blocks/design.toml, so an edit made in xschem (lost at the next
regeneration) or a size typed into a README fails here."""
import shutil

from nudrel.core import design
from nudrel.core.tools import REPO
from nudrel.netlist import schematics


def _regenerate(tmp_path):
    root = tmp_path / "blocks"
    for b in design.blocks():
        (root / b).mkdir(parents=True)
        if (REPO / "blocks" / b / "README.md").is_file():
            shutil.copy(REPO / "blocks" / b / "README.md", root / b / "README.md")
    schematics.build(root=root)
    return root


def _stale(generated, committed):
    return [f"blocks/{b}/{b}{ext}" for b in design.blocks() for ext in (".sch", ".sym")
            if (generated / b / f"{b}{ext}").read_text() != (committed / b / f"{b}{ext}").read_text()]


def test_committed_schematics_are_the_generator_output(tmp_path):
    root = _regenerate(tmp_path)
    stale = _stale(root, REPO / "blocks")
    assert stale == [], f"{stale} differ from the generator: run make schematics (edit sizes in blocks/design.toml)"


def test_readme_sizes_are_the_generator_output(tmp_path):
    root = _regenerate(tmp_path)
    stale = [b for b in design.blocks()
             if (root / b / "README.md").read_text() != (REPO / "blocks" / b / "README.md").read_text()]
    assert stale == [], f"README sizes tables of {stale} are stale: run make schematics"


def test_every_generated_schematic_says_so():
    for b in design.blocks():
        assert schematics.GENERATED in (REPO / "blocks" / b / f"{b}.sch").read_text(), b
        assert schematics.README_BEGIN in (REPO / "blocks" / b / "README.md").read_text(), b


def test_a_hand_edit_is_seen(tmp_path):
    """The comparison can fail: a width edited in a scratch copy no longer matches."""
    root = _regenerate(tmp_path / "gen")
    edited = tmp_path / "edited"
    shutil.copytree(REPO / "blocks", edited)
    sch = edited / "precharge" / "precharge.sch"
    sch.write_text(sch.read_text().replace("W=2\n", "W=3\n", 1))   # as if resized in xschem
    assert _stale(root, edited) == ["blocks/precharge/precharge.sch"]


def test_design_table_is_the_netlister_block_list():
    from nudrel.netlist import xschem
    assert xschem.BLOCKS == design.blocks()
    assert all((REPO / "blocks" / b / f"{b}.sch").is_file() for b in design.blocks())
