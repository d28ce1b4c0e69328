"""One way to save a figure: at DPI (150, readable when zoomed), tight, closed after."""
from pathlib import Path

DPI = 150


def save(fig, path) -> Path:
    import matplotlib.pyplot as plt
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path
