"""xschem netlists of the blocks: simulation view (with ad/as/pd/ps) and LVS view."""
from pathlib import Path

from ..core import design
from ..core.tools import BUILD, REPO, pdk_name, pdk_root, run, tool

BLOCKS = design.blocks()   # blocks/design.toml, the one block list


class NetlistError(RuntimeError):
    pass


def netlist(block: str, lvs=False, outdir: Path = None, blocks_dir: Path = REPO / "blocks") -> Path:
    sch = blocks_dir / block / f"{block}.sch"
    if not sch.is_file():
        raise NetlistError(f"{block}: schematic {sch} does not exist")
    outdir = outdir or (BUILD / ("netlist_lvs" if lvs else "netlist"))
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{block}.spice"
    out.unlink(missing_ok=True)
    rc = pdk_root() / pdk_name() / "libs.tech" / "xschem" / "xschemrc"
    # undo in memory: xschem runs started together otherwise share undo files and some exit 1
    # with no netlist (measured: 1-3 of 12 started at once)
    tcl = f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{blocks_dir}"
    if lvs:
        tcl += "; set lvs_netlist 1"
    p = run([tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", rc, "--tcl", tcl,
             "-o", outdir, "-N", out.name, sch], timeout=120, what=f"xschem {block}")
    log = p.stdout + p.stderr
    if p.returncode != 0 or not out.is_file():
        raise NetlistError(f"{block}: xschem netlisting failed (rc={p.returncode}): {log[-800:]}")
    text = out.read_text()
    if ".subckt" not in text.lower() or "**.subckt" in text.lower():
        raise NetlistError(f"{block}: netlist has no usable .subckt (top_is_subckt not honoured)")
    bad = [l for l in log.splitlines() if "not found" in l.lower() or "error" in l.lower()]
    if bad:
        raise NetlistError(f"{block}: xschem reported: {'; '.join(bad[:3])}")
    return out


def present():
    """Blocks whose schematic exists (the rest are reported as missing, never skipped silently)."""
    return [b for b in BLOCKS if (REPO / "blocks" / b / f"{b}.sch").is_file()]
