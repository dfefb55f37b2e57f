# ============================================================================
# resistance.py     switch on-resistance and gate resistance decks
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

from . import spice
from .tomlfile import load

DECK    = spice.ROOT / "benches" / "path_resistance.sp"
LIMITS  = spice.ROOT / "signoff" / "bridge.limits.toml"
FIGURES = {"switch_n": "switch_n_ron_ohm", "switch_p": "switch_p_ron_ohm"}
KINDS   = {
    "on":   (DECK, FIGURES),
    "gate": (spice.ROOT / "benches" / "gate_resistance.sp", {"switch_n": "switch_n_gate_ohm", "switch_p": "switch_p_gate_ohm"}),
}


class ResistanceError(Exception):
    pass


# ---------------------------------------------------------------- measurement

def measure(netlists, corner, folder, limits=LIMITS, kind="on"):
    """{figure: ohms} of both switches at one corner, with the given cell netlists."""
    deck, names = KINDS[kind]
    return resistances(deck, names.values(), netlists, corner, folder, limits)


def resistances(deck, names, netlists, corner, folder, limits=LIMITS):
    """{figure: ohms} that a DC deck prints at one corner; a missing or non-positive figure raises."""
    try:
        corners = spice.read_corners(limits)
        if corner not in corners:
            raise ResistanceError(f"{limits} has no corner {corner} (it has {', '.join(corners)})")
        result = spice.run(deck, folder, corners[corner], cells=netlists, options="klu")
    except spice.SpiceError as problem:
        raise ResistanceError(str(problem)) from None
    figures = {}
    for name in names:
        if name not in result.figures:
            raise ResistanceError(f"the run in {folder} printed no {name}")
        if result.figures[name] <= 0:
            raise ResistanceError(f"the run in {folder} gave {name} = {result.figures[name]:g}, not a resistance")
        figures[name] = result.figures[name]
    return figures


def write_figures(path, figures, corner, netlists):
    lines = [f"# resistance at {corner} from {' '.join(map(str, netlists))}"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_figures(path, kind="on"):
    table = load(path, "figure table", ResistanceError)
    names = KINDS[kind][1].values()
    for name in names:
        value = table.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ResistanceError(f"{path} has no valid {name}")
    return {name: float(table[name]) for name in names}


# ---------------------------------------------------------------- comparison

def added(cell, schematic, extracted, kind="on"):
    """Resistance that the layout adds to a switch, from two figure tables."""
    name = KINDS[kind][1][cell]
    extra = extracted[name] - schematic[name]
    if extra <= 0:
        raise ResistanceError(f"{cell}: the extracted on-resistance {extracted[name]:g} ohm is not above "
                              f"the schematic's {schematic[name]:g} ohm")
    return extra


def differences(reference, measured, within_pct):
    """Lines for every figure that is off its reference by more than within_pct."""
    lines = []
    for name in reference:
        error = 100 * (measured[name] / reference[name] - 1)
        if abs(error) > within_pct:
            lines.append(f"{name} is {measured[name]:g} ohm, {error:+.2f}% off {reference[name]:g} ohm")
    return lines


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.resistance",
                                     description="Measure and compare the on-resistance of the switch cells.")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("measure", help="run the DC deck on two cell netlists")
    run.add_argument("netlists", nargs="+")
    run.add_argument("--corner", default="tt")
    run.add_argument("--folder", required=True, help="run folder, emptied first")
    run.add_argument("--out", required=True, help="figure table to write")
    run.add_argument("--limits", default=LIMITS)
    run.add_argument("--kind", choices=sorted(KINDS), default="on", help="on-resistance or gate resistance")

    extra = commands.add_parser("added", help="print the resistance that the layout adds to one cell")
    extra.add_argument("cell", choices=sorted(FIGURES))
    extra.add_argument("schematic", help="figure table of the schematic netlists")
    extra.add_argument("extracted", help="figure table of the full rc netlists")
    extra.add_argument("--share", type=float, default=1.0, help="fraction to print (0.5 for one side)")
    extra.add_argument("--kind", choices=sorted(KINDS), default="on")

    compare = commands.add_parser("compare", help="fail when a figure is off its reference")
    compare.add_argument("reference")
    compare.add_argument("measured")
    compare.add_argument("--within", type=float, default=1.0, help="allowed error in percent")
    compare.add_argument("--kind", choices=sorted(KINDS), default="on")

    options = parser.parse_args(argv)
    try:
        if options.command == "measure":
            figures = measure(options.netlists, options.corner, options.folder, options.limits, options.kind)
            write_figures(options.out, figures, options.corner, options.netlists)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
        elif options.command == "added":
            value = added(options.cell, read_figures(options.schematic, options.kind),
                          read_figures(options.extracted, options.kind), options.kind)
            print(f"{value * options.share:.6g}")
        else:
            reference = read_figures(options.reference, options.kind)
            measured = read_figures(options.measured, options.kind)
            lines = differences(reference, measured, options.within)
            for line in lines:
                print(f"error: {line}", file=sys.stderr)
            if lines:
                return 1
            for name in reference:
                print(f"{name} = {measured[name]:.6g} ({100 * (measured[name] / reference[name] - 1):+.2f}%)")
    except ResistanceError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
