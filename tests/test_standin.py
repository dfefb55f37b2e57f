# ============================================================================
# test_standin.py     stand-in run list and CI cost projection
# ============================================================================

import math

import pytest

from gainbridge import standin


def rows(drive=(60, 120, 180), toggle=30, mismatch=(50, 60, 70), standby=12, variant="w40"):
    found = [{"variant": variant, "bench": "drive", "corner": corner, "seed": "", "solver": "klu", "cpu_s": str(cost)}
             for corner, cost in zip(("tt", "ss_hot", "ff_cold"), drive)]
    found.append({"variant": variant, "bench": "toggle", "corner": "tt", "seed": "", "solver": "klu", "cpu_s": str(toggle)})
    found.append({"variant": variant, "bench": "standby", "corner": "tt", "seed": "", "solver": "klu", "cpu_s": str(standby)})
    found += [{"variant": variant, "bench": "toggle", "corner": "tt", "seed": seed, "solver": "klu", "cpu_s": str(cost)}
              for seed, cost in zip((1, 2, 3), mismatch)]
    return found


def test_projection_against_hand_value():
    # 12 x 2 min + 6 x 0.5 min + 40 x 1 min + 6 x 0.2 min = 68.2 min, against 2 x (60 - 15 - 10) = 70
    total, allowance, verdict = standin.projection(rows(), 15)["w40"]
    assert total == pytest.approx(68.2)
    assert allowance == 70 and verdict == "fits"


def test_projection_just_over_the_allowance():
    # 0.2 s more per standby run adds 0.02 min, and 2 s more per drive run 0.4 min: 68.62 min against 68.6
    total, allowance, verdict = standin.projection(rows(drive=(62, 122, 182), standby=12.2), 15.7)["w40"]
    assert total == pytest.approx(68.62)
    assert allowance == pytest.approx(68.6) and verdict == "does not fit"


def test_sparse_and_other_variants_kept_apart():
    extra = [{"variant": "w40", "bench": "drive", "corner": "tt", "seed": "", "solver": "sparse", "cpu_s": "9999"}]
    found = standin.projection(rows() + rows(drive=(600, 600, 600), variant="w20") + extra, 15)
    assert found["w40"][0] == pytest.approx(68.2)
    assert found["w20"][0] == pytest.approx(68.2 - 24 + 12 * 10)


def test_missing_run_gives_no_figure():
    total, _, verdict = standin.projection([row for row in rows() if row["seed"] == ""], 15)["w40"]
    assert math.isnan(total) and verdict == "no mismatch run"


def test_failed_run_gives_no_figure():
    broken = rows()
    broken[0] = dict(broken[0], cpu_s="")
    total, _, verdict = standin.projection(broken, 15)["w40"]
    assert math.isnan(total) and verdict == "a failed drive run"


def test_plan_runs_every_corner_and_three_seeds():
    jobs = standin.plan(["w40"])
    assert sorted(job.corner for job in jobs if job.bench == "drive") == ["ff_cold", "ss_hot", "tt"]
    assert sorted(job.seed for job in jobs if job.seed is not None) == [1, 2, 3]
    assert len({job.name for job in jobs}) == len(jobs)


def test_census_counts_devices_resistors_and_capacitors(tmp_path):
    folder = tmp_path / "w40"
    folder.mkdir()
    (folder / "switch_n.spice").write_text(".subckt switch_n D G S VSS VDD\nX0 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5\n"
                                           "X1 S G D VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5\nRw0 D D__1 0.1\nCw0 D G 1f\n.ends\n")
    (folder / "switch_p.spice").write_text(".subckt switch_p D G S VDD\nX0 D G S VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5\n"
                                           "Rw0 D D__1 0.1\nRw1 S S__1 0.1\n.ends\n")
    assert standin.census(tmp_path, "w40") == {"variant": "w40", "devices": 3, "resistors": 3, "capacitors": 1}
    with pytest.raises(standin.spice.SpiceError, match="cannot read"):
        standin.census(tmp_path, "w20")
