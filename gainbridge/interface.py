# ============================================================================
# interface.py     figures of the interface benches
# ============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import waveform
from .loads import LoadError
from .operating_point import NoSolution
from .spice import SpiceError

# ---------------------------------------------------------------- ramp bench

RAMP_TABLE = "ramp.data"
RAMP_COLUMNS = ("v(marker)", "v(vlogic)", "v(vdd)", "v(vlogic_ok)", "v(en_h)", "v(enb_h)", "v(pha_h)", "v(phb_h)",
                "v(xdut.en_s)", "i(vvdd)", "i(vvlogic)")
SHIFTER_OUTPUTS = {"EN": "v(xdut.en_s)", "PHA": "v(pha_h)", "PHB": "v(phb_h)"}

# marker codes of benches/interface/ramp.sch, each held for at least SHORTEST_S
FALL, STALE_HOLD, FIRST_RISE, TOP_HOLD, DROP, SECOND_RISE, BIAS = 1, 2, 3, 4, 5, 6, 7
SHORTEST_S = 1e-6

# EN_H follows VLOGIC_OK within a few ns; the forced state is judged from this long after VLOGIC_OK falls
# until this long before it rises
SETTLE_S = 1e-6

# the state each shifter must reach on each rising ramp; it starts from the other one
ASKED = {FIRST_RISE: {"EN": "low", "PHA": "low", "PHB": "high"},
         SECOND_RISE: {"EN": "high", "PHA": "high", "PHB": "low"}}


@dataclass
class Figures:
    values: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def add(self, name, value):
        self.values.append((name, float(value)))

    def note(self, text):
        self.notes.append(text)

    def get(self, name):
        return [value for key, value in self.values if key == name]

    def lines(self):
        return [f"{name} = {value:.6g}" for name, value in self.values] + [f"note: {text}" for text in self.notes]


def one_window(time, marker, code):
    found = waveform.windows(time, marker, code, SHORTEST_S)
    if len(found) != 1:
        raise SpiceError(f"the bench's marker holds {code} in {len(found)} stretches, not one")
    return found[0]


def inside(time, start, stop):
    return (time >= start) & (time <= stop)


def last_crossing(time, values, level, direction, start, stop, what, figures):
    """The last crossing inside the window, with a note when there are several and None when there is none."""
    found = [instant for instant in waveform.crossings(time, values, level, direction) if start <= instant <= stop]
    if not found:
        return None
    if len(found) > 1:
        figures.note(f"{what} crossed {len(found)} times; the last crossing is taken")
    return found[-1]


def detector_threshold(time, ok, vlogic, half, direction, window, figure, figures):
    """VLOGIC and the instant at which VLOGIC_OK last crosses half of VDD in the window.

    With no crossing the VLOGIC at the window's end is returned with a note, and the instant is None."""
    start, stop = window
    moved = "fell" if direction == "fall" else "rose"
    instant = last_crossing(time, ok, half, direction, start, stop, f"VLOGIC_OK for {figure}", figures)
    if instant is None:
        value = waveform.value_at(time, vlogic, stop)
        end = "bottom" if direction == "fall" else "top"
        figures.note(f"VLOGIC_OK never {moved} in its window; {figure} is printed as the {end}, {value:.3g} V")
        return value, None
    return waveform.value_at(time, vlogic, instant), instant


