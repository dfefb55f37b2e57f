# ============================================================================
# standin.py     stand-in bridge runs and CI cost projection
# ============================================================================

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice

LIMITS = "signoff/bridge.limits.toml"
DECKS = {
    "drive": ("benches/standin/drive.sp", 8 / 1013.26e3),
    "from_rest": ("benches/standin/from_rest.sp", 60e-6),
    "toggle": ("benches/standin/toggle.sp", 2e-6),
    "standby": ("benches/standin/standby.sp", 10e-6),
}
FIELDS = ["variant", "bench", "corner", "seed", "solver", "cpu_s", "setup_s", "transient_s", "simulated_us",
          "cpu_s_per_us", "equations", "timepoints", "efficiency_pct", "load_power_mw", "settle_pct",
          "peak_supply_current_ma", "supply_current_ua", "note"]

# CI run list of the stage: drive and drive_b at three corners, the
# overlap deck at three corners and 40 samples, standby at 27 C and
# 125 C at each corner, and the fault reruns (drive at three corners
# twice, overlap at three corners)
RUN_LIST = {"drive": 3 + 3 + 6, "toggle": 3 + 3, "mismatch": 40, "standby": 6}


@dataclass(frozen=True)
class Job:
    variant: str
    bench: str
    corner: str
    seed: int | None = None
    solver: str = "klu"

    @property
    def name(self):
        seed = "" if self.seed is None else f"_seed{self.seed}"
        return f"{self.variant}/{self.bench}_{self.corner}{seed}_{self.solver}"


# ---------------------------------------------------------------- run lists

def plan(variants, full=True):
    """The runs of each variant: drive at every corner, toggle and standby at tt, three mismatch samples."""
    jobs = []
    for variant in variants:
        jobs += [Job(variant, "drive", corner) for corner in ("tt", "ss_hot", "ff_cold")]
        jobs += [Job(variant, "toggle", "tt"), Job(variant, "standby", "tt")]
        jobs += [Job(variant, "toggle", "tt", seed) for seed in (1, 2, 3)]
    return jobs


def netlists(root, variant):
    folder = Path(root) / variant
    return [folder / "switch_n.spice", folder / "switch_p.spice"]


def census(netlist_root, variant):
    """Devices, resistors and capacitors in a variant's two switch netlists."""
    counts = {"variant": variant, "devices": 0, "resistors": 0, "capacitors": 0}
    for path in netlists(netlist_root, variant):
        try:
            lines = path.read_text().splitlines()
        except OSError as problem:
            raise spice.SpiceError(f"cannot read {path}: {problem}") from None
        for line in lines:
            letter = line[:1].lower()
            if letter == "x" and "sky130_fd_pr__" in line:
                counts["devices"] += 1
            elif letter == "r":
                counts["resistors"] += 1
            elif letter == "c":
                counts["capacitors"] += 1
    return counts


def execute(job, netlist_root, out):
    deck, simulated = DECKS[job.bench]
    corners = spice.read_corners(LIMITS)
    row = {"variant": job.variant, "bench": job.bench, "corner": job.corner,
           "seed": "" if job.seed is None else job.seed, "solver": job.solver}
    try:
        result = spice.run(deck, Path(out) / "runs" / job.name, corners[job.corner],
                           netlists(netlist_root, job.variant), job.seed, "klu" if job.solver == "klu" else "")
    except spice.SpiceError as problem:
        row["note"] = f"failed: {problem}"
        return row
    row.update(cpu_s=f"{result.cpu_s:.1f}", setup_s=f"{result.setup_s:.1f}", transient_s=f"{result.transient_s:.1f}",
               simulated_us=f"{simulated * 1e6:.3f}", cpu_s_per_us=f"{result.transient_s / (simulated * 1e6):.2f}",
               equations=result.equations, timepoints=result.timepoints, note="; ".join(result.notes))
    for name in ("efficiency_pct", "load_power_mw", "settle_pct", "peak_supply_current_ma", "supply_current_ua"):
        if name in result.figures:
            row[name] = f"{result.figures[name]:.6g}"
    return row


