# ============================================================================
# crossings.py     benches at the process-temperature crossings
# ============================================================================

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import interface, spice, waveform
from .tomlfile import load

# ---------------------------------------------------------------- cases

# The crossings that no corner of the specification reaches. VLOGIC goes with
# the low or high end of VDD's range unless the case names it.
CASES = (
    spice.Corner("ss_cold_low", "ss", 4.5, -40, (("vlogic", 1.62),)),
    spice.Corner("ff_hot_low", "ff", 4.5, 125, (("vlogic", 1.62),)),
    spice.Corner("sf_cold", "sf", 5.5, -40, (("vlogic", 1.62),)),
    spice.Corner("fs_cold", "fs", 5.5, -40, (("vlogic", 1.62),)),
)


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    measure: object


def ramp(folder):
    return interface.ramp_figures(waveform.read_table(folder / interface.RAMP_TABLE, interface.RAMP_COLUMNS))


def shifter(folder):
    table = waveform.read_table(folder / interface.SHIFTER_TABLE, interface.SHIFTER_COLUMNS)
    return interface.shifter_figures(table, interface.on_time())


BENCHES = (
    Bench("ramp", "build/benches/interface_ramp.spice", ramp),
    Bench("shifter", "build/benches/interface_shifter.spice", shifter),
)


# ---------------------------------------------------------------- limits

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float
    high: float


def read_rows(path, cell):
    """The rows of a sign-off configuration that hold the given cell at corners, without mismatch samples."""
    table = load(path, "sign-off configuration", spice.SpiceError)
    rows = []
    for entry in table.get("spec", []):
        if entry.get("cell") != cell or "samples" in entry:
            continue
        try:
            bench, figure = str(entry["figure"]).split(".")
            low = float(entry.get("min", -math.inf))
            high = float(entry.get("max", math.inf))
            rows.append(Row(str(entry["name"]), bench, figure, low, high))
        except (KeyError, ValueError) as problem:
            raise spice.SpiceError(f"row {entry.get('name', '?')} of {path} is garbled: {problem!r}") from None
        if math.isinf(low) and math.isinf(high):
            raise spice.SpiceError(f"row {entry['name']} of {path} has neither min nor max")
    if not rows:
        raise spice.SpiceError(f"{path} holds no row of cell {cell}")
    return rows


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


# ---------------------------------------------------------------- runs

def run_case(job):
    corner, bench, folder = job
    spice.run(bench.deck, folder, corner, options="klu")
    return corner.name, bench.name, bench.measure(Path(folder))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.crossings",
                                     description="The interface benches at the crossings, judged by the rows.")
    parser.add_argument("--config", default="signoff/bridge.toml")
    parser.add_argument("--cell", default="interface")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        rows = read_rows(arguments.config, arguments.cell)
        jobs = [(corner, bench, Path(arguments.folder) / corner.name / bench.name)
                for corner in CASES for bench in BENCHES]
        with ProcessPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(run_case, jobs))
    except spice.SpiceError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    missed = 0
    lines = []
    for corner in CASES:
        found = {bench: figures for name, bench, figures in results if name == corner.name}
        lines.append(f"== {corner.name}: {corner.process}, VDD {corner.vdd:g} V, "
                     f"VLOGIC {dict(corner.params)['vlogic']:g} V, {corner.temp:g} C")
        for row in rows:
            figures = found.get(row.bench)
            verdict = judge(row, figures.get(row.figure) if figures else [])
            missed += not verdict.met
            lines.append(f"{row.name:26s} {row.bench}.{row.figure:22s} {verdict.worst:10.4g}  "
                         f"{'met' if verdict.met else 'MISSED: ' + verdict.reason}")
        for bench, figures in found.items():
            lines += [f"note: {bench}: {text}" for text in figures.notes]
    report = "\n".join(lines) + "\n"
    Path(arguments.folder).mkdir(parents=True, exist_ok=True)
    (Path(arguments.folder) / "report.txt").write_text(report)
    print(report, end="")
    print(f"{missed} of {len(rows) * len(CASES)} row checks missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