def ramp_figures(table):
    """Release, return, hysteresis, overwrite voltages and margins, departure and bias of the ramp bench.

    A threshold that is never crossed is printed as the end of its ramp, with a note, so that the row it
    feeds fails instead of passing on the other values of the run."""
    time = table["time"]
    marker = table["v(marker)"]
    vlogic = table["v(vlogic)"]
    vdd = float(np.median(table["v(vdd)"]))
    if vdd <= 0:
        raise SpiceError(f"the ramp bench's VDD reads {vdd:g} V")
    half = vdd / 2
    ok = table["v(vlogic_ok)"]
    figures = Figures()

    # return on the slow fall
    fall_start, fall_stop = one_window(time, marker, FALL)
    returned, return_instant = detector_threshold(time, ok, vlogic, half, "fall", (fall_start, fall_stop),
                                                  "return_v", figures)
    figures.add("return_v", returned)

    # release and overwrites on each rising ramp
    releases, release_instants = {}, {}
    for code in (FIRST_RISE, SECOND_RISE):
        start, stop = one_window(time, marker, code)
        release, instant = detector_threshold(time, ok, vlogic, half, "rise", (start, stop), "release_v", figures)
        figures.add("release_v", release)
        releases[code], release_instants[code] = release, instant
        for name, column in SHIFTER_OUTPUTS.items():
            overwrite = shifter_overwrite(time, table[column], vlogic, half, start, stop, name, ASKED[code][name],
                                          figures)
            figures.add("overwrite_v", overwrite)
            figures.add("overwrite_margin_mv", 1000 * (release - overwrite))
    figures.add("hysteresis_mv", 1000 * (releases[FIRST_RISE] - returned))

    # forced state: after the return while EN is still high, while EN is low, and from the fast drop to the release
    spans = []
    if return_instant is not None:
        spans.append((return_instant + SETTLE_S, fall_stop))
    spans.append((one_window(time, marker, STALE_HOLD)[0], one_window(time, marker, TOP_HOLD)[1]))
    drop_start, drop_stop = one_window(time, marker, DROP)
    dropped = last_crossing(time, ok, half, "fall", drop_start, drop_stop, "VLOGIC_OK on the drop", figures)
    if dropped is None:
        figures.note("VLOGIC_OK did not fall on the drop; the forced state is judged from the drop's start")
        dropped = drop_start
    second_stop = one_window(time, marker, SECOND_RISE)[1]
    released = release_instants[SECOND_RISE]
    spans.append((dropped + SETTLE_S, second_stop if released is None else released - SETTLE_S))
    departure = 0.0
    for first, last in spans:
        span = inside(time, first, last)
        if np.any(span):
            away = np.maximum(np.abs(table["v(en_h)"][span]), np.abs(table["v(vdd)"][span] - table["v(enb_h)"][span]))
            departure = max(departure, float(np.max(away)))
    figures.add("departure_v", departure)

    # static current at the top of the range
    start, stop = one_window(time, marker, BIAS)
    span = inside(time, start, stop)
    current = abs(float(np.mean(table["i(vvdd)"][span]))) + abs(float(np.mean(table["i(vvlogic)"][span])))
    figures.add("bias_ua", 1e6 * current)
    return figures


def shifter_overwrite(time, output, vlogic, half, start, stop, name, asked, figures):
    """VLOGIC at which a shifter left its stale state for the asked one.

    A shifter that is still stale at the top of the ramp is printed as the top, with a note. A shifter that
    holds no stale state at the start leaves nothing to judge, so the run fails."""
    stale_high = asked == "low"
    held = waveform.value_at(time, output, start) > half
    if held != stale_high:
        raise SpiceError(f"the {name} shifter did not hold a stale {'high' if stale_high else 'low'} at the start "
                         "of the ramp, so its overwrite cannot be measured")
    reached = waveform.value_at(time, output, stop) > half
    direction = "fall" if stale_high else "rise"
    instant = last_crossing(time, output, half, direction, start, stop, f"the {name} shifter", figures)
    if instant is None or reached == stale_high:
        top = waveform.value_at(time, vlogic, stop)
        figures.note(f"the {name} shifter never reached {asked} during the ramp; overwrite_v is printed as the top, "
                     f"{top:.3g} V")
        return top
    return waveform.value_at(time, vlogic, instant)


# ---------------------------------------------------------------- shifter bench

SHIFTER_TABLE = "shifter.data"
# Each path: its name, input, buffered output and level shifter instance. Latch node n of a shifter follows
# its input and nb moves the other way (cells/level_shifter: M4 pulls n low while INB is high, M3 pulls nb).
PATHS = (("EN", "v(en)", "v(en_h)", "xls_en"), ("PHA", "v(pha)", "v(pha_h)", "xls_pha"),
         ("PHB", "v(phb)", "v(phb_h)", "xls_phb"))
LATCH_NODES = (("n", False), ("nb", True))
SHIFTER_COLUMNS = ("v(vlogic)", "v(vdd)", "v(en)", "v(pha)", "v(phb)", "v(en_h)", "v(pha_h)", "v(phb_h)",
                   *[f"v(xdut.{shifter}.{node})" for *_, shifter in PATHS for node, _ in LATCH_NODES])
OPPOSITE = {"rise": "fall", "fall": "rise"}


