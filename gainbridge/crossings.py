# ============================================================================
# crossings.py     benches at the process-temperature crossings
# ============================================================================

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import interface, spice, stage, waveform
from .tomlfile import load

# ---------------------------------------------------------------- cases

# The crossings that no corner of the specification reaches. VLOGIC is the
# low end of its range at each. sf at 4.5 V and 125 C is added to the
# architecture's four, because the low supply, the hot end and the fast nfet
# each lower the release. The stage's schematic holds no kit resistor or
# capacitor, so the crossings of passives against transistors leave it as at
# its corners and are not run.
CASES = (
    spice.Corner("ss_cold_low", "ss", 4.5, -40, (("vlogic", 1.62),)),
    spice.Corner("ff_hot_low", "ff", 4.5, 125, (("vlogic", 1.62),)),
    spice.Corner("sf_cold", "sf", 5.5, -40, (("vlogic", 1.62),)),
    spice.Corner("fs_cold", "fs", 5.5, -40, (("vlogic", 1.62),)),
    spice.Corner("sf_hot_low", "sf", 4.5, 125, (("vlogic", 1.62),)),
)

# fixed seeds 1 to SAMPLES, as signoff draws a row's samples
SAMPLES = 40


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    measure: object
    cells: tuple = ()


def ramp(folder):
    return interface.ramp_figures(waveform.read_table(folder / interface.RAMP_TABLE, interface.RAMP_COLUMNS))


def shifter(folder):
    table = waveform.read_table(folder / interface.SHIFTER_TABLE, interface.SHIFTER_COLUMNS)
    return interface.shifter_figures(table, interface.on_time())


def listed(found):
    """Stage figures in the interface's form, so the samples' ranges read both alike."""
    figures = interface.Figures()
    for name, value in found.entries:
        if name is None:
            figures.note(value)
        else:
            figures.add(name, value)
    return figures


def drive(folder):
    return listed(stage.bench_figures("drive", folder))


def overlap(folder):
    return listed(stage.bench_figures("overlap", folder))


BENCHES = (
    Bench("ramp", "build/benches/interface_ramp.spice", ramp),
    Bench("shifter", "build/benches/interface_shifter.spice", shifter),
)

STAGE_BENCHES = (
    Bench("drive", "build/benches/stage_drive.spice", drive, stage.SWITCH_NETLISTS),
    Bench("overlap", "build/benches/stage_overlap.spice", overlap, stage.SWITCH_NETLISTS),
)

# the interface must be sampled at the crossings, the stage only where a row holds a window
SUITES = {"interface": (BENCHES, True), "bridge": (STAGE_BENCHES, False)}


# ---------------------------------------------------------------- limits

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float
    high: float
    at: tuple = ()


def spec_entries(path, outer=()):
    """The [[spec]] tables of a configuration, those of the file it includes first.

    The included path is read from the project's root, as signoff reads it."""
    table = load(path, "sign-off configuration", spice.SpiceError)
    chain = (*outer, Path(path).resolve())
    entries = []
    if "include" in table:
        try:
            included = spice.ROOT / table["include"]
        except TypeError:
            raise spice.SpiceError(f"the include of {path} is not a path: {table['include']!r}") from None
        if included.resolve() in chain:
            raise spice.SpiceError(f"{path} includes {included}, which includes it")
        entries += spec_entries(included, chain)
    return entries + list(table.get("spec", []))


