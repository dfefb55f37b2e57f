# ============================================================================
# extract.py     unit-finger parameters of the switch devices
# ============================================================================

import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .. import spice
from ..layout.draw import LayoutError
from ..layout.mos import MosArray
from ..layout.switch import switch_array
from ..tomlfile import load

DECKS    = {"nfet_g5v0d10v5": spice.ROOT / "benches/sizing/unit_nfet.sp",
            "pfet_g5v0d10v5": spice.ROOT / "benches/sizing/unit_pfet.sp"}
SWITCHES = {"switch_n": "nfet", "switch_p": "pfet"}
KINDS    = {"nfet": "n", "pfet": "p"}

BOLTZMANN   = 1.380649e-23       # J/K
CHARGE      = 1.602176634e-19    # C
STEP_V      = 0.005
VT_FRACTION = 0.53
FIT_VDS     = 0.05
FIT_FROM    = 0.5                # V of overdrive where the fit starts
FIT_POINTS  = 20                 # fewest sweep points in the fit
RGATE_OHM   = 100e3              # tau near 6 ns per finger
SETTLED     = 1e-3               # gate's last distance from its final value, over vdd
EVALUATIONS = 200


class ExtractError(Exception):
    pass


# ---------------------------------------------------------------- finger

@dataclass(frozen=True)
class Finger:
    device: str
    kind: str
    width_um: float
    length_um: float
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float
    wide: tuple = ()      # ad, as, pd and ps with two contact columns per stripe

    @property
    def ratio(self):
        return self.width_um / self.length_um

    def param_line(self, prefix="finger"):
        values = {"w": self.width_um, "l": self.length_um, "ad": self.drain_area, "as": self.source_area,
                  "pd": self.drain_perimeter, "ps": self.source_perimeter}
        return ".param " + " ".join(f"{prefix}_{name}={value:g}" for name, value in values.items())

    def wide_line(self):
        return ".param " + " ".join(f"wide_{name}={value:g}" for name, value in zip(("ad", "as", "pd", "ps"), self.wide))


def read_fingers(path):
    """{"nfet": Finger, "pfet": Finger} from the switch tables of params.toml."""
    table = load(path, "parameter file", ExtractError)
    fingers = {}
    for section, kind in SWITCHES.items():
        entry = table.get(section)
        if not isinstance(entry, dict):
            raise ExtractError(f"{path} has no [{section}] table")
        device = entry.get("device")
        if device not in DECKS:
            raise ExtractError(f"[{section}] of {path} names device {device!r}; the decks cover {', '.join(DECKS)}")
        try:
            array = MosArray(device, entry.get("finger_width"), 3, entry.get("length")).check()
        except LayoutError as problem:
            raise ExtractError(f"[{section}] of {path}: {problem}") from None
        if array.kind != KINDS[kind]:
            raise ExtractError(f"[{section}] of {path} names {device}, which is no {kind}")

        # the middle of three fingers shares both its stripes, as inside a block
        drain_area, source_area, drain_perimeter, source_perimeter = array.junctions()[1]
        wide = switch_array(device, array.finger_width, 3, array.length, 2).junctions()[1]
        fingers[kind] = Finger(device, kind, float(array.finger_width), float(array.length),
                               drain_area, source_area, drain_perimeter, source_perimeter, wide)
    return fingers


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ---------------------------------------------------------------- threshold

