"""The datasheet names the commit it was generated in (a datasheet left behind by later commits
then says which design it describes)."""
import subprocess

from nudrel.core.tools import REPO
from nudrel.report import datasheet


def test_source_names_head():
    head = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=REPO, capture_output=True,
                          text=True).stdout.strip()
    assert head and datasheet.source().startswith(f"commit {head} ")
