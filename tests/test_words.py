"""The project speaks in its own terms: no tracked file calls the requirement by an outside
name, and no file cites a document by an issue number (documents are cited by title and
section).  The reference documents (docs/references/) are copies of outside texts, not ours."""
import re
import subprocess

from nudrel.core.tools import REPO

OUTSIDE = "bri" + "ef"           # spelt in two halves so this file does not name itself
ISSUE = re.compile(r"\b[Ii]ssues?\s*#?\d+")
SKIP = ("docs/references/",)


def offences(root=REPO, files=None):
    """'path:line: text' for every tracked text file line with either word."""
    if files is None:
        files = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.split()
    word = re.compile(rf"\b{OUTSIDE}(s|_\w+)?\b", re.I)
    out = []
    for f in files:
        if f.startswith(SKIP) or f.endswith((".png", ".gds", ".patch")):
            continue
        try:
            text = (root / f).read_text()
        except (UnicodeDecodeError, FileNotFoundError):
            continue
        for n, line in enumerate(text.splitlines(), 1):
            if word.search(line) or ISSUE.search(line):
                out.append(f"{f}:{n}: {line.strip()[:100]}")
    return out


def test_no_outside_words_or_issue_numbers():
    assert offences() == []


def test_the_scan_sees_each_kind(tmp_path):
    iss = "Iss" + "ue"   # spelt in two halves too
    (tmp_path / "a.md").write_text(f"the {OUTSIDE}'s figure\nas {iss.lower()} 12 says\nfine line\n"
                                   f"{OUTSIDE}_min,x\nsee {iss} #11 here\nskew 0.3 ns; #10; delay\n")
    assert [o.split(":")[1] for o in offences(tmp_path, ["a.md"])] == ["1", "2", "4", "5"]