def read_rows(path, cell, sampled=False, required=True):
    """The rows of a sign-off configuration that hold the given cell, at corners or, sampled, over samples.

    A row that names its corners holds those corners alone, so no crossing is judged by it."""
    rows = []
    for entry in spec_entries(path):
        if entry.get("cell") != cell or ("samples" in entry) != sampled or "corners" in entry:
            continue
        try:
            bench, figure = str(entry["figure"]).split(".")
            low = float(entry.get("min", -math.inf))
            high = float(entry.get("max", math.inf))
            at = tuple(sorted((str(key), tuple(value if isinstance(value, list) else [value]))
                              for key, value in entry.get("at", {}).items()))
            rows.append(Row(str(entry["name"]), bench, figure, low, high, at))
        except (KeyError, ValueError, AttributeError) as problem:
            raise spice.SpiceError(f"row {entry.get('name', '?')} of {path} is garbled: {problem!r}") from None
        if math.isinf(low) and math.isinf(high):
            raise spice.SpiceError(f"row {entry['name']} of {path} has neither min nor max")
    if not rows and required:
        kind = "sampled row" if sampled else "row"
        raise spice.SpiceError(f"{path} holds no {kind} of cell {cell}")
    return rows


def suite_rows(path, cell):
    """The plain and sampled rows of a cell that fall on the benches run for it."""
    benches, must_sample = SUITES[cell]
    names = {bench.name for bench in benches}
    rows = [row for row in read_rows(path, cell) if row.bench in names]
    if not rows:
        raise spice.SpiceError(f"{path} holds no row of cell {cell} on the benches {', '.join(sorted(names))}")
    sampled_rows = [row for row in read_rows(path, cell, sampled=True, required=must_sample) if row.bench in names]
    return rows, sampled_rows


def holds_at(row, corner):
    """Whether a row applies at a case. A row held at given settings applies only where each lists the case's value,
    so a row held at 27 C judges no crossing."""
    settings = {"temp": corner.temp, "vdd": corner.vdd, **dict(corner.params)}
    return all(key in settings and settings[key] in values for key, values in row.at)


def windowed(row):
    return math.isfinite(row.low) and math.isfinite(row.high)


def near(row, value):
    """Whether a value lies within a tenth of the row's window of one of its limits; a one-sided row has no window."""
    return windowed(row) and min(value - row.low, row.high - value) < (row.high - row.low) / 10


def sampled_benches(rows, sampled_rows, required=True):
    """The benches run over the samples at every crossing: those that hold both a window and a sampled row."""
    benches = {row.bench for row in rows if windowed(row)} & {row.bench for row in sampled_rows}
    if not benches and required:
        raise spice.SpiceError("no bench holds both a row with a window and a sampled row, so nothing is sampled")
    return benches


@dataclass(frozen=True)
class Verdict:
    row: str
    worst: float
    met: bool
    reason: str


def judge(row, values):
    """The worst of a row's values and whether every value meets the row; no value is a miss."""
    if not values:
        return Verdict(row.name, math.nan, False, "no value was printed")
    below = min(values)
    above = max(values)
    if below < row.low:
        return Verdict(row.name, below, False, f"{below:.4g} is under {row.low:g}")
    if above > row.high:
        return Verdict(row.name, above, False, f"{above:.4g} is over {row.high:g}")
    worst = below if math.isinf(row.high) else above if math.isinf(row.low) else \
        (below if below - row.low < row.high - above else above)
    return Verdict(row.name, worst, True, "")


def judge_samples(row, samples):
    """The row over every sample's values; a sample that printed no value of the figure is a miss."""
    for seed, figures in samples:
        if not figures.get(row.figure):
            return Verdict(row.name, math.nan, False, f"sample {seed} printed no {row.figure}")
    return judge(row, [value for _, figures in samples for value in figures.get(row.figure)])


def spread(samples):
    """{figure: (least, greatest)} over every sample's values."""
    values = {}
    for _, figures in samples:
        for name, value in figures.values:
            values.setdefault(name, []).append(value)
    return {name: (min(found), max(found)) for name, found in values.items()}


# ---------------------------------------------------------------- runs

def run_case(job):
    corner, bench, folder, seed = job
    spice.run(bench.deck, folder, corner, cells=bench.cells, seed=seed, options="klu")
    return corner.name, bench.name, seed, bench.measure(Path(folder))


