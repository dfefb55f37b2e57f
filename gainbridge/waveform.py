# ============================================================================
# waveform.py     wrdata tables and threshold crossings
# ============================================================================

from pathlib import Path

import numpy as np

from .spice import SpiceError, figure_value


def extracted_name(column):
    """The column of an inner net as the run of an extracted netlist writes it.

    A flat extraction names the schematic's x1/n as x1_n, so signoff turns
    v(xdut.x1.n) into v(xdut.x1_n) in the deck it runs."""
    if not (column.startswith("v(") and column.endswith(")")):
        return column
    instance, dot, rest = column[2:-1].partition(".")
    if not dot:
        return column
    return f"v({instance}.{rest.replace('.', '_')})"


def read_table(path, columns):
    """{column: array} of a wrdata table written with wr_singlescale and wr_vecnames.

    Inner nets may come under their names in an extracted netlist."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise SpiceError(f"the table {path} is missing") from None
    except OSError as problem:
        raise SpiceError(f"the table {path} cannot be read: {problem}") from None
    if not lines:
        raise SpiceError(f"the table {path} is empty")
    header = tuple(lines[0].split())
    if header not in (("time", *columns), ("time", *map(extracted_name, columns))):
        raise SpiceError(f"the table {path} has the columns {' '.join(header)}, not time {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise SpiceError(f"line {number} of {path} has {len(words)} values, not {len(header)}")
        rows.append([figure_value(word) for word in words])
    if len(rows) < 2:
        raise SpiceError(f"the table {path} holds fewer than two time points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise SpiceError(f"the time column of {path} goes backwards")
    return {name: table[:, index] for index, name in enumerate(("time", *columns))}


def crossings(time, values, level, direction):
    """Times at which values cross level in the given direction ('rise' or 'fall'), linearly interpolated."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    above = values > level
    if direction == "rise":
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in found:
        span = values[index + 1] - values[index]
        share = (level - values[index]) / span if span else 0.0
        times.append(time[index] + share * (time[index + 1] - time[index]))
    return times


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise SpiceError(f"{instant:g} s lies outside the simulated {time[0]:g} s to {time[-1]:g} s")
    return float(np.interp(instant, time, values))


def windows(time, marker, code, shortest=0.0):
    """(start, stop) of each stretch of at least shortest seconds in which the bench's marker source holds code.

    A marker stepping past the code on its way to another one can touch it for a time point or two, which the
    shortest length leaves out."""
    inside = np.abs(marker - code) < 0.25
    edges = np.diff(inside.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0])
    if inside[0]:
        starts.insert(0, 0)
    if inside[-1]:
        stops.append(len(inside) - 1)
    return [(time[start], time[stop]) for start, stop in zip(starts, stops) if time[stop] - time[start] >= shortest]
