"""Design-space explorations (make explore-detector, explore-writepath, explore-postlayout): their
tables are quoted in docs/ha_detector.md, docs/ha_writepath.md and docs/ha_postlayout.md."""
import re

from nudrel.core.tools import REPO


def column_deck(bench: str, params: dict) -> str:
    """blocks/column/tb_<bench>.spice with its .param values overridden (each must exist once)."""
    text = (REPO / "blocks" / "column" / f"tb_{bench}.spice").read_text()
    for k, v in params.items():
        text, n = re.subn(rf"(^\.param .*\b{k}=)(\S+)", rf"\g<1>{v}", text, flags=re.M)
        if n != 1:
            raise ValueError(f"tb_{bench}.spice: .param {k} found {n} times")
    return text
