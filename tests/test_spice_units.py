"""SPICE numbers: every scale suffix, with or without trailing unit letters."""
import pytest

from nudrel.netlist import spice


@pytest.mark.parametrize("tok,want", [
    ("1f", 1e-15), ("2p", 2e-12), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3), ("6k", 6e3),
    ("2meg", 2e6), ("7g", 7e9), ("8t", 8e12), ("9a", 9e-18), ("1mil", 25.4e-6),
    ("2MEG", 2e6), ("1K", 1e3), ("3M", 3e-3),                      # case-insensitive: M is milli
    ("10pF", 10e-12), ("2megohm", 2e6), ("5uA", 5e-6), ("1kohm", 1e3), ("4nS", 4e-9),
    ("3", 3.0), ("0.5", 0.5), (".5n", 0.5e-9), ("-2u", -2e-6), ("1e-15", 1e-15),
    ("1.5e3k", 1.5e6), ("2V", 2.0), ("3F", 3e-15),                  # F is femto, as in SPICE
])
def test_suffixes(tok, want):
    assert spice.value(tok) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("tok", ["", "k", "1..2", "abc", "1 k"])
def test_not_a_number(tok):
    with pytest.raises(ValueError):
        spice.value(tok)


def test_wire_caps_reads_every_suffix(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".subckt top a b\nC1 a b 2f\nC2 a 0 1e-15\nC3 b 0 0.001p\n.ends\n")
    caps = spice.wire_caps("top", spice.read_subckts([net]))
    assert caps["a"] == pytest.approx(3e-15) and caps["b"] == pytest.approx(3e-15)