def output_edge(time, output, vdd, middle, direction, start, stop):
    """10% to 90% time of the output edge whose middle is at the given instant, and whether it is only a bound.

    An edge that has not passed its far level by the end of its window is at least as long as the window
    leaves it."""
    low, high = 0.1 * vdd, 0.9 * vdd
    first_level, last_level = (low, high) if direction == "rise" else (high, low)
    before = [instant for instant in waveform.crossings(time, output, first_level, direction)
              if start <= instant <= middle]
    after = [instant for instant in waveform.crossings(time, output, last_level, direction)
             if middle <= instant <= stop]
    begin = before[-1] if before else start
    if not after:
        return stop - begin, True
    return after[0] - begin, False


def follower_edge(time, values, vdd, instant, stop, direction, what, figures):
    """Delay from an input edge to a node's middle crossing, and the node's 10-90% edge, in seconds.

    A node that does not follow, or does not finish its edge, before the next input edge is printed with its
    window as a lower bound and a note, so that the edge row fails."""
    middle = last_crossing(time, values, vdd / 2, direction, instant, stop, f"{what} after its input's {direction}",
                           figures)
    if middle is None:
        figures.note(f"{what} did not follow its input's {direction} before the next input edge; "
                     "delay and edge are printed as that time")
        return stop - instant, stop - instant
    edge, bounded = output_edge(time, values, vdd, middle, direction, instant, stop)
    if bounded:
        figures.note(f"{what} did not pass 10% and 90% of VDD on its {direction} before the next "
                     "input edge; the edge is printed as the time it had")
    return middle - instant, edge


def shifter_figures(table, on_time_s):
    """Delay and 10-90% edge of each shifter output, and the edges of both latch nodes, after each input edge.

    Output edges come first, EN, PHA and PHB each in the order of their input edges; then the latch nodes n and
    nb of the EN, PHA and PHB shifters after each input edge. edge_ns holds the outputs only, latch_edge_ns the
    latch nodes, and edge_pct all of them over the on-time."""
    if not on_time_s > 0:
        raise ValueError(f"the on-time must be positive, not {on_time_s!r}")
    time = table["time"]
    vlogic = float(np.median(table["v(vlogic)"]))
    vdd = float(np.median(table["v(vdd)"]))
    if vlogic <= 0 or vdd <= 0:
        raise SpiceError(f"the shifter bench's supplies read {vlogic:g} V and {vdd:g} V")
    figures = Figures()
    windows = {}
    for name, source, _, _ in PATHS:
        edges = sorted([(instant, "rise") for instant in waveform.crossings(time, table[source], vlogic / 2, "rise")]
                       + [(instant, "fall") for instant in waveform.crossings(time, table[source], vlogic / 2, "fall")])
        if not any(direction == "rise" for _, direction in edges) or \
                not any(direction == "fall" for _, direction in edges):
            raise SpiceError(f"input {name} of the shifter bench does not both rise and fall")
        windows[name] = [(instant, edges[index + 1][0] if index + 1 < len(edges) else time[-1], direction)
                         for index, (instant, direction) in enumerate(edges)]
    for name, _, target, _ in PATHS:
        for instant, stop, direction in windows[name]:
            delay, edge = follower_edge(time, table[target], vdd, instant, stop, direction, f"{name}_H", figures)
            figures.add("delay_ns", 1e9 * delay)
            figures.add("edge_ns", 1e9 * edge)
            figures.add("edge_pct", 100 * edge / on_time_s)
    for name, _, _, shifter in PATHS:
        for instant, stop, direction in windows[name]:
            for node, inverted in LATCH_NODES:
                moves = OPPOSITE[direction] if inverted else direction
                _, edge = follower_edge(time, table[f"v(xdut.{shifter}.{node})"], vdd, instant, stop, moves,
                                        f"{shifter}.{node}", figures)
                figures.add("latch_edge_ns", 1e9 * edge)
                figures.add("edge_pct", 100 * edge / on_time_s)
    return figures


def on_time(load_name="A"):
    """D/f of a load's ideal class-DE point with no switch capacitance."""
    from . import loads, operating_point
    load = loads.resolve(load_name)
    branch = operating_point.Branch(load.c0_f, load.cs_f, load.ls_h, load.rs_ohm)
    chosen, _ = operating_point.solve(branch)
    return chosen.duty / chosen.f_hz


# ---------------------------------------------------------------- datasheet tables

