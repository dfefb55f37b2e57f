# ============================================================================
# proof.py     ngspice finger-count sweep against the sizing tool
# ============================================================================

import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import loads, spice
from ..ideal_bridge import FIGURES as TURN_ON_FIGURES
from ..layout.switch import switch_array
from ..operating_point import Branch, NoSolution, positive
from . import extract
from .inputs import LIMITS, PARAMS, SETTINGS, UNITS, branch_of, geometry_of, setup
from .model import SizingError, added, losses, pfet_fingers, size

DECK = spice.ROOT / "benches/sizing/sweep.sp"
GAP_PT = 1.0
NEIGHBOUR_PT = 0.1
TURN_ON_LIMIT_V = 1.0
GRID_STEPS = 4          # points each side of the tool's count, a factor sqrt 2 apart
WIDENINGS = 4
REFINEMENTS = 12


class ProofError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One bridge to run: a load, a corner and the finger counts, at scale times the model's frequency."""
    name: str
    branch: Branch
    corner: str
    fingers: int
    grouped: bool = True
    scale: float = 1.0


@dataclass
class Point:
    case: Case
    pfet_fingers: int
    predicted_pct: float
    figures: dict = field(default_factory=dict)
    cpu_s: float = math.nan

    @property
    def efficiency_pct(self):
        if "efficiency_gates_pct" not in self.figures:
            raise ProofError(f"{self.case.name} at n = {self.case.fingers} ({self.case.corner}) has no efficiency; "
                             "the last two periods did not settle within 0.5%")
        return self.figures["efficiency_gates_pct"]

    @property
    def turn_on_vds(self):
        missing = [name for name in TURN_ON_FIGURES if name not in self.figures]
        if missing:
            raise ProofError(f"the run printed no {', '.join(missing)}")
        return max(abs(self.figures[name]) for name in TURN_ON_FIGURES)


# ---------------------------------------------------------------- one run

def switch_lines(geometry, fingers, pfets, grouped, series=(0.0, 0.0)):
    """The four switches, as one kit instance each with nf or as one instance per finger.

    series holds the layout resistance of switch_n and of switch_p, put in at
    each switch's drain."""
    lines = []
    for switches, (device, width, length, columns), count, resistance in (
            (("xpa a gpa vdd vdd", "xpb b gpb vdd vdd"), geometry[1], pfets, series[1]),
            (("xna a gna 0 0", "xnb b gnb 0 0"), geometry[0], fingers, series[0])):
        model = f"sky130_fd_pr__{device}"
        junctions = switch_array(device, width, count, length, columns).junctions()
        for switch in switches:
            if resistance > 0:
                name, drain, *rest = switch.split()
                lines.append(f"r{name[1:]} {name[1:]} {drain} {resistance:.6g}")
                switch = " ".join([name, name[1:], *rest])
            if grouped:
                ad, as_, pd, ps = (sum(finger[index] for finger in junctions) for index in range(4))
                lines.append(f"{switch} {model} w={width * count:g} l={length:g} nf={count} "
                             f"ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}")
                continue
            name, *nodes = switch.split()
            for index, (ad, as_, pd, ps) in enumerate(junctions):
                lines.append(f"{name}_{index} {' '.join(nodes)} {model} w={width:g} l={length:g} "
                             f"ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}")
    return lines


def run_case(case, folder, units_path=UNITS, settings_path=SETTINGS, params=PARAMS):
    """Run one case in its own folder and return its Point."""
    options, processes, ratio = setup(units_path, settings_path, params)
    corner = spice.read_corners(LIMITS)[case.corner]
    geometry = geometry_of(params)
    columns = geometry[0][3]
    pfets = pfet_fingers(case.fingers, ratio)
    layout = options["layout"]
    series = added(layout, case.fingers, pfets, columns).switches(layout.metal_factor.get(case.corner, 1.0))
    model = losses(case.branch, processes[columns][case.corner], case.fingers, pfets, options["settings"], sum(series))
    branch = case.branch
    lines = [f".param f0={model.f_hz * case.scale:.9g} duty={model.duty:.9g}",
             f".param rpath={model.r_path_ohm:.6g} cp={model.cp_f:.6g}",
             f".param c0_load={branch.c0_f:.6g} cs_load={branch.cs_f:.6g} ls_load={branch.ls_h:.6g} "
             f"rs_load={branch.rs_ohm:.6g}",
             *switch_lines(geometry, case.fingers, pfets, case.grouped, series)]
    result = spice.run(DECK, folder, corner, lines=lines, options="klu")
    return Point(case, pfets, model.efficiency_pct, dict(result.figures), result.cpu_s)


def run_all(cases, folder, jobs=None):
    """{case: Point}, one run folder and one ngspice thread per case, spread over a process pool."""
    folder = Path(folder)
    names = {case: folder / f"{case.name}_{case.corner}_{case.fingers}{'' if case.grouped else '_fingers'}"
             f"{'' if case.scale == 1 else f'_x{case.scale:g}'}" for case in cases}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {case: pool.submit(run_case, case, names[case]) for case in cases}
        return {case: futures[case].result() for case in cases}


