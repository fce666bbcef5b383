"""Pictures for the repository: a matplotlib figure saved as a small palette PNG."""
from __future__ import annotations

import io
from pathlib import Path


def save_small_png(fig, path: Path | str, colours: int = 64) -> None:
    """Save and close fig as a PNG of at most `colours` colours (small in the repository)."""
    import matplotlib.pyplot as plt
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    plt.close(fig)
    Image.open(buf).convert("RGB").quantize(colours, method=Image.Quantize.FASTOCTREE).save(
        path, optimize=True)
