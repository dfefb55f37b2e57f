# ============================================================================
# stage.py     figures of the output stage benches
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np

from . import waveform
from .interface import folder_of
from .spice import SpiceError, figure_value

# ---------------------------------------------------------------- tables and parameters

DRIVE_TABLE     = "drive.data"
DRIVE_PRE_TABLE = "drive_pre.data"
DRIVE_PARAMS    = "drive_params.txt"
# Latch nodes n and nb of the interface's level shifters, whose edges the buffered outputs hide
LATCHES_RUN = ("xif.xls_pha.n", "xif.xls_pha.nb", "xif.xls_phb.n", "xif.xls_phb.nb")
LATCHES_PRE = ("xif.xls_en.n", "xif.xls_en.nb")
DRIVE_COLUMNS   = ("v(vdd)", "v(vlogic)", "i(vvdd)", "i(vvlogic)", "v(pha)", "v(phb)", "v(outa)", "v(outb)", "v(s2)",
                   "v(x)", "i(ls)", "v(xdut.gpa)", "v(xdut.gna)", "v(xdut.gpb)", "v(xdut.gnb)", "v(xdut.pha_h)",
                   "v(xdut.phb_h)", *[f"v(xdut.{node})" for node in LATCHES_RUN])
DRIVE_PRE_COLUMNS = ("v(vdd)", "v(en)", "v(xdut.en_h)", *[f"v(xdut.{node})" for node in LATCHES_PRE])
DRIVE_NAMES     = ("period", "on_time", "first_period", "last_period", "rs_load", "ls_load", "cs_load", "c0_load",
                   "shift")

OVERLAP_TABLE   = "overlap.data"
OVERLAP_COLUMNS = ("v(vdd)", "v(marker)", "i(vvdd)", "v(pha)", "v(phb)", "v(xdut.gpa)", "v(xdut.gna)",
                   "v(xdut.gpb)", "v(xdut.gnb)")
CASES           = (1, 2, 3, 4, 5)
SHORTEST_S      = 20e-9

STANDBY_TABLE   = "standby.data"
STANDBY_COLUMNS = ("v(vdd)", "v(vlogic)", "i(vvdd)", "i(vvlogic)")
STANDBY_FROM_S  = 10e-6

SEQUENCE_TABLES  = ("seq_vlogic", "seq_vdd_slow", "seq_vdd_fast", "seq_vdd_run")
SEQUENCE_COLUMNS = ("v(vdd)", "v(vlogic)", "v(en)", "i(vvdd)", "v(outa)", "v(outb)", "v(xdut.gpa)", "v(xdut.gna)",
                    "v(xdut.gpb)", "v(xdut.gnb)")
SEQUENCE_HELD    = ("seq_vlogic",)
SEQUENCE_RAMPS   = ("seq_vdd_slow", "seq_vdd_fast")

BURST_RUNS    = 4
BURST_TABLES  = tuple(f"end_of_burst_{run}.data" for run in range(1, BURST_RUNS + 1))
BURST_PARAMS  = "end_of_burst_params.txt"
BURST_COLUMNS = ("v(vdd)", "v(en)", "i(ls)", "v(outa)", "v(outb)", "v(xdut.gpa)", "v(xdut.gna)", "v(xdut.gpb)",
                 "v(xdut.gnb)")
BURST_NAMES   = ("period", *[f"{name}_{run}" for run in range(1, BURST_RUNS + 1) for name in ("en_fall", "phase")])

# The stop comes at the latest where the pulse after EN's fall ends, under half a period later, so each run must
# cover half a period.
BURST_AFTER   = 0.5

BROWNOUT_RUNS    = ("above", "below", "deep", "restart")
BROWNOUT_TRIPS   = ("below", "deep")
BROWNOUT_COLUMNS = ("v(vdd)", "v(vlogic)", "v(en)", "i(vvdd)", "i(ls)", "v(outa)", "v(outb)", "v(xdut.gpa)",
                    "v(xdut.gna)", "v(xdut.gpb)", "v(xdut.gnb)", "v(xdut.vlogic_ok)")
BROWNOUT_PARAMS  = "brownout_params.txt"
BROWNOUT_NAMES   = ("return", "release")
UNEXPECTED_TRIPS = {"above": "the dip above the return tripped the detector",
                    "restart": "the detector tripped in the restart run, in which VLOGIC is held"}