RAMP_REPORT = (("release_v", "Release (V)", min, max, "{:.3f}"), ("return_v", "Return (V)", min, max, "{:.3f}"),
               ("hysteresis_mv", "Hysteresis (mV)", min, max, "{:.0f}"),
               ("overwrite_v", "Highest overwrite (V)", max, max, "{:.3f}"),
               ("overwrite_margin_mv", "Least margin (mV)", min, min, "{:.0f}"),
               ("bias_ua", "Bias (uA)", min, max, "{:.3f}"))
SHIFTER_REPORT = (("delay_ns", "Delay (ns)", min, max, "{:.2f}"),
                  ("edge_ns", "Output edge (ns)", min, max, "{:.2f}"),
                  ("latch_edge_ns", "Latch-node edge (ns)", min, max, "{:.2f}"),
                  ("edge_pct", "Slowest edge (% of on-time)", max, max, "{:.3f}"))


def read_log(path):
    """{name: [values]} of the 'name = value' lines of a post log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        if "=" in line and not line.startswith("note:"):
            name, _, value = line.partition("=")
            figures.setdefault(name.strip(), []).append(float(value))
    return figures


CONDITION = re.compile(r"_([a-z][a-z0-9]*)_(-?\d+(?:\.\d+)?)$")
UNITS = {"temp": "{:g} C", "vdd": "VDD {:g} V", "vlogic": "VLOGIC {:g} V"}


def run_key(name):
    """(corner, ((condition, value), ...), sampled) of a run folder, such as ff_cold_temp_125_vdd_4.5_sample_3."""
    sampled = re.search(r"_sample_\d+$", name)
    if sampled:
        name = name[:sampled.start()]
    conditions = []
    while match := CONDITION.search(name):
        conditions.insert(0, (match[1], float(match[2])))
        name = name[:match.start()]
    return name, tuple(conditions), bool(sampled)


def run_label(key, count):
    corner, conditions, sampled = key
    words = [corner] + [UNITS.get(name, name + " {:g}").format(value) for name, value in conditions]
    return ", ".join(words) + (f", {count} sample{'s' * (count != 1)}" if sampled else "")


def report_rows(folder, columns):
    """One row a corner run and one for each group of mismatch samples, each with its columns' extremes."""
    runs = sorted(path for path in Path(folder).iterdir() if (path / "post.log").is_file())
    if not runs:
        raise SpiceError(f"{folder} holds no run with a post.log")
    groups = {}
    for run in runs:
        groups.setdefault(run_key(run.name), []).append(read_log(run / "post.log"))

    rows = []
    for key in sorted(groups, key=lambda key: (key[2], key[0], key[1])):
        cells = [run_label(key, len(groups[key]))]
        for name, _, low, high, form in columns:
            values = [value for figures in groups[key] for value in figures.get(name, [])]
            if not values:
                cells.append("withheld")
                continue
            first, last = form.format(low(values)), form.format(high(values))
            cells.append(first if low is high or first == last else f"{first} to {last}")
        rows.append(cells)
    return rows


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


# ---------------------------------------------------------------- command line

def folder_of(argument):
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SpiceError("give --folder or run under signoff, which sets SIGNOFF_DIR")
    return Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.interface",
                                     description="Figures of the interface benches from a run's tables.")
    parser.add_argument("bench", choices=("ramp", "shifter", "report"))
    parser.add_argument("--folder", help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--load", default="A", help="load whose on-time scales edge_pct (default A)")
    parser.add_argument("--runs", default="build/signoff/bridge/spec",
                        help="report: the folder of signoff's spec runs (default build/signoff/bridge/spec)")
    arguments = parser.parse_args(argv)
    if arguments.bench == "report":
        try:
            for bench, columns in (("ramp", RAMP_REPORT), ("shifter", SHIFTER_REPORT)):
                print(list_table(["Run"] + [column[1] for column in columns],
                                 report_rows(Path(arguments.runs) / bench, columns)) + "\n")
        except (SpiceError, OSError, ValueError) as problem:
            print(f"error: {problem}", file=sys.stderr)
            return 2
        return 0
    try:
        folder = folder_of(arguments.folder)
        if arguments.bench == "ramp":
            figures = ramp_figures(waveform.read_table(folder / RAMP_TABLE, RAMP_COLUMNS))
        else:
            figures = shifter_figures(waveform.read_table(folder / SHIFTER_TABLE, SHIFTER_COLUMNS),
                                      on_time(arguments.load))
    except (SpiceError, LoadError, NoSolution, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    print("\n".join(figures.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
