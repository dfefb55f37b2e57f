# ============================================================================
# from_rest.py     drive bench from rest against the preloaded window
# ============================================================================

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice, stage, waveform

DECKS   = (("from_rest", "build/benches/stage_drive_from_rest.spice"),
           ("preloaded", "build/benches/stage_drive.spice"))
CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURES = ("efficiency_pct", "load_power_mw")


@dataclass(frozen=True)
class Difference:
    figure: str
    from_rest: float
    preloaded: float

    @property
    def difference(self):
        return self.from_rest - self.preloaded

    @property
    def relative_pct(self):
        return 100 * self.difference / self.preloaded


def one_value(figures, name, run):
    """The single value of a figure; a figure withheld or printed twice fails, with the run's notes."""
    values = figures.get(name)
    if len(values) != 1:
        notes = "; ".join(figures.notes)
        raise spice.SpiceError(f"the {run} run printed {len(values)} values of {name}, not one"
                               + (f" ({notes})" if notes else ""))
    return values[0]


def compare(from_rest, preloaded):
    return [Difference(name, one_value(from_rest, name, "from-rest"), one_value(preloaded, name, "preloaded"))
            for name in FIGURES]


# ---------------------------------------------------------------- runs

def jobs_of(folder, corners):
    """Both decks at each corner, each in its own folder; the long runs from rest come first."""
    return [(corner, kind, deck, Path(folder) / corner.name / kind)
            for kind, deck in DECKS for corner in corners]


def first_peak_ma(folder):
    """Peak VDD current of the run's first period, which holds the first commutation of a burst."""
    folder = Path(folder)
    table = waveform.read_table(folder / stage.DRIVE_TABLE, stage.DRIVE_COLUMNS)
    period = stage.read_params(folder / stage.DRIVE_PARAMS, stage.DRIVE_NAMES)["period"]
    if table["time"][-1] < period:
        raise spice.SpiceError(f"the run in {folder} ends at {table['time'][-1]:g} s, inside its first period")
    first = table["time"] <= period
    peak, _ = stage.peak_current({column: values[first] for column, values in table.items()})
    return 1000 * peak


def run_job(job):
    corner, kind, deck, folder = job
    result = spice.run(deck, folder, corner, cells=stage.SWITCH_NETLISTS, options="klu")
    return corner.name, kind, stage.bench_figures("drive", folder), result.cpu_s, first_peak_ma(folder)


# ---------------------------------------------------------------- report

def report_lines(corners, results):
    figures = {(name, kind): found for name, kind, found, *_ in results}
    lines = [f"{'corner':8s} {'figure':16s} {'from rest':>10s} {'preloaded':>10s} {'difference':>11s} {'relative':>9s}"]
    for corner in corners:
        missing = [kind for kind, _ in DECKS if (corner.name, kind) not in figures]
        if missing:
            raise spice.SpiceError(f"no {' or '.join(missing)} run at {corner.name} gave figures")
        for row in compare(figures[corner.name, "from_rest"], figures[corner.name, "preloaded"]):
            lines.append(f"{corner.name:8s} {row.figure:16s} {row.from_rest:10.4f} {row.preloaded:10.4f} "
                         f"{row.difference:+11.4f} {row.relative_pct:+8.3f}%")

    # settling, first-period peak and run time, then the notes other than the per-gate ones
    lines.append("")
    for name, kind, found, cpu_s, first_peak in results:
        settle = found.get("settle_pct")
        settled = f"{settle[0]:.3g} %" if settle else "not printed"
        lines.append(f"{name:8s} {kind:10s} settle {settled}, first-period peak VDD current {first_peak:.4g} mA, "
                     f"{cpu_s:.0f} CPU-s")
        lines += [f"note: {name} {kind}: {text}" for text in found.notes
                  if not text.startswith(("gate_edge", "turn_on_vds"))]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.from_rest",
                                     description="Efficiency and load power of the drive bench from rest, periods "
                                                 "53 to 60, against the preloaded window at each corner.")
    parser.add_argument("--limits", default="signoff/bridge.limits.toml")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--folder", default="build/from_rest")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        corners = spice.chosen_corners(arguments.limits, arguments.corners)
        with ProcessPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(run_job, jobs_of(arguments.folder, corners)))
        lines = report_lines(corners, results)
    except (spice.SpiceError, ValueError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    report = "\n".join(lines) + "\n"
    Path(arguments.folder).mkdir(parents=True, exist_ok=True)
    (Path(arguments.folder) / "report.txt").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