# ---------------------------------------------------------------- sweep

def best(efficiencies):
    """The count with the highest efficiency in {n: efficiency}; a tie goes to the smaller count."""
    if not efficiencies:
        raise ProofError("the sweep holds no point")
    return max(efficiencies, key=lambda fingers: (efficiencies[fingers], -fingers))


def next_counts(efficiencies, neighbour_pt=NEIGHBOUR_PT):
    """Counts to add: one past an edge that holds the best, else midpoints towards neighbours still too far."""
    counts = sorted(efficiencies)
    top = best(efficiencies)
    index = counts.index(top)
    if index == len(counts) - 1:
        return {round(top * math.sqrt(2))}, True
    if index == 0:
        lower = round(top / math.sqrt(2))
        if lower < 1 or lower == top:
            raise ProofError(f"the best efficiency lies at n = {top}, the smallest count there is")
        return {lower}, True
    added = set()
    for neighbour in (counts[index - 1], counts[index + 1]):
        if abs(efficiencies[neighbour] - efficiencies[top]) > neighbour_pt and abs(neighbour - top) > 1:
            middle = round(math.sqrt(neighbour * top))
            if middle in (neighbour, top):
                middle = (neighbour + top) // 2
            added.add(middle)
    return added, False


def sweep(evaluate, tool_fingers):
    """Simulated efficiency over counts around the tool's, widened past an edge and refined near the best.

    evaluate maps a set of counts to {n: efficiency}."""
    counts = {max(1, round(tool_fingers * 2 ** (step / 2))) for step in range(-GRID_STEPS, GRID_STEPS + 1)}
    efficiencies = evaluate(counts)
    widenings = refinements = 0
    while True:
        added, widening = next_counts(efficiencies)
        if not added:
            return efficiencies
        if widening:
            widenings += 1
            if widenings > WIDENINGS:
                raise ProofError(f"the best efficiency is still on the sweep's edge at n = {best(efficiencies)} "
                                 f"after {WIDENINGS} widenings")
        else:
            refinements += 1
            if refinements > REFINEMENTS:
                raise ProofError(f"neighbours of n = {best(efficiencies)} still differ by more than "
                                 f"{NEIGHBOUR_PT} point after {REFINEMENTS} refinements")
        efficiencies.update(evaluate(added - set(efficiencies)))


@dataclass(frozen=True)
class Verdict:
    tool_fingers: int
    tool_pct: float
    best_fingers: int
    best_pct: float

    @property
    def gap_pt(self):
        return self.best_pct - self.tool_pct

    @property
    def passes(self):
        return self.gap_pt <= GAP_PT


