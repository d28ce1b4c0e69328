"""Planted defects for tests: a patch file (tests/cases/faults/*.patch, first lines saying it is a
deliberate test bug) applied to a scratch copy of the work tree, never to the sources."""
import shutil
import subprocess
from pathlib import Path

from nudrel.core.tools import REPO

FAULTS = REPO / "tests" / "cases" / "faults"
MARK = "# DELIBERATE TEST BUG"


def copy_tree(dst: Path) -> Path:
    """The work tree's tracked and new (not ignored) files, as they are now, under dst."""
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                           cwd=REPO, capture_output=True, check=True).stdout.split(b"\0")
    for f in filter(None, (x.decode() for x in files)):
        src = REPO / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)
    # ../shared beside the copy as beside the clone (the reference documents)
    shared = REPO.parent / "shared"
    if shared.is_dir() and not (dst.parent / "shared").exists():
        (dst.parent / "shared").symlink_to(shared)
    # a repository of its own, so that what reads 'git ls-files' reads the copy's files
    for cmd in (["init", "-q"], ["add", "-A"]):
        subprocess.run(["git", *cmd], cwd=dst, capture_output=True, check=True)
    return dst


def apply(patch_name: str, dst: Path) -> Path:
    """Apply tests/cases/faults/<patch_name> to the copy at dst; the patch must say first that
    it is a deliberate test bug, and must apply whole (else the test fails, never passes)."""
    patch = FAULTS / patch_name
    head = patch.read_text().splitlines()[:1]
    assert head and head[0].startswith(MARK), f"{patch.name}: first line must start '{MARK}'"
    p = subprocess.run(["git", "apply", "--unidiff-zero", "--verbose", str(patch)], cwd=dst,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} does not apply:\n{p.stdout}{p.stderr}"
    if (dst / ".git").is_dir():   # the copy's index follows (a file the patch adds is tracked)
        subprocess.run(["git", "add", "-A"], cwd=dst, capture_output=True, check=True)
    return dst


def planted(patch_name: str, tmp_path: Path) -> Path:
    """A scratch copy of the work tree with one deliberate test bug applied."""
    return apply(patch_name, copy_tree(tmp_path / "tree"))