def jobs_of(folder, sampled, benches=BENCHES):
    """One plain run of each bench at each case, and the samples of the sampled benches there."""
    jobs = []
    for corner in CASES:
        for bench in benches:
            jobs.append((corner, bench, folder / corner.name / bench.name, None))
            if bench.name in sampled:
                jobs += [(corner, bench, folder / corner.name / f"{bench.name}_samples" / f"seed{seed:02d}", seed)
                         for seed in range(1, SAMPLES + 1)]
    return jobs


def verdict_line(row, verdict, where):
    return (f"{row.name:34s} {row.bench}.{row.figure:22s} {verdict.worst:10.4g}  "
            f"{'met' if verdict.met else 'MISSED: ' + verdict.reason}{where}")


def unjudged_line(row):
    held = ", ".join(f"{key} {' or '.join(str(value) for value in values)}" for key, values in row.at)
    return f"{row.name:34s} {row.bench}.{row.figure:22s} not judged here, the row is held at {held}"


def figure_lines(bench, figures):
    names = list(dict.fromkeys(name for name, _ in figures.values))
    return [f"value {bench}.{name:22s} {', '.join(f'{value:.4g}' for value in figures.get(name))}" for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.crossings",
                                     description="A cell's benches at the crossings, plain and over the mismatch "
                                                 "samples where a row holds a window, judged by its rows.")
    parser.add_argument("--config", default="signoff/bridge.toml")
    parser.add_argument("--cell", default="interface", choices=sorted(SUITES))
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    suite, must_sample = SUITES[arguments.cell]
    try:
        rows, sampled_rows = suite_rows(arguments.config, arguments.cell)
        benches = sampled_benches(rows, sampled_rows, required=must_sample)
        unsampled = [row.name for row in sampled_rows if row.bench not in benches]
        sampled_rows = [row for row in sampled_rows if row.bench in benches]
        jobs = jobs_of(Path(arguments.folder), benches, suite)
        with ProcessPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(run_case, jobs))
    except spice.SpiceError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    missed = checks = 0
    lines = []
    if unsampled:
        lines.append(f"not sampled: {', '.join(unsampled)}, as no row of their bench holds a window")
    for corner in CASES:
        plain = {bench: figures for name, bench, seed, figures in results if name == corner.name and seed is None}
        lines.append(f"== {corner.name}: {corner.process}, VDD {corner.vdd:g} V, "
                     f"VLOGIC {dict(corner.params)['vlogic']:g} V, {corner.temp:g} C")
        for row in rows:
            if not holds_at(row, corner):
                lines.append(unjudged_line(row))
                continue
            figures = plain.get(row.bench)
            verdict = judge(row, figures.get(row.figure) if figures else [])
            missed += not verdict.met
            checks += 1
            close = verdict.met and near(row, verdict.worst)
            lines.append(verdict_line(row, verdict, "  (within a tenth of the window)" if close else ""))
        for bench, figures in plain.items():
            lines += figure_lines(bench, figures)
            lines += [f"note: {bench}: {text}" for text in figures.notes]
        if not benches:
            continue

        lines.append(f"-- {corner.name}, {SAMPLES} mismatch samples (seeds 1 to {SAMPLES})")
        samples = {bench: [(seed, figures) for name, found, seed, figures in results
                           if name == corner.name and found == bench and seed is not None] for bench in benches}
        for row in sampled_rows:
            if not holds_at(row, corner):
                lines.append(unjudged_line(row))
                continue
            verdict = judge_samples(row, samples[row.bench])
            missed += not verdict.met
            checks += 1
            lines.append(verdict_line(row, verdict, ""))
        for bench in sorted(benches):
            for figure, (least, greatest) in sorted(spread(samples[bench]).items()):
                lines.append(f"range {bench}.{figure:22s} {least:10.4g} to {greatest:.4g}")
            lines += [f"note: {bench} sample {seed}: {text}"
                      for seed, figures in samples[bench] for text in figures.notes]
    report = "\n".join(lines) + "\n"
    Path(arguments.folder).mkdir(parents=True, exist_ok=True)
    (Path(arguments.folder) / "report.txt").write_text(report)
    print(report, end="")
    print(f"{missed} of {checks} row checks missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