def gm_over_id(vgs, current):
    """d ln I_D / dV_GS over a sweep of strictly positive currents."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if vgs.ndim != 1 or vgs.shape != current.shape or len(vgs) < 3:
        raise ExtractError(f"a sweep needs matching gate voltages and currents, at least 3 of each, "
                           f"not {vgs.shape} and {current.shape}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ExtractError("the sweep holds a value that is not a finite number")
    if np.any(np.diff(vgs) <= 0):
        raise ExtractError("the sweep's gate voltage does not rise at every step")
    if np.any(current <= 0):
        worst = vgs[np.argmin(current)]
        raise ExtractError(f"the sweep's current is not positive at V_GS = {worst:g} V")
    return np.gradient(np.log(current), vgs)


def threshold(vgs, current, fraction=VT_FRACTION):
    """V_GS above the g_m/I_D peak where g_m/I_D falls to fraction of the peak, interpolated."""
    vgs = np.asarray(vgs, float)
    ratio = gm_over_id(vgs, current)
    peak = int(np.argmax(ratio))
    target = fraction * ratio[peak]
    below = np.nonzero(ratio[peak:] < target)[0]
    if len(below) == 0:
        raise ExtractError(f"g_m/I_D never falls to {100 * fraction:g}% of its peak "
                           f"{ratio[peak]:.4g} /V; its least value above the peak is {ratio[peak:].min():.4g} /V")
    upper = peak + int(below[0])
    lower = upper - 1
    share = (ratio[lower] - target) / (ratio[lower] - ratio[upper])
    return float(vgs[lower] + share * (vgs[upper] - vgs[lower]))


# ---------------------------------------------------------------- equation 7.1

def drain_current(overdrive, kprime, theta1, theta2, ratio, vds):
    overdrive = np.asarray(overdrive, float)
    return kprime * ratio * overdrive * vds / (1 + theta1 * overdrive + theta2 * overdrive ** 2)


@dataclass(frozen=True)
class Fit:
    kprime: float
    theta1: float
    theta2: float
    error_pct: float


def fit_range(vgs, current, vt, start=FIT_FROM):
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    chosen = vgs >= vt + start - 1e-9
    if np.count_nonzero(chosen) < FIT_POINTS:
        raise ExtractError(f"only {np.count_nonzero(chosen)} sweep points lie {start:g} V or more above "
                           f"V_t = {vt:.4g} V, fewer than the {FIT_POINTS} the fit needs")
    if np.any(current[chosen] <= 0) or not np.all(np.isfinite(current[chosen])):
        raise ExtractError("the fit range holds a current that is not a positive number")
    return vgs[chosen] - vt, current[chosen]


def largest_error_pct(overdrive, current, kprime, theta1, theta2, ratio, vds):
    model = drain_current(overdrive, kprime, theta1, theta2, ratio, vds)
    return float(100 * np.max(np.abs(model / current - 1)))


def fit(vgs, current, vt, ratio, vds=FIT_VDS, start=FIT_FROM):
    """K', theta1 and theta2 of equation 7.1 by least relative error of I_D."""
    x, current = fit_range(vgs, current, vt, start)

    # linear start, ratio x vds / I = 1/K' + (theta1/K') x + (theta2/K') x^2
    y = ratio * x * vds / current
    c2, c1, c0 = np.polyfit(x, y, 2, w=1 / y)
    if c0 <= 0:
        raise ExtractError(f"the linear start gives 1/K' = {c0:.4g}, so the sweep does not follow equation 7.1")
    scale = 1 / c0
    first = np.array([1.0, c1 / c0, c2 / c0])

    def residual(p):
        return drain_current(x, p[0] * scale, p[1], p[2], ratio, vds) / current - 1

    solved = least_squares(residual, first, method="lm", max_nfev=EVALUATIONS)
    if not solved.success:
        raise ExtractError(f"the fit of equation 7.1 did not converge: {solved.message}")
    kprime, theta1, theta2 = solved.x[0] * scale, float(solved.x[1]), float(solved.x[2])
    if kprime <= 0:
        raise ExtractError(f"the fit gives K' = {kprime:.4g} A/V2, not a gain factor")
    return Fit(float(kprime), theta1, theta2, largest_error_pct(x, current, kprime, theta1, theta2, ratio, vds))


def picking_points(vt, vdd, start=FIT_FROM):
    """Overdrives where equations 7.2, 7.4 and 7.5 are read: the fit's start, its middle and its top."""
    top = vdd - vt
    return start, (start + top) / 2, top


