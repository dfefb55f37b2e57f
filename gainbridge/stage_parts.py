# ============================================================================
# stage_parts.py     drive bench energies by supply group
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice, stage, waveform
from .sizing.extract import ExtractError, read_units
from .sizing.inputs import UNITS
from .sizing.point import PointError, point

DECK   = "benches/stage/drive_parts.sp"
CELLS  = ("build/spice/bridge.spice", *stage.SWITCH_NETLISTS)
LIMITS = "signoff/bridge.limits.toml"
LOAD   = "A"
TABLE  = "drive_parts.data"
PARAMS = "drive_parts_params.txt"
REPORT = "report.txt"

# supply groups of the deck: name, voltage column, current column
GROUPS = (("switch",    "v(vdd_sw)",  "i(vvdd_sw)"),
          ("driver",    "v(vdd_drv)", "i(vvdd_drv)"),
          ("control",   "v(vdd_ctl)", "i(vvdd_ctl)"),
          ("interface", "v(vdd_if)",  "i(vvdd_if)"),
          ("vlogic",    "v(vlogic)",  "i(vvlogic)"))
LOAD_COLUMNS = ("v(outa)", "v(outb)", "v(s2)", "v(x)", "i(ls)")
COLUMNS      = (*[column for _, voltage, current in GROUPS for column in (voltage, current)], *LOAD_COLUMNS)

# The deck is the drive bench's circuit, so both efficiencies can differ only by the time steps each run took.
AGREEMENT_PCT = 0.01

FINGERS = re.compile(r"\bnf=(\d+)", re.I)


# ---------------------------------------------------------------- energies

@dataclass(frozen=True)
class Energies:
    """Energies over the window in J, with the window's length in s and its count of periods."""
    supplies: dict
    load: float
    stored: float
    length: float
    periods: int

    @property
    def supplied(self):
        return sum(self.supplies.values())

    @property
    def efficiency_pct(self):
        return 100 * self.load / (self.supplied - self.stored)

    @property
    def switch_loss(self):
        return self.supplies["switch"] - self.load - self.stored

    def per_period(self, group):
        return self.supplies[group] / self.periods


def energies(table, params):
    """Energy from each supply group, into the load and into the load's storage over the drive window.

    A supply that returns energy over whole periods, or whose voltage is not positive, reads as a table whose
    current sign or column is wrong."""
    period = params["period"]
    first, last = params["first_period"], params["last_period"]
    if not period > 0:
        raise spice.SpiceError(f"the drive period reads {period:g} s")
    if last - first < 1 or first != int(first) or last != int(last):
        raise spice.SpiceError(f"the drive window, periods {first:g} to {last:g}, is not two or more whole periods")
    time = table["time"]
    start, stop = (first - 1) * period, last * period
    if start < time[0] or time[-1] < stop:
        raise spice.SpiceError(f"the run covers {time[0]:g} s to {time[-1]:g} s, short of its window "
                               f"{start:g} s to {stop:g} s")

    supplies = {}
    for group, voltage, current in GROUPS:
        level = waveform.value_at(time, table[voltage], start)
        if not level > 0:
            raise spice.SpiceError(f"the {group} supply reads {level:g} V")
        supplies[group] = stage.integral(time, table[voltage] * -table[current], start, stop)
        if supplies[group] < 0:
            raise spice.SpiceError(f"the {group} supply takes back {-supplies[group]:.4g} J over the window, "
                                   f"so the sign of {current} is wrong")

    # load energy, settled as the drive bench requires
    load, previous, last_energy, change = stage.load_energies(table, params, start, stop)
    if not last_energy > 0:
        raise spice.SpiceError("the load takes no energy in the window's last period")
    settle = 100 * abs(last_energy - previous) / last_energy
    if settle > stage.SETTLED_PCT:
        raise spice.SpiceError(f"the load energy of the last two periods differs by {settle:.3g} %, "
                               f"over {stage.SETTLED_PCT:g} %")
    if not sum(supplies.values()) - change > 0:
        raise spice.SpiceError(f"the supplies less the stored energy give {sum(supplies.values()) - change:.4g} J")
    return Energies(supplies, load, change, stop - start, int(last - first + 1))


def read_run(folder):
    folder = Path(folder)
    return energies(waveform.read_table(folder / TABLE, COLUMNS),
                    stage.read_params(folder / PARAMS, stage.DRIVE_NAMES))


# ---------------------------------------------------------------- against the loss model

def driver_share(driver_per_period, gate_per_period):
    """Driver energy beyond the switch gates' own, as a fraction of the gates' energy."""
    if not gate_per_period > 0:
        raise spice.SpiceError(f"the model's gate energy per period reads {gate_per_period:g} J")
    return driver_per_period / gate_per_period - 1


def model_at(corner, units=UNITS):
    """Losses of the sizing model on the drive bench's load at a corner, whose unit table holds the corner's VDD."""
    try:
        table = read_units(units, [corner.name])
        _, model = point(LOAD, corner=corner.name)
    except (ExtractError, PointError) as problem:
        raise spice.SpiceError(str(problem)) from None
    vdd = table[corner.name].nfet.vdd
    if not math.isclose(vdd, corner.vdd, rel_tol=1e-6):
        raise spice.SpiceError(f"the unit table gives corner {corner.name} {vdd:g} V, the limits {corner.vdd:g} V")
    return model


def netlist_fingers(path):
    path = Path(path)
    try:
        found = FINGERS.findall(path.read_text())
    except OSError as problem:
        raise spice.SpiceError(f"the switch netlist {path} cannot be read: {problem}") from None
    if len(found) != 1:
        raise spice.SpiceError(f"the switch netlist {path} holds {len(found)} nf values, not one")
    return int(found[0])


