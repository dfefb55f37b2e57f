#!/usr/bin/env python3
# ============================================================================
# plot_sizing.py     predicted efficiency against finger count
# ============================================================================

import argparse
import sys
from pathlib import Path

import finger_figure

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

    figure, axes = finger_figure.axes()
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
    finger_figure.save(figure, axes, "predicted efficiency (%)",
                       "Loss model: circles are optima, squares the block at ss_hot", 2, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
