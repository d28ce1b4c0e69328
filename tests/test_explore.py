"""The explorations stay runnable: they import from the package (no path hacks), draw their
variants through the one schematic generator and netlister, and set bench parameters that
exist."""
import importlib

import pytest

import explore
from nudrel.netlist import schematics


@pytest.mark.parametrize("name", ["detector", "writepath", "postlayout", "rc_runtime"])
def test_exploration_imports(name):
    mod = importlib.import_module(f"explore.{name}")
    assert callable(getattr(mod, "main"))


def test_column_deck_sets_parameters_and_refuses_unknown_ones():
    text = explore.column_deck("energy", {"tw": "2n"})
    assert "tw=2n" in text
    with pytest.raises(ValueError, match="no_such_param"):
        explore.column_deck("energy", {"no_such_param": 1})


def test_variant_netlist_carries_the_override(tmp_path):
    net = schematics.variant_netlist(tmp_path / "v", {"drv_wn": 5.5})
    text = net.read_text()
    assert "W=5.5" in text and ".subckt column" in text