# off bands as fractions of VDD
HIGH_OFF = 0.9
LOW_OFF  = 0.1

# No 5 V device of the stage conducts below this VDD, so the off bands are only judged above it while VDD ramps.
JUDGED_VDD_V = 1.0

# The idle outputs of a sequence are judged from the first instant EN reads low: the VLOGIC sequence starts
# with the stage running, EN and PHA high, and only its return with EN low must hold both outputs at VSS.
EN_LOW_V = 0.1

SETTLED_PCT = 0.5

# The drive deck preloads the load at the gates' timing, so two gates switch on
# at whole periods. Edges and turn-on instants are read in a period that
# starts a quarter period before the window's last one, so none of them sits
# on its ends.
EDGE_LEAD = 0.25

GATES  = ("gpa", "gna", "gpb", "gnb")
LEGS   = {"A": ("gpa", "gna"), "B": ("gpb", "gnb")}
# The bridge netlist places the switch cells by name; every stage deck is run with their netlists.
SWITCH_NETLISTS = ("build/spice/switch_n.spice", "build/spice/switch_p.spice")

SWITCHES = (("high side A", "gpa", "outa", "high"), ("low side A", "gna", "outa", "low"),
            ("high side B", "gpb", "outb", "high"), ("low side B", "gnb", "outb", "low"))

PARAMETER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@dataclass
class Figures:
    """Figures and notes in the order they are printed."""
    entries: list = field(default_factory=list)

    def add(self, name, value):
        self.entries.append((name, float(value)))

    def note(self, text):
        self.entries.append((None, text))

    def get(self, name):
        return [value for key, value in self.entries if key == name]

    @property
    def notes(self):
        return [text for key, text in self.entries if key is None]

    def lines(self):
        return [f"note: {value}" if name is None else f"{name} = {value:.6g}" for name, value in self.entries]