def run_all(jobs, netlist_root, out, workers):
    """Runs the jobs on a process pool; rows come back in the jobs' order, whatever the pool does."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(execute, job, netlist_root, out) for job in jobs]
        return [future.result() for future in futures]


# ---------------------------------------------------------------- projection

def projection(rows, serial_minutes, cores=2):
    """CPU minutes of the CI run list for each variant, against 2 x (60 - serial - 10)."""
    allowance = cores * (60 - serial_minutes - 10)
    found, failed = {}, {}
    for row in rows:
        kind = "mismatch" if row["seed"] != "" else row["bench"]
        if row.get("solver") != "klu" or kind not in RUN_LIST:
            continue
        if not row.get("cpu_s"):
            failed.setdefault(row["variant"], set()).add(kind)
            continue
        found.setdefault(row["variant"], {}).setdefault(kind, []).append(float(row["cpu_s"]))
    result = {}
    for variant in sorted(set(found) | set(failed)):
        costs = found.get(variant, {})
        missing = sorted(set(RUN_LIST) - set(costs))
        if failed.get(variant) or missing:
            words = [f"a failed {kind} run" for kind in sorted(failed.get(variant, ()))] + [f"no {kind} run" for kind in missing]
            result[variant] = (math.nan, allowance, ", ".join(words))
            continue
        total = sum(RUN_LIST[kind] * sum(values) / len(values) for kind, values in costs.items()) / 60
        result[variant] = (total, allowance, "fits" if total <= allowance else "does not fit")
    return result


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.standin",
                                     description="Time the stand-in bridge and project the CI simulation cost.")
    parser.add_argument("--variants", nargs="+", default=[], help="folders under --netlists, one per netlist set")
    parser.add_argument("--results", help="project from a results.csv of earlier runs, running nothing")
    parser.add_argument("--netlists", default="build/standin/netlists")
    parser.add_argument("--out", default="build/standin")
    parser.add_argument("--extra", nargs="*", default=[],
                        help="more runs as VARIANT:BENCH:CORNER[:SOLVER], e.g. w40:from_rest:tt or w40:drive:tt:sparse")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--serial-minutes", type=float, default=15.0)
    options = parser.parse_args(argv)

    if options.results:
        try:
            with open(options.results, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as problem:
            parser.error(f"cannot read {options.results}: {problem}")
        if not rows or set(FIELDS) - set(rows[0]):
            parser.error(f"{options.results} is not a results file of this tool")
        return report(rows, options.serial_minutes)
    if not options.variants and not options.extra:
        parser.error("name --variants, --extra or --results")

    jobs = []
    for text in options.extra:
        parts = text.split(":")
        if len(parts) not in (3, 4) or parts[1] not in DECKS:
            parser.error(f"cannot read extra run '{text}'")
        jobs.append(Job(parts[0], parts[1], parts[2], None, parts[3] if len(parts) == 4 else "klu"))
    jobs += plan(options.variants)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        counts = [census(options.netlists, variant) for variant in sorted({job.variant for job in jobs})]
    except spice.SpiceError as problem:
        parser.error(str(problem))
    with open(out / "netlists.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["variant", "devices", "resistors", "capacitors"])
        writer.writeheader()
        writer.writerows(counts)
    for row in counts:
        print(f"{row['variant']}: {row['devices']} devices, {row['resistors']} resistors, "
              f"{row['capacitors']} capacitors in the two switch netlists")
    rows = run_all(jobs, options.netlists, options.out, options.jobs)

    with open(out / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return report(rows, options.serial_minutes)


def report(rows, serial_minutes):
    for row in rows:
        print(",".join(str(row.get(name, "")) for name in FIELDS))
    for variant, (total, allowance, verdict) in projection(rows, serial_minutes).items():
        print(f"{variant}: {total:.1f} CPU-minutes for the CI run list against {allowance:.1f}, {verdict}")
    return 1 if any(row.get("note", "").startswith("failed") for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