def check_fingers(model, cells=CELLS):
    """The model's finger counts must be the simulated switches', or the gate energies compare unlike blocks."""
    simulated = (netlist_fingers(cells[1]), netlist_fingers(cells[2]))
    if simulated != (model.fingers, model.pfet_fingers):
        raise spice.SpiceError(f"the switch netlists hold {simulated[0]} and {simulated[1]} fingers, the model "
                               f"{model.fingers} and {model.pfet_fingers}")


# ---------------------------------------------------------------- figures

def figures(parts, model, bench_pct=None):
    """Figures of one corner's run, against the model's and, when given, the drive bench's efficiency."""
    found = stage.Figures()
    for group, _, _ in GROUPS:
        found.add(f"{group}_energy_nj", 1e9 * parts.supplies[group])
    found.add("load_energy_nj", 1e9 * parts.load)
    found.add("stored_energy_nj", 1e9 * parts.stored)
    found.add("efficiency_pct", parts.efficiency_pct)
    if bench_pct is not None:
        found.add("bench_efficiency_pct", bench_pct)
        found.add("efficiency_difference_pct", parts.efficiency_pct - bench_pct)
    found.add("load_power_mw", 1e3 * parts.load / parts.length)
    found.add("supply_power_mw", 1e3 * parts.supplied / parts.length)
    found.add("switch_loss_nj", 1e9 * parts.switch_loss)
    found.add("switch_loss_mw", 1e3 * parts.switch_loss / parts.length)

    # driver chain against the model's gate energy
    gate = model.gate_w / model.f_hz
    share = driver_share(parts.per_period("driver"), gate)
    found.add("driver_per_period_nj", 1e9 * parts.per_period("driver"))
    found.add("model_gate_per_period_nj", 1e9 * gate)
    found.add("model_driver_per_period_nj", 1e9 * (model.gate_w + model.chain_w) / model.f_hz)
    found.add("driver_share", share)
    found.add("model_chain_factor", model.chain_w / model.gate_w)

    # logic against the model's fixed loss
    logic = parts.supplies["control"] + parts.supplies["interface"] + parts.supplies["vlogic"]
    found.add("control_per_period_nj", 1e9 * parts.per_period("control"))
    found.add("interface_per_period_nj", 1e9 * parts.per_period("interface"))
    found.add("vlogic_per_period_pj", 1e12 * parts.per_period("vlogic"))
    found.add("logic_power_mw", 1e3 * logic / parts.length)
    found.add("model_fixed_mw", 1e3 * model.fixed_w)
    return found


def agrees(found):
    """Whether the parts' efficiency lies within AGREEMENT_PCT of the bench's; true when no bench was given."""
    return all(abs(value) <= AGREEMENT_PCT for value in found.get("efficiency_difference_pct"))


def bench_efficiency(folder):
    """The drive bench's efficiency from its run's tables."""
    values = stage.bench_figures("drive", folder).get("efficiency_pct")
    if len(values) != 1:
        raise spice.SpiceError(f"the drive run in {folder} gives {len(values)} efficiencies, not one")
    return values[0]


def report_lines(results, command):
    """The figures of every corner side by side, one row per figure."""
    names = [name for name, _ in results[0][1].entries if name is not None]
    width = max(len(name) for name in names)
    lines = [f"# generated by {command}",
             "",
             f"{'figure':{width}s}" + "".join(f"  {corner:>12s}" for corner, _ in results)]
    for name in names:
        values = ["".join(f"{value:12.6g}" for value in found.get(name)) or f"{'-':>12s}" for _, found in results]
        lines.append(f"{name:{width}s}" + "".join(f"  {value}" for value in values))
    lines.append("")
    for corner, found in results:
        share, factor = found.get("driver_share")[0], found.get("model_chain_factor")[0]
        logic, fixed = found.get("logic_power_mw")[0], found.get("model_fixed_mw")[0]
        lines.append(f"{corner}: driver share {share:.3g} against the model's {factor:.3g} "
                     f"({'within' if share <= factor else 'over'}), logic {logic:.3g} mW against {fixed:.3g} mW "
                     f"({'within' if logic <= fixed else 'over'})")
    return lines


# ---------------------------------------------------------------- command line

def run_corner(corner, folder):
    spice.run(DECK, folder, corner, cells=CELLS, options="klu")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.stage_parts",
                                     description="The drive bench with the stage's supply split into groups: "
                                                 "energy of each group, the efficiency from their sum and the "
                                                 "driver and logic energy against the sizing model.")
    parser.add_argument("--corner", nargs="+", default=["tt"])
    parser.add_argument("--folder", default="build/stage_parts", type=Path)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--bench", type=Path,
                        help="a drive bench run with one folder per corner, whose efficiency the parts must match")
    parser.add_argument("--no-run", action="store_true", help="measure the tables of an earlier run")
    arguments = parser.parse_args(argv)
    results = []
    try:
        corners = {corner.name: corner for corner in spice.chosen_corners(arguments.limits, arguments.corner)}
        for name in arguments.corner:
            folder = arguments.folder / name
            if not arguments.no_run:
                run_corner(corners[name], folder)
            model = model_at(corners[name])
            check_fingers(model)
            bench = bench_efficiency(arguments.bench / name) if arguments.bench else None
            results.append((name, figures(read_run(folder), model, bench)))
    except (spice.SpiceError, ValueError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    for name, found in results:
        print(f"== {name}")
        print("\n".join(found.lines()))
    command = "python -m gainbridge.stage_parts " + " ".join(argv if argv is not None else sys.argv[1:])
    (arguments.folder / REPORT).write_text("\n".join(report_lines(results, command.strip())) + "\n")
    if not all(agrees(found) for _, found in results):
        print(f"the parts' efficiency differs from the bench's by more than {AGREEMENT_PCT:g} points",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