def verdict(efficiencies, tool_fingers):
    if tool_fingers not in efficiencies:
        raise ProofError(f"the sweep has no run at the tool's count n = {tool_fingers}")
    top = best(efficiencies)
    return Verdict(tool_fingers, efficiencies[tool_fingers], top, efficiencies[top])


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.sizing.proof",
                                     description="ngspice sweep of finger count against the sizing tool's optimum.")
    parser.add_argument("--load", help="tabled load, for example A, D or F")
    for name, unit in (("c0", "F"), ("cs", "F"), ("ls", "H"), ("rs", "ohm")):
        parser.add_argument(f"--{name}", type=positive, help=f"BVD value in {unit}, for a load that is not tabled")
    parser.add_argument("--short", action="store_true", help="half, once and twice the tool's count only")
    parser.add_argument("--block", action="store_true", help="also run the block's size and half of it at tt and ss_hot")
    parser.add_argument("--turn-on", action="store_true", help="also run the turn-on V_DS at the block's size")
    parser.add_argument("--per-finger", type=int, metavar="N",
                        help="also run N fingers at tt with one instance per finger, against the grouped run")
    parser.add_argument("--folder", default="build/proof/runs")
    parser.add_argument("--csv", help="write every run's counts and efficiencies here")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)

    values = [arguments.c0, arguments.cs, arguments.ls, arguments.rs]
    if arguments.load is not None and any(value is not None for value in values):
        parser.error("give either --load or --c0, --cs, --ls and --rs, not both")
    if arguments.load is None and any(value is None for value in values):
        parser.error("give --load, or all of --c0, --cs, --ls and --rs")
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {arguments.jobs}")
    if arguments.per_finger is not None and arguments.per_finger < 1:
        parser.error(f"--per-finger must be at least 1, not {arguments.per_finger}")

    try:
        if arguments.load is not None:
            load = loads.resolve(arguments.load)
            name, branch = load.name, branch_of(load)
        else:
            name, branch = "custom", Branch(*values)
        options, processes, ratio = setup()
        tool = size(branch, name, processes, ratio, options)
        if tool.chosen is None:
            raise ProofError("no size meets every row of the tool, so there is no block to prove")
        drawn = geometry_of()[0][3]
        if drawn != tool.chosen.columns:
            raise ProofError(f"the cells are drawn with {drawn} contact column(s), but the tool chose "
                             f"{tool.chosen.columns}")
        tool_fingers = tool.optima["tt"].fingers
        runs = {}

        def evaluate(counts, corner="tt"):
            cases = [Case(name, branch, corner, count) for count in sorted(counts)]
            found = run_all(cases, arguments.folder, arguments.jobs)
            runs.update(found)
            return {case.fingers: point.efficiency_pct for case, point in found.items()}

        if arguments.short:
            efficiencies = evaluate({max(1, tool_fingers // 2), tool_fingers, 2 * tool_fingers})
        else:
            efficiencies = sweep(evaluate, tool_fingers)
        result = verdict(efficiencies, tool_fingers)

        extra = []
        block = tool.block.fingers
        if arguments.block:
            extra += [Case(name, branch, corner, count) for corner in ("tt", "ss_hot")
                      for count in (block, max(1, block // 2))]
        if arguments.turn_on:
            extra += [Case(name, branch, corner, block) for corner in ("tt", "ss_hot", "ff_cold")]
            extra += [Case(name, branch, "tt", block, scale=1.03)]
        if arguments.per_finger is not None:
            extra += [Case(name, branch, "tt", arguments.per_finger, grouped=grouped) for grouped in (True, False)]
        extra = [case for case in dict.fromkeys(extra) if case not in runs]
        runs.update(run_all(extra, arguments.folder, arguments.jobs) if extra else {})
    except (loads.LoadError, extract.ExtractError, SizingError, NoSolution, spice.SpiceError, ProofError) as problem:
        print(f"proof: {problem}", file=sys.stderr)
        return 2

    if arguments.csv:
        write_csv(arguments.csv, runs)
    try:
        if arguments.block:
            for corner in ("tt", "ss_hot"):
                for label, count in (("block", block), ("half", max(1, block // 2))):
                    point = runs[Case(name, branch, corner, count)]
                    print(f"{label}_{corner}_fingers = {count}")
                    print(f"{label}_{corner}_predicted_pct = {point.predicted_pct:.3f}")
                    print(f"{label}_{corner}_simulated_pct = {point.efficiency_pct:.3f}")
        turn_on_ok = True
        if arguments.turn_on:
            for corner in ("tt", "ss_hot", "ff_cold"):
                vds = runs[Case(name, branch, corner, block)].turn_on_vds
                print(f"turn_on_vds_{corner}_v = {vds:.4f}")
            raised = runs[Case(name, branch, "tt", block, scale=1.03)].turn_on_vds
            nominal = runs[Case(name, branch, "tt", block)].turn_on_vds
            print(f"turn_on_vds_tt_at_1.03f_v = {raised:.4f}")
            turn_on_ok = nominal <= TURN_ON_LIMIT_V and raised > nominal
            print(f"turn-on: {'pass' if turn_on_ok else 'miss'} against {TURN_ON_LIMIT_V:g} V at tt")
        if arguments.per_finger is not None:
            grouped, single = (runs[Case(name, branch, "tt", arguments.per_finger, grouped=flag)].efficiency_pct
                               for flag in (True, False))
            print(f"grouped_{arguments.per_finger}_pct = {grouped:.3f}")
            print(f"per_finger_{arguments.per_finger}_pct = {single:.3f}")
            print(f"grouping_error_pt = {grouped - single:.3f}")
    except ProofError as problem:
        print(f"proof: {problem}", file=sys.stderr)
        return 2

    print(f"n_tool = {result.tool_fingers}")
    print(f"eta_tool_pct = {result.tool_pct:.3f}")
    print(f"n_best = {result.best_fingers}")
    print(f"eta_best_pct = {result.best_pct:.3f}")
    print(f"gap_pt = {result.gap_pt:.3f}")
    print(f"proof: {'pass' if result.passes and turn_on_ok else 'miss'}")
    return 0 if result.passes and turn_on_ok else 1


def write_csv(path, runs):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["load", "corner", "fingers", "pfet_fingers", "grouped", "scale", "predicted_pct",
                         "simulated_pct", "turn_on_vds_v", "cpu_s"])
        for case, point in sorted(runs.items(), key=lambda item: (item[0].corner, item[0].scale, item[0].fingers)):
            simulated = point.figures.get("efficiency_gates_pct", math.nan)
            try:
                vds = point.turn_on_vds
            except ProofError:
                vds = math.nan
            writer.writerow([case.name, case.corner, case.fingers, point.pfet_fingers, case.grouped, case.scale,
                             f"{point.predicted_pct:.4f}", f"{simulated:.4f}", f"{vds:.4f}", f"{point.cpu_s:.2f}"])


if __name__ == "__main__":
    sys.exit(main())