def point_picking(vgs, current, vt, ratio, overdrives, vds=FIT_VDS):
    """K' by equation 7.2, theta1 by 7.4 and theta2 by 7.5, each read at its own overdrive."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    low, middle, top = overdrives
    if not 0 < low < middle < top <= vgs[-1] - vt + 1e-9:
        raise ExtractError(f"the picking overdrives {low:g}, {middle:g}, {top:g} V do not rise inside the sweep")
    measured = np.interp(np.array([low, middle, top]) + vt, vgs, current)
    if np.any(measured <= 0):
        raise ExtractError("the current at a picking point is not positive")
    kprime = measured[0] / (ratio * low * vds)
    theoretical = kprime * ratio * np.array([low, middle, top]) * vds
    theta1 = (theoretical[1] / measured[1] - 1) / middle
    theta2 = (theoretical[2] / measured[2] - 1 - theta1 * top) / top ** 2
    return Fit(float(kprime), float(theta1), float(theta2), math.nan)


# ---------------------------------------------------------------- resistance and ratios

def unit_resistance(kprime, theta1, theta2, vt, vg, ratio):
    """R_u of equation 4.22 without its factor 0.5, because Table 7.2 of the thesis matches only without it."""
    x = vg - vt
    if not x > 0:
        raise ExtractError(f"V_G = {vg:g} V is not above V_t = {vt:.4g} V, so the finger is not on")
    return (1 + theta1 * x + theta2 * x ** 2) / (kprime * ratio * x)


def width_ratios(nfet, pfet):
    """W_P/W_N for equal resistance (equation 4.24) and for least conduction plus gate loss."""
    r_n, r_p = nfet.r_unit_ohm * nfet.width_um, pfet.r_unit_ohm * pfet.width_um
    c_n, c_p = nfet.cg_f / nfet.width_um, pfet.cg_f / pfet.width_um
    for name, value in (("nfet R_u", r_n), ("pfet R_u", r_p), ("nfet C_G", c_n), ("pfet C_G", c_p)):
        if not (math.isfinite(value) and value > 0):
            raise ExtractError(f"{name} is {value:g}, so no width ratio can be given")
    return r_p / r_n, math.sqrt(r_p * c_n / (r_n * c_p))


# ---------------------------------------------------------------- one run

@dataclass(frozen=True)
class Unit:
    vdd: float
    temp: float
    width_um: float
    length_um: float
    vt: float
    kprime: float
    theta1: float
    theta2: float
    fit_error_pct: float
    kprime_points: float
    theta1_points: float
    theta2_points: float
    points_error_pct: float
    cg_tau_f: float
    cg_f: float
    cd_f: float
    cd_wide_f: float      # with two contact columns per stripe
    r_unit_ohm: float


SWEEP_COLUMNS = ("v-sweep", "i(vslow)", "i(vsfit)")


def read_sweep(path, vdd, step=STEP_V):
    """Gate drive and the source currents at vds_low and vds_fit from the deck's wrdata table."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise spice.SpiceError(f"the sweep table {path} is missing") from None
    if not lines or tuple(lines[0].split()) != SWEEP_COLUMNS:
        raise spice.SpiceError(f"the sweep table {path} does not start with the columns {' '.join(SWEEP_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(SWEEP_COLUMNS):
            raise spice.SpiceError(f"line {number} of {path} has {len(words)} values, not {len(SWEEP_COLUMNS)}")
        rows.append([spice.figure_value(word) for word in words])
    expected = round(vdd / step) + 1
    if len(rows) != expected:
        raise spice.SpiceError(f"the sweep table {path} has {len(rows)} rows, not the {expected} of 0 to {vdd:g} V "
                               f"in {1000 * step:g} mV steps")
    table = np.array(rows)
    if np.max(np.abs(table[:, 0] - step * np.arange(expected))) > 1e-6:
        raise spice.SpiceError(f"the gate drive in {path} is not 0 to {vdd:g} V in {1000 * step:g} mV steps")
    return table[:, 0], table[:, 1], table[:, 2]


def charges(figures, vdd, rgate=RGATE_OHM):
    """C_G by tau, C_G by charge, C_D and C_D with two contact columns in farads from the run's printed figures."""
    wanted = ("gate_tau_s", "gate_end_v", "gate_charge_c", "drain_charge_c", "drain_charge_wide_c")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise spice.SpiceError(f"the run printed no {', '.join(missing)}")
    if abs(figures["gate_end_v"] - vdd) > SETTLED * vdd:
        raise spice.SpiceError(f"the gate ends at {figures['gate_end_v']:g} V of {vdd:g} V, so it has not settled")
    for name in ("gate_tau_s", "gate_charge_c", "drain_charge_c", "drain_charge_wide_c"):
        if figures[name] <= 0:
            raise spice.SpiceError(f"the run gave {name} = {figures[name]:g}, which must be positive")
    return (figures["gate_tau_s"] / rgate, figures["gate_charge_c"] / vdd, figures["drain_charge_c"] / vdd,
            figures["drain_charge_wide_c"] / vdd)


def analyse(finger, corner, vgs, low_current, fit_current, figures):
    vt = threshold(vgs, low_current)
    fitted = fit(vgs, fit_current, vt, finger.ratio)
    picked = point_picking(vgs, fit_current, vt, finger.ratio, picking_points(vt, corner.vdd))
    x, current = fit_range(vgs, fit_current, vt)
    picked_error = largest_error_pct(x, current, picked.kprime, picked.theta1, picked.theta2, finger.ratio, FIT_VDS)
    cg_tau, cg, cd, cd_wide = charges(figures, corner.vdd)
    resistance = unit_resistance(fitted.kprime, fitted.theta1, fitted.theta2, vt, corner.vdd, finger.ratio)
    return Unit(corner.vdd, corner.temp, finger.width_um, finger.length_um, vt,
                fitted.kprime, fitted.theta1, fitted.theta2, fitted.error_pct,
                picked.kprime, picked.theta1, picked.theta2, picked_error,
                cg_tau, cg, cd, cd_wide, resistance)


def measure(finger, corner, folder):
    """Unit figures of one finger at one corner, and the run's CPU seconds."""
    lines = [finger.param_line(), finger.wide_line(),
             f".param vds_low={thermal_voltage(corner.temp) / 2:.9g} vds_fit={FIT_VDS:g} rgate={RGATE_OHM:g}"]
    result = spice.run(DECKS[finger.device], folder, corner, lines=lines)
    vgs, low_current, fit_current = read_sweep(Path(folder) / "sweep.data", corner.vdd)
    return analyse(finger, corner, vgs, low_current, fit_current, result.figures), result.cpu_s


# ---------------------------------------------------------------- all corners

@dataclass(frozen=True)
class CornerUnits:
    nfet: Unit
    pfet: Unit
    ratio_equal_resistance: float
    ratio_least_loss: float


def corner_units(nfet, pfet):
    equal, least = width_ratios(nfet, pfet)
    return CornerUnits(nfet, pfet, equal, least)


def extract(corners, fingers, folder, workers=None):
    """{corner: CornerUnits} and {(corner, kind): CPU seconds}, in the corners' order whatever the pool does."""
    jobs = [(name, kind) for name in corners for kind in ("nfet", "pfet")]
    workers = max(1, min(workers or os.cpu_count() or 1, os.cpu_count() or 1, len(jobs)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(measure, fingers[kind], corners[name], Path(folder) / f"{name}_{kind}")
                   for name, kind in jobs]
        done = [future.result() for future in futures]
    units = dict(zip(jobs, (unit for unit, _ in done)))
    seconds = dict(zip(jobs, (cpu for _, cpu in done)))
    return {name: corner_units(units[name, "nfet"], units[name, "pfet"]) for name in corners}, seconds


# ---------------------------------------------------------------- table file

UNITS = {"vdd": "V", "temp": "C", "width_um": "um", "length_um": "um", "vt": "V", "kprime": "A/V2",
         "theta1": "1/V", "theta2": "1/V2", "kprime_points": "A/V2", "theta1_points": "1/V",
         "theta2_points": "1/V2", "cg_tau_f": "F", "cg_f": "F", "cd_f": "F", "cd_wide_f": "F",
         "r_unit_ohm": "ohm"}
RATIOS = ("ratio_equal_resistance", "ratio_least_loss")


def number_text(value):
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def table_lines(header, values):
    width = max(len(name) for name in values)
    lines = [f"[{header}]"]
    for name, value in values.items():
        line = f"{name:<{width}} = {number_text(value)}"
        if name in UNITS:
            line = f"{line:<{width + 16}} # {UNITS[name]}"
        lines.append(line)
    return lines


def write_units(path, units, command):
    lines = [f"# generated by {command}",
             "# " + "=" * 76,
             f"# {Path(path).name}     unit-finger parameters of the switch devices",
             "# " + "=" * 76, "",
             f"# Equation 7.1 is fitted from V_t + {FIT_FROM:g} V to vdd at V_DS = {1000 * FIT_VDS:g} mV. The *_points",
             f"# values are equations 7.2, 7.4 and 7.5 read at V_t + {FIT_FROM:g} V, the middle of that",
             "# range and vdd. The pfet's voltages are magnitudes from its source. cd_wide_f is",
             "# the drain charge of the same finger with two contact columns per stripe.", ""]
    for name, corner in units.items():
        lines += table_lines(name, {ratio: getattr(corner, ratio) for ratio in RATIOS}) + [""]
        for kind in ("nfet", "pfet"):
            unit = getattr(corner, kind)
            lines += table_lines(f"{name}.{kind}", {item.name: getattr(unit, item.name) for item in fields(Unit)}) + [""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def number(table, key, where):
    if key not in table:
        raise ExtractError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ExtractError(f"{where}.{key} is {value!r}, not a number")
    return float(value)


def read_units(path, corners=()):
    """{corner: CornerUnits} from a unit-finger table; every corner named in corners must be there."""
    table = load(path, "unit-finger table", ExtractError)
    names = [name for name, value in table.items() if isinstance(value, dict)]
    if not names:
        raise ExtractError(f"{path} holds no corner table")
    missing = [name for name in corners if name not in names]
    if missing:
        raise ExtractError(f"{path} has no corner {', '.join(missing)} (it has {', '.join(names)})")
    units = {}
    for name in names:
        devices = {}
        for kind in ("nfet", "pfet"):
            entry = table[name].get(kind)
            if not isinstance(entry, dict):
                raise ExtractError(f"{path} has no [{name}.{kind}] table")
            devices[kind] = Unit(**{item.name: number(entry, item.name, f"{name}.{kind}") for item in fields(Unit)})
        ratios = [number(table[name], ratio, name) for ratio in RATIOS]
        units[name] = CornerUnits(devices["nfet"], devices["pfet"], *ratios)
    return units


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.sizing.extract",
                                     description="Extract the unit-finger parameters of the switch devices at every corner.")
    parser.add_argument("--limits", default="signoff/bridge.limits.toml")
    parser.add_argument("--params", default="cells/switches/params.toml")
    parser.add_argument("--folder", default="build/sizing/extract", help="run folders, emptied first")
    parser.add_argument("--out", default="cells/switches/unit_finger.toml")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {options.jobs}")
    command = (f"python -m gainbridge.sizing.extract --limits {options.limits} --params {options.params} "
               f"--folder {options.folder} --out {options.out}")

    started = time.monotonic()
    try:
        corners = spice.read_corners(options.limits)
        fingers = read_fingers(options.params)
        units, seconds = extract(corners, fingers, options.folder, options.jobs)
    except (spice.SpiceError, ExtractError) as problem:
        print(f"extract: {problem}", file=sys.stderr)
        return 2
    write_units(options.out, units, command)

    print(f"{'corner':<8} {'device':<6} {'vt':>7} {'kprime':>10} {'theta1':>9} {'theta2':>10} {'fit %':>6} "
          f"{'cg_tau fF':>9} {'cg fF':>7} {'cd fF':>7} {'wide fF':>7} {'r_unit':>8} {'cpu s':>6}")
    for name, corner in units.items():
        for kind in ("nfet", "pfet"):
            unit = getattr(corner, kind)
            print(f"{name:<8} {kind:<6} {unit.vt:7.4f} {unit.kprime:10.4g} {unit.theta1:9.4g} {unit.theta2:10.4g} "
                  f"{unit.fit_error_pct:6.2f} {unit.cg_tau_f * 1e15:9.2f} {unit.cg_f * 1e15:7.2f} "
                  f"{unit.cd_f * 1e15:7.2f} {unit.cd_wide_f * 1e15:7.2f} {unit.r_unit_ohm:8.2f} "
                  f"{seconds[name, kind]:6.1f}")
        print(f"{name:<8} W_P/W_N {corner.ratio_equal_resistance:.4f} for equal resistance, "
              f"{corner.ratio_least_loss:.4f} for least loss")
    print(f"wrote {options.out} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
