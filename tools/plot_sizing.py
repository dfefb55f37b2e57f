#!/usr/bin/env python3
# ============================================================================
# plot_sizing.py     predicted efficiency against finger count
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gainbridge.sizing.__main__ import sizing  # noqa: E402
from gainbridge.sizing.inputs import SETTINGS, UNITS  # noqa: E402

STYLES = {"tt": "-", "ss_hot": "--"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the loss model's efficiency against finger count.")
    parser.add_argument("--loads", nargs="+", default=["A", "D", "F"])
    parser.add_argument("--units", default=UNITS)
    parser.add_argument("--settings", default=SETTINGS)
    parser.add_argument("--out", default="doc/figures/sizing_efficiency.png")
    arguments = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for index, name in enumerate(arguments.loads):
        result, options = sizing(name, arguments.units, arguments.settings)
        colour = f"C{index}"
        for corner, points in result.curves.items():
            fingers, efficiency = zip(*points)
            axes.plot(fingers, efficiency, STYLES.get(corner, ":"), color=colour, label=f"{result.load}, {corner}")
            optimum = result.optima[corner]
            axes.plot(optimum.fingers, optimum.efficiency_pct, "o", color=colour, markersize=4)
        axes.plot(result.block.fingers, result.block.efficiency_pct, "s", color=colour, markersize=5)

    axes.set_xscale("log")
    axes.set_xlim(10, 4000)
    axes.set_ylim(90, 99)
    axes.set_xlabel("nfet fingers per low-side switch (40 um)")
    axes.set_ylabel("predicted efficiency (%)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    axes.set_title("Loss model: circles are optima, squares the block at ss_hot", fontsize=9)
    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, metadata={"Software": None})
    print(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
