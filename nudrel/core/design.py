"""The design table blocks/design.toml: the block list and every device size, read once."""
import tomllib
from functools import lru_cache

from .tools import REPO

DESIGN = REPO / "blocks" / "design.toml"


class DesignError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def _table(path=DESIGN) -> dict:
    try:
        t = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DesignError(f"{path}: {e}")
    for key in ("blocks", "trim_bits", "sizes", "sense", "array8", "wordline", "input_driver"):
        if key not in t:
            raise DesignError(f"{path}: no '{key}'")
    return t


def blocks() -> list:
    """Every block with a schematic, sub-blocks first."""
    return list(_table()["blocks"])


def sizes() -> dict:
    """The write path's device sizes (um) and row count."""
    return dict(_table()["sizes"])


def trim_bits() -> int:
    return int(_table()["trim_bits"])


def sense() -> dict:
    return dict(_table()["sense"])


def array8() -> dict:
    return dict(_table()["array8"])


def wordline() -> dict:
    """The wordline driver's finger counts and widths, the row length and strap interval."""
    return dict(_table()["wordline"])


def input_driver() -> dict:
    """{slice pin: [nfet W of each stage]} of the input-driver chains (pfet 2x)."""
    return {k: [float(w) for w in v] for k, v in _table()["input_driver"].items()}
