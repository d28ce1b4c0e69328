"""Generated sections of hand-written files (README sizes and results tables): the text
between a begin and an end marker is replaced; a file without them gets the section appended
under a heading."""
from pathlib import Path


def replace(path: Path, begin: str, end: str, body: str, heading: str) -> str:
    path = Path(path)
    text = path.read_text()
    section = f"{begin}\n{body}\n{end}"
    if begin in text and end in text:
        a, b = text.index(begin), text.index(end) + len(end)
        text = text[:a] + section + text[b:]
    else:
        text = text.rstrip("\n") + f"\n\n## {heading}\n\n" + section + "\n"
    path.write_text(text)
    return text
