# ============================================================================
# finger_figure.py     axes and output of the finger-count figures
# ============================================================================

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def axes():
    """A figure of the documents' size and its axes."""
    return plt.subplots(figsize=(6.4, 4.0), dpi=100)


def save(figure, axes, ylabel, title, columns, out):
    """Labels, grid, legend and title, then the PNG at out with no software stamp."""
    axes.set_xscale("log")
    axes.set_xlabel("nfet fingers per low-side switch (40 um)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=columns, loc="lower center")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Software": None})
    print(out)