def read_params(path, names):
    """{name: value} of the 'name = value' lines a deck echoed, with every given name present."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise SpiceError(f"the parameter file {path} is missing") from None
    except OSError as problem:
        raise SpiceError(f"the parameter file {path} cannot be read: {problem}") from None
    if not any(line.strip() for line in lines):
        raise SpiceError(f"the parameter file {path} is empty")
    params = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = PARAMETER.match(line)
        if match is None:
            raise SpiceError(f"line {number} of {path} is not 'name = value': {line.strip()!r}")
        try:
            value = figure_value(match[2])
        except SpiceError as problem:
            raise SpiceError(f"line {number} of {path}: {problem}") from None
        if match[1] in params:
            raise SpiceError(f"{match[1]} is given twice in {path}")
        params[match[1]] = value
    missing = [name for name in names if name not in params]
    if missing:
        raise SpiceError(f"the parameter file {path} has no {', '.join(missing)}")
    return params


def supply_of(table, what):
    vdd = float(np.median(table["v(vdd)"]))
    if vdd <= 0:
        raise SpiceError(f"the {what} VDD reads {vdd:g} V")
    return vdd


def gate(table, name):
    return table[f"v(xdut.{name})"]


# ---------------------------------------------------------------- spans out of the off bands

def spans(time, margin, start, stop):
    """(begin, end) of each stretch inside [start, stop] in which margin lies above zero."""
    begin = start if waveform.value_at(time, margin, start) > 0 else None
    events = sorted([(instant, True) for instant in waveform.crossings(time, margin, 0.0, "rise")
                     if start <= instant <= stop]
                    + [(instant, False) for instant in waveform.crossings(time, margin, 0.0, "fall")
                       if start <= instant <= stop])
    found = []
    for instant, rising in events:
        if rising and begin is None:
            begin = instant
        elif not rising and begin is not None:
            found.append((begin, instant))
            begin = None
    if begin is not None:
        found.append((begin, stop))
    return [(first, last) for first, last in found if last > first]


def intersect(first, second):
    found = []
    for begin, end in first:
        for other_begin, other_end in second:
            low, high = max(begin, other_begin), min(end, other_end)
            if high > low:
                found.append((low, high))
    return sorted(found)


def out_margin(side, values, vdd):
    """Above zero where a gate is out of its off band."""
    return HIGH_OFF * vdd - values if side == "high" else values - LOW_OFF * vdd


def both_on(table, start, stop):
    """Longest stretch in which either leg has both gates out of their off bands, judged on the instantaneous
    VDD and only where VDD is at least JUDGED_VDD_V."""
    time, vdd = table["time"], table["v(vdd)"]
    judged = spans(time, vdd - JUDGED_VDD_V, start, stop)
    longest = 0.0
    for high, low in LEGS.values():
        out_high = spans(time, out_margin("high", gate(table, high), vdd), start, stop)
        out_low = spans(time, out_margin("low", gate(table, low), vdd), start, stop)
        for begin, end in intersect(intersect(out_high, out_low), judged):
            longest = max(longest, end - begin)
    return longest


def judged_at_all(table, what):
    if not np.any(table["v(vdd)"] >= JUDGED_VDD_V):
        raise SpiceError(f"VDD of {what} never reaches {JUDGED_VDD_V:g} V, so no off band can be judged")


def peak_current(table):
    """Largest current the VDD supply delivers, which ngspice gives as a negative i(vvdd), and its index."""
    index = int(np.argmax(-table["i(vvdd)"]))
    return float(-table["i(vvdd)"][index]), index


# ---------------------------------------------------------------- drive bench

def integral(time, values, start, stop):
    """Trapezoid integral over [start, stop] on the table's own time points."""
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    samples = np.concatenate(([waveform.value_at(time, values, start)], values[inner],
                              [waveform.value_at(time, values, stop)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def edge_time(time, values, vdd, direction, start, stop, name, figures):
    """10% to 90% time of a signal's edge of one direction in the window.

    An edge cut by either end of the window is timed up to that end. When the window holds no whole edge the
    longer of the two pieces is printed, with a note, as a lower bound."""
    low, high = LOW_OFF * vdd, HIGH_OFF * vdd
    first, last = (low, high) if direction == "rise" else (high, low)
    begins = [instant for instant in waveform.crossings(time, values, first, direction) if start <= instant <= stop]
    ends = [instant for instant in waveform.crossings(time, values, last, direction) if start <= instant <= stop]
    if not begins and not ends:
        raise SpiceError(f"{name} has no {direction} through 10% or 90% of VDD in its window")

    edges, previous = [], start
    for end in ends:
        before = [begin for begin in begins if previous <= begin <= end]
        if before:
            edges.append((before[-1], end))
        previous = end
    if edges:
        if len(edges) > 1:
            figures.note(f"{name} has {len(edges)} edges of its {direction} in its window; the first is taken")
        return edges[0][1] - edges[0][0]

    pieces = []
    if begins:
        pieces.append(stop - begins[-1])
    if ends:
        pieces.append(ends[0] - start)
    bound = max(pieces)
    figures.note(f"{name} {direction} does not finish inside its window; {1e9 * bound:.3g} ns is printed "
                 "as a lower bound")
    return bound


def load_energies(table, params, start, stop):
    """Load energy over [start, stop], in its two last periods, and the energy stored in the load at stop less
    that at start."""
    time, period = table["time"], params["period"]
    load_power = params["rs_load"] * table["i(ls)"] ** 2
    e_load = integral(time, load_power, start, stop)
    e_prev = integral(time, load_power, stop - 2 * period, stop - period)
    e_last = integral(time, load_power, stop - period, stop)

    def stored(values, capacity):
        return 0.5 * capacity * (waveform.value_at(time, values, stop) ** 2
                                 - waveform.value_at(time, values, start) ** 2)

    e_stored = (stored(table["i(ls)"], params["ls_load"])
                + stored(table["v(s2)"] - table["v(x)"], params["cs_load"])
                + stored(table["v(outa)"] - table["v(outb)"], params["c0_load"]))
    return e_load, e_prev, e_last, e_stored


def drive_figures(table, pre, params):
    """Efficiency, power, gate edges and turn-on V_DS of the drive bench."""
    period, on_time = params["period"], params["on_time"]
    if not period > 0 or not on_time > 0:
        raise SpiceError(f"the drive bench's period ({period:g} s) and on-time ({on_time:g} s) must be positive")
    if params["last_period"] - params["first_period"] < 1:
        raise SpiceError(f"the drive window, periods {params['first_period']:g} to {params['last_period']:g}, "
                         "holds fewer than two periods")
    time = table["time"]
    t_start = (params["first_period"] - 1) * period
    t_stop = params["last_period"] * period
    t_last = t_stop - period
    if t_start < time[0] or time[-1] < t_stop:
        raise SpiceError(f"the drive run covers {time[0]:g} s to {time[-1]:g} s, short of its window "
                         f"{t_start:g} s to {t_stop:g} s")
    vdd = supply_of(table, "drive bench's")
    figures = Figures()

    # energies over the window
    vdd_power = table["v(vdd)"] * -table["i(vvdd)"]
    vlogic_power = table["v(vlogic)"] * -table["i(vvlogic)"]
    e_vlogic = integral(time, vlogic_power, t_start, t_stop)
    e_supply = integral(time, vdd_power, t_start, t_stop) + e_vlogic
    e_load, e_prev, e_last, e_stored = load_energies(table, params, t_start, t_stop)

    # efficiency and power, withheld until the load energy has settled
    length = t_stop - t_start
    if e_last <= 0:
        figures.note("efficiency and load power withheld, no load energy in the last period")
    else:
        settle = 100 * abs(e_last - e_prev) / e_last
        figures.add("settle_pct", settle)
        if settle > SETTLED_PCT:
            figures.note(f"efficiency and load power withheld, load energy of the last two periods differs by "
                         f"{settle:.3g} %, over {SETTLED_PCT:g} %")
        elif e_supply - e_stored <= 0:
            figures.note(f"efficiency withheld, supply energy less stored energy is {e_supply - e_stored:.3g} J")
            figures.add("load_power_mw", 1000 * e_load / length)
        else:
            figures.add("efficiency_pct", 100 * e_load / (e_supply - e_stored))
            figures.add("load_power_mw", 1000 * e_load / length)
    figures.add("supply_power_mw", 1000 * e_supply / length)
    figures.add("vlogic_power_uw", 1e6 * e_vlogic / length)

    # gate and shifter edges, with the shifters' latch nodes, over one period a quarter period before the last;
    # the EN shifter's in the first run
    e_start, e_stop = t_last - EDGE_LEAD * period, t_stop - EDGE_LEAD * period
    signals = [(name, time, gate(table, name), vdd, e_start, e_stop)
               for name in (*GATES, "pha_h", "phb_h", *LATCHES_RUN)]
    pre_vdd = supply_of(pre, "drive bench's first run")
    signals += [(name, pre["time"], gate(pre, name), pre_vdd, pre["time"][0], pre["time"][-1])
                for name in ("en_h", *LATCHES_PRE)]
    for name, signal_time, values, supply, start, stop in signals:
        rise = edge_time(signal_time, values, supply, "rise", start, stop, name, figures)
        fall = edge_time(signal_time, values, supply, "fall", start, stop, name, figures)
        figures.add("gate_edge_pct", 100 * rise / on_time)
        figures.add("gate_edge_pct", 100 * fall / on_time)
        figures.add("gate_edge_ns", 1e9 * rise)
        figures.add("gate_edge_ns", 1e9 * fall)
        figures.note(f"gate_edge {name} rise {1e9 * rise:.3g} ns, fall {1e9 * fall:.3g} ns")

    # V_DS as each switch's gate passes 10% of VDD into conduction
    for switch, name, node, side in SWITCHES:
        level, direction = (HIGH_OFF * vdd, "fall") if side == "high" else (LOW_OFF * vdd, "rise")
        instants = [instant for instant in waveform.crossings(time, gate(table, name), level, direction)
                    if e_start <= instant <= e_stop]
        if not instants:
            figures.note(f"turn_on_vds {switch} withheld, {name} does not turn its switch on in its period")
            continue
        across = table["v(vdd)"] - table[f"v({node})"] if side == "high" else table[f"v({node})"]
        values = [abs(waveform.value_at(time, across, instant)) for instant in instants]
        figures.add("turn_on_vds_v", max(values))
        if len(values) > 1:
            figures.note(f"turn_on_vds {switch}: {name} turns on {len(values)} times in its period, "
                         "the largest V_DS is printed")
        figures.note(f"turn_on_vds {switch} ({name}) {max(values):.3g} V")

    figures.add("gate_delay_ns", 1e9 * params["shift"])
    return figures


# ---------------------------------------------------------------- overlap bench

def leg_readings(time, high, low, vdd, start, stop):
    """Dead-time readings of one leg in a window and, when there is none, the reason.

    Both gates out of their off bands at once reads as minus the overlap. A gate leaving its band reads the
    time since the other gate entered its own, unless the other gate has been in its band since the window
    began."""
    out = {"high": spans(time, out_margin("high", high, vdd), start, stop),
           "low": spans(time, out_margin("low", low, vdd), start, stop)}
    readings = [-(end - begin) for begin, end in intersect(out["high"], out["low"])]
    leaves = 0
    for side, other in (("high", "low"), ("low", "high")):
        for leave, _ in out[side]:
            if leave <= start:
                continue
            leaves += 1
            if any(begin <= leave <= end for begin, end in out[other]):
                continue
            entered = [end for _, end in out[other] if end <= leave and end < stop]
            if entered:
                readings.append(leave - entered[-1])
    if readings:
        return readings, None
    if leaves == 0:
        return [], "neither gate left its off band"
    return [], "the other gate was off throughout the case"


def overlap_figures(table):
    """Least dead time of each leg in each case, and the peak VDD current."""
    time = table["time"]
    vdd = supply_of(table, "overlap bench's")
    figures = Figures()
    windows = {}
    for code in CASES:
        found = waveform.windows(time, table["v(marker)"], code, SHORTEST_S)
        if len(found) != 1:
            raise SpiceError(f"the overlap bench's marker holds {code} in {len(found)} stretches, not one")
        windows[code] = found[0]

    for code, (start, stop) in windows.items():
        for leg, (high, low) in LEGS.items():
            readings, reason = leg_readings(time, gate(table, high), gate(table, low), vdd, start, stop)
            if not readings:
                figures.note(f"case {code} leg {leg}: no dead time, {reason}")
                continue
            least = min(readings)
            figures.note(f"case {code} leg {leg}: dead time {1e9 * least:.3g} ns")
            figures.add("dead_time_ns", 1e9 * least)

    for code, (start, stop) in windows.items():
        inside = (time >= start) & (time <= stop)
        figures.note(f"case {code}: peak VDD current {1000 * float(np.max(-table['i(vvdd)'][inside])):.3g} mA")

    peak, index = peak_current(table)
    holding = [code for code, (start, stop) in windows.items() if start <= time[index] <= stop]
    figures.add("peak_vdd_current_ma", 1000 * peak)
    where = f"in case {holding[0]}" if holding else "outside every case"
    figures.note(f"peak VDD current {1000 * peak:.3g} mA at {1e9 * time[index]:.4g} ns, {where}")
    return figures


# ---------------------------------------------------------------- standby bench

def standby_figures(table):
    time = table["time"]
    if time[-1] < STANDBY_FROM_S:
        raise SpiceError(f"the standby run ends at {time[-1]:g} s, before {STANDBY_FROM_S:g} s")
    vdd_current = abs(float(table["i(vvdd)"][-1]))
    vlogic_current = abs(float(table["i(vvlogic)"][-1]))
    figures = Figures()
    figures.add("supply_current_ua", 1e6 * (vdd_current + vlogic_current))
    figures.add("vdd_current_ua", 1e6 * vdd_current)
    figures.add("vlogic_current_ua", 1e6 * vlogic_current)
    return figures


# ---------------------------------------------------------------- sequencing bench

def sequencing_figures(tables):
    """Longest both-on stretch, peak VDD current and highest idle output of each supply sequence."""
    figures = Figures()
    for name in SEQUENCE_TABLES:
        table = tables[name]
        judged_at_all(table, name)
        time = table["time"]
        longest = both_on(table, time[0], time[-1])
        peak, _ = peak_current(table)
        figures.add("both_on_ns", 1e9 * longest)
        figures.add("peak_vdd_current_ma", 1000 * peak)
        text = f"{name}: both_on {1e9 * longest:.3g} ns, peak VDD current {1000 * peak:.3g} mA"
        if name in SEQUENCE_HELD:
            low = np.nonzero(table["v(en)"] < EN_LOW_V)[0]
            if not low.size:
                raise SpiceError(f"{name}: EN never reads below {EN_LOW_V:g} V, so no idle output can be judged")
            judged = (table["v(vdd)"] >= JUDGED_VDD_V) & (time >= time[low[0]])
            if not judged.any():
                raise SpiceError(f"{name}: VDD never reaches {JUDGED_VDD_V:g} V once EN is low")
            highest = float(max(np.max(table["v(outa)"][judged]), np.max(table["v(outb)"][judged])))
            figures.add("output_v", highest)
            text += f", output {highest:.3g} V"
        if name in SEQUENCE_RAMPS:
            # While VDD is low no driver can hold an output, so the highest output is printed with its VDD.
            powered = np.nonzero(table["v(vdd)"] >= JUDGED_VDD_V)[0]
            outputs = np.maximum(table["v(outa)"], table["v(outb)"])[powered]
            index = powered[int(np.argmax(outputs))]
            figures.add("ramp_output_v", float(np.max(outputs)))
            text += f", output {np.max(outputs):.3g} V at VDD {table['v(vdd)'][index]:.3g} V"
        figures.note(text)
    return figures


# ---------------------------------------------------------------- end of burst bench

def excursion(table, start):
    """Largest rise of OUTA, OUTB or a gate above the instantaneous VDD, or fall below VSS, from start on."""
    time = table["time"]
    after = time > start
    vdd = np.concatenate(([waveform.value_at(time, table["v(vdd)"], start)], table["v(vdd)"][after]))
    largest = -np.inf
    for column in ("v(outa)", "v(outb)", *[f"v(xdut.{name})" for name in GATES]):
        values = np.concatenate(([waveform.value_at(time, table[column], start)], table[column][after]))
        largest = max(largest, float(np.max(values - vdd)), float(np.max(-values)))
    return largest


def phase_text(phase):
    """EN's phase in a note, in eighths of a period where it is a whole number of them."""
    side = "after" if phase >= 0 else "before"
    eighths = abs(phase) * 8
    if abs(eighths - round(eighths)) > 1e-6:
        return f"{abs(phase):.4g} of a period {side} PHA rises"
    share = Fraction(round(eighths), 8)
    if share == 0:
        return "as PHA rises"
    if share.denominator == 1:
        return f"{share} period{'s' if share > 1 else ''} {side} PHA rises"
    return f"{share} of a period {side} PHA rises"


def burst_figures(tables, params):
    """Rail excursion, tank current and both-on stretch of each run once EN starts to fall."""
    period = params["period"]
    if not period > 0:
        raise SpiceError(f"the end-of-burst period reads {period:g} s")
    figures = Figures()
    for run in range(1, BURST_RUNS + 1):
        table, en_fall = tables[run], params[f"en_fall_{run}"]
        time = table["time"]
        if not time[0] <= en_fall or time[-1] < en_fall + BURST_AFTER * period:
            raise SpiceError(f"end-of-burst run {run} covers {time[0]:g} s to {time[-1]:g} s, short of "
                             f"{BURST_AFTER:g} period after EN falls at {en_fall:g} s")
        judged_at_all(table, f"end-of-burst run {run}")
        figures.note(f"end-of-burst run {run}, EN falls {phase_text(params[f'phase_{run}'])}")
        figures.add("excursion_v", excursion(table, en_fall))
        figures.add("tank_current_ma", 1000 * abs(waveform.value_at(time, table["i(ls)"], en_fall)))
        figures.add("both_on_ns", 1e9 * both_on(table, en_fall, time[-1]))
    return figures


# ---------------------------------------------------------------- brownout bench

def detector_delays(table, returned, release, run):
    """Trip and release delays of the VLOGIC detector in one run, or None when VLOGIC_OK never falls."""
    time, vlogic, ok = table["time"], table["v(vlogic)"], table["v(xdut.vlogic_ok)"]
    half = supply_of(table, f"brownout run {run}'s") / 2
    ok_falls = waveform.crossings(time, ok, half, "fall")
    if not ok_falls:
        if run in BROWNOUT_TRIPS:
            raise SpiceError(f"brownout run {run}: VLOGIC_OK never falls, so the run tests no trip")
        return None

    # A trip without VLOGIC crossing the return leaves no trip delay to judge, so it fails instead.
    dips = waveform.crossings(time, vlogic, returned, "fall")
    if not dips:
        raise SpiceError(f"brownout run {run}: VLOGIC_OK falls at {ok_falls[0]:g} s, but VLOGIC never falls "
                         f"through the return, {returned:g} V")
    trips = [instant for instant in ok_falls if instant >= dips[0]]
    if not trips:
        raise SpiceError(f"brownout run {run}: VLOGIC_OK falls at {ok_falls[0]:g} s, before VLOGIC falls through "
                         f"the return at {dips[0]:g} s, and not again")

    ok_rises = [instant for instant in waveform.crossings(time, ok, half, "rise") if instant > trips[0]]
    if not ok_rises:
        raise SpiceError(f"brownout run {run}: VLOGIC_OK never rises again after its trip at {trips[0]:g} s")
    recoveries = [instant for instant in waveform.crossings(time, vlogic, release, "rise") if instant > dips[0]]
    if not recoveries:
        raise SpiceError(f"brownout run {run}: VLOGIC never rises through the release, {release:g} V, after "
                         f"its dip at {dips[0]:g} s")
    return trips[0] - dips[0], ok_rises[0] - recoveries[0]


def brownout_figures(tables, params):
    """Detector thresholds and delays, both-on stretch, rail excursion and peak VDD current of each run."""
    returned, release = params["return"], params["release"]
    if returned >= release:
        raise SpiceError(f"the detector's return, {returned:g} V, is not below its release, {release:g} V")
    figures = Figures()
    figures.add("return_v", returned)
    figures.add("release_v", release)

    for run in BROWNOUT_RUNS:
        table = tables[run]
        time = table["time"]
        judged_at_all(table, f"brownout run {run}")
        delays = detector_delays(table, returned, release, run)
        peak, _ = peak_current(table)
        figures.note(f"brownout run {run}, least VLOGIC {float(np.min(table['v(vlogic)'])):.4g} V")
        figures.add("both_on_ns", 1e9 * both_on(table, time[0], time[-1]))
        figures.add("excursion_v", excursion(table, time[0]))
        figures.add("peak_vdd_current_ma", 1000 * peak)
        if delays is None:
            continue
        if run in UNEXPECTED_TRIPS:
            figures.note(UNEXPECTED_TRIPS[run])
        figures.add("trip_delay_ns", 1e9 * delays[0])
        figures.add("release_delay_ns", 1e9 * delays[1])
    return figures


# ---------------------------------------------------------------- command line

def bench_figures(bench, folder):
    folder = Path(folder)
    if bench == "drive":
        return drive_figures(waveform.read_table(folder / DRIVE_TABLE, DRIVE_COLUMNS),
                             waveform.read_table(folder / DRIVE_PRE_TABLE, DRIVE_PRE_COLUMNS),
                             read_params(folder / DRIVE_PARAMS, DRIVE_NAMES))
    if bench == "overlap":
        return overlap_figures(waveform.read_table(folder / OVERLAP_TABLE, OVERLAP_COLUMNS))
    if bench == "standby":
        return standby_figures(waveform.read_table(folder / STANDBY_TABLE, STANDBY_COLUMNS))
    if bench == "sequencing":
        return sequencing_figures({name: waveform.read_table(folder / f"{name}.data", SEQUENCE_COLUMNS)
                                   for name in SEQUENCE_TABLES})
    if bench == "end_of_burst":
        return burst_figures({run: waveform.read_table(folder / name, BURST_COLUMNS)
                              for run, name in enumerate(BURST_TABLES, start=1)},
                             read_params(folder / BURST_PARAMS, BURST_NAMES))
    return brownout_figures({run: waveform.read_table(folder / f"brownout_{run}.data", BROWNOUT_COLUMNS)
                             for run in BROWNOUT_RUNS},
                            read_params(folder / BROWNOUT_PARAMS, BROWNOUT_NAMES))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.stage",
                                     description="Figures of the output stage benches from a run's tables.")
    parser.add_argument("bench", choices=("drive", "overlap", "standby", "sequencing", "end_of_burst", "brownout"))
    parser.add_argument("--folder", help="the run's folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        figures = bench_figures(arguments.bench, folder_of(arguments.folder))
    except (SpiceError, ValueError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    print("\n".join(figures.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
