"""The package's layers: each subpackage imports only from itself and from those below it."""
import ast

from nudrel.core.tools import REPO

ORDER = ["core", "netlist", "physical", "sim", "model", "verify", "report"]
PKG = REPO / "nudrel"


def _imports(path):
    """(line, subpackage imported) for every relative import of the module at path."""
    here = path.relative_to(PKG).parts
    tree = ast.parse(path.read_text())
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level:
            base = list(here[:-1])[: len(here) - node.level]
            target = base + (node.module.split(".") if node.module else [])
            names = [a.name for a in node.names]
            out.append((node.lineno, target[0] if target else names[0]))
        elif isinstance(node, ast.Import):
            for a in node.names:
                if a.name.startswith("nudrel."):
                    out.append((node.lineno, a.name.split(".")[1]))
    return out


def violations():
    bad = []
    for pkg in ORDER:
        for f in sorted((PKG / pkg).glob("*.py")):
            for line, target in _imports(f):
                if target in ORDER and ORDER.index(target) > ORDER.index(pkg):
                    bad.append(f"{f.relative_to(REPO)}:{line} imports {target} (above {pkg})")
                if target == "cli":
                    bad.append(f"{f.relative_to(REPO)}:{line} imports the cli")
    return bad


def test_nothing_below_imports_upward():
    assert violations() == []


def test_layer_reader_sees_an_upward_import(tmp_path, monkeypatch):
    """The reader itself: a planted upward import must be found (the test can fail)."""
    f = PKG / "core" / "_planted_upward.py"
    f.write_text("from ..report import datasheet\n")
    try:
        assert any("_planted_upward.py:1 imports report" in v for v in violations())
    finally:
        f.unlink()


def test_every_subpackage_says_what_it_owns():
    for pkg in ORDER:
        doc = ast.get_docstring(ast.parse((PKG / pkg / "__init__.py").read_text()))
        assert doc and len(doc.splitlines()) == 1, f"nudrel/{pkg}/__init__.py: one-line docstring"
    assert sorted(p.name for p in PKG.iterdir() if p.is_dir() and p.name != "__pycache__") \
        == sorted(ORDER), "a subpackage outside the layer list"
    assert sorted(p.name for p in PKG.glob("*.py")) == ["__init__.py", "cli.py"]
