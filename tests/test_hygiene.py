"""Run hygiene: what a sign-off engineer found once and each test here keeps from coming back."""
import subprocess

from nudrel.core.tools import REPO


def _git(*args):
    p = subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True)
    assert p.returncode in (0, 1), p.stderr   # 1: check-ignore matched nothing
    return p.stdout


# --- generated output stays out of git ---------------------------------------------------

def test_gitignore_hides_generated_outputs():
    samples = ["build/x.csv", "blocks/slice/slice.spef", "blocks/slice/slice.def",
               "blocks/slice/magic.log", "a/b.gds", "a/b.raw", "a/b.ext", "a/b.lyrdb",
               "a/b.vcd", "a/b_pex.spice", "a/.spiceinit"]
    hidden = set(_git("check-ignore", "--no-index", *samples).split())
    assert hidden == set(samples), f"not ignored: {sorted(set(samples) - hidden)}"
    tracked = _git("ls-files", "-i", "-c", "--exclude-standard").split()
    assert not tracked, f"tracked files that .gitignore hides: {tracked}"
