#!/usr/bin/env python3
# ============================================================================
# plot_proof.py     simulated and predicted efficiency against finger count
# ============================================================================

import argparse
import csv
import sys

import finger_figure


def read(path):
    """The load's name and its grouped tt runs at the model's frequency, as (n, predicted, simulated) by n."""
    rows, names = [], set()
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["corner"] == "tt" and float(row["scale"]) == 1 and row["grouped"] == "True":
                rows.append((int(row["fingers"]), float(row["predicted_pct"]), float(row["simulated_pct"])))
                names.add(row["load"])
    if not rows or len(names) != 1:
        raise SystemExit(f"plot_proof: {path} holds no grouped tt run of one load")
    return names.pop(), sorted(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the sizing proof's sweeps.")
    parser.add_argument("csv", nargs="+", help="proof CSV files, one per load")
    parser.add_argument("--out", default="doc/figures/proof_efficiency.png")
    arguments = parser.parse_args(argv)

    figure, axes = finger_figure.axes()
    for index, path in enumerate(arguments.csv):
        name, rows = read(path)
        fingers, predicted, simulated = zip(*rows)
        colour = f"C{index}"
        axes.plot(fingers, predicted, "-", color=colour, linewidth=1, label=f"{name}, model")
        axes.plot(fingers, simulated, "o", color=colour, markersize=4, label=f"{name}, ngspice")

    finger_figure.save(figure, axes, "efficiency with gate drive at tt (%)",
                       "Sizing proof: loss model against the ngspice sweep", 3, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
