"""The commands that hand their arguments to a module's own parser take them whole (make tile
passes --n 2 16, make cace --physical): argparse once refused them."""
import sys

import pytest

from nudrel.core.tools import REPO, run


def _cli(*args):
    return run([sys.executable, "-m", "nudrel.cli", *args], cwd=REPO, timeout=120)


@pytest.mark.parametrize("cmd,option", [("tile", "--n"), ("cace", "--physical"),
                                        ("cace-datasheets", "--check"), ("rc-check", "blocks")])
def test_forwarded_command_reaches_its_module(cmd, option):
    p = _cli(cmd, "--help")
    assert p.returncode == 0, p.stdout + p.stderr
    assert f"usage: make {cmd}" in p.stdout and option in p.stdout


def test_forwarded_options_are_parsed_by_the_module():
    p = _cli("tile", "--n", "2", "--orient", "sideways")   # a wrong value, caught by tile's parser
    assert p.returncode == 2 and "invalid choice: 'sideways'" in p.stderr, p.stderr
    p = _cli("rc-check", "no_such_block")
    assert p.returncode == 2 and "no layout script for no_such_block" in p.stderr, p.stderr

