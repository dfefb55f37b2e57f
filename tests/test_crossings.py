# ============================================================================
# test_crossings.py     rows and verdicts of the crossing runs
# ============================================================================

import math
from pathlib import Path

import pytest

from gainbridge import crossings, spice, stage
from gainbridge.interface import Figures
from gainbridge.stage import Figures as StageFigures

CASES = Path("tests/cases/crossings")
WINDOW = crossings.Row("window", "ramp", "release_v", 1.0, 1.4)
FLOOR = crossings.Row("floor", "ramp", "hysteresis_mv", 40.0, math.inf)
CEILING = crossings.Row("ceiling", "shifter", "edge_pct", -math.inf, 2.0)


# ---------------------------------------------------------------- rows

def test_rows_of_the_cell_without_samples():
    rows = crossings.read_rows(CASES / "rows.toml", "interface")
    assert [row.name for row in rows] == ["window", "edge"]
    assert rows[0] == crossings.Row("window", "ramp", "release_v", 1.0, 1.4)
    assert rows[1].low == -math.inf and rows[1].high == 2.0


def test_the_project_configuration_has_interface_rows():
    rows = crossings.read_rows("signoff/bridge.toml", "interface")
    assert {row.bench for row in rows} == {"ramp", "shifter"}


def test_sampled_rows_of_the_cell():
    rows = crossings.read_rows(CASES / "rows.toml", "interface", sampled=True)
    assert rows == [crossings.Row("window_mismatch", "ramp", "release_v", 1.0, 1.4)]


def test_the_project_samples_the_ramp_bench_at_the_crossings():
    rows = crossings.read_rows("signoff/bridge.toml", "interface")
    sampled = crossings.read_rows("signoff/bridge.toml", "interface", sampled=True)
    assert crossings.sampled_benches(rows, sampled) == {"ramp"}


def test_no_bench_with_a_window_and_samples_fails():
    with pytest.raises(spice.SpiceError, match="nothing is sampled"):
        crossings.sampled_benches([CEILING], [crossings.Row("edge_mismatch", "shifter", "edge_pct", -math.inf, 2.0)])


def test_every_sample_of_every_sampled_bench_has_its_own_folder(tmp_path):
    jobs = crossings.jobs_of(tmp_path, {"ramp"})
    sampled = [job for job in jobs if job[3] is not None]
    assert len(sampled) == len(crossings.CASES) * crossings.SAMPLES
    assert {job[1].name for job in sampled} == {"ramp"}
    assert len({job[2] for job in jobs}) == len(jobs)
    assert sorted({job[3] for job in sampled}) == list(range(1, crossings.SAMPLES + 1))


def test_rows_of_an_included_file_come_first():
    rows, _ = crossings.suite_rows(CASES / "including.toml", "bridge")
    assert [row.name for row in rows] == ["efficiency", "dead_time", "gate_edge_cold", "load_power"]


@pytest.mark.parametrize("name", ["no_bound.toml", "garbled_figure.toml", "garbled_at.toml", "missing.toml",
                                  "include_missing.toml", "include_itself.toml", "include_garbled.toml"])
def test_garbled_or_missing_rows_fail(name):
    with pytest.raises(spice.SpiceError):
        crossings.read_rows(CASES / name, "interface")


def test_a_cell_with_no_rows_fails():
    with pytest.raises(spice.SpiceError):
        crossings.read_rows(CASES / "rows.toml", "absent_cell")


# ---------------------------------------------------------------- stage rows

def test_stage_rows_of_the_benches_run_without_named_corners():
    rows, sampled = crossings.suite_rows(CASES / "bridge_rows.toml", "bridge")
    assert [row.name for row in rows] == ["efficiency", "dead_time", "gate_edge_cold"]
    assert [row.name for row in sampled] == ["dead_time_mismatch"]


def test_the_project_judges_the_drive_and_overlap_rows_of_the_bridge():
    rows, sampled = crossings.suite_rows("signoff/bridge.toml", "bridge")
    assert {row.name for row in rows} == {"efficiency", "efficiency_guaranteed", "load_power", "gate_edge",
                                          "dead_time", "overlap_current"}
    assert {row.name for row in sampled} == {"dead_time_mismatch", "overlap_current_mismatch"}
    assert crossings.sampled_benches(rows, sampled, required=False) == set()


def test_a_stage_row_with_a_window_samples_its_bench():
    window = crossings.Row("dead_window", "overlap", "dead_time_ns", 5.0, 20.0)
    sampled = [crossings.Row("dead_time_mismatch", "overlap", "dead_time_ns", 5.0, math.inf)]
    assert crossings.sampled_benches([window], sampled, required=False) == {"overlap"}


def test_a_cell_whose_rows_are_all_on_benches_not_run_fails():
    with pytest.raises(spice.SpiceError, match="no row of cell bridge"):
        crossings.suite_rows(CASES / "stage_only.toml", "bridge")


def test_stage_runs_carry_the_switch_cells_and_no_samples(tmp_path):
    jobs = crossings.jobs_of(tmp_path, set(), crossings.STAGE_BENCHES)
    assert len(jobs) == 2 * len(crossings.CASES)
    assert all(job[1].cells == stage.SWITCH_NETLISTS and job[3] is None for job in jobs)
    assert len({job[2] for job in jobs}) == len(jobs)


@pytest.mark.parametrize("measure", [crossings.drive, crossings.overlap])
def test_a_missing_stage_run_fails(tmp_path, measure):
    with pytest.raises(spice.SpiceError):
        measure(tmp_path)


def test_a_garbled_overlap_table_fails(tmp_path):
    (tmp_path / "overlap.data").write_text("time v(vdd)\n0 garbled\n")
    with pytest.raises(spice.SpiceError):
        crossings.overlap(tmp_path)


def test_stage_figures_keep_their_values_and_notes_in_order():
    found = StageFigures()
    found.add("dead_time_ns", 9.0)
    found.note("case 1 leg A")
    found.add("dead_time_ns", 7.5)
    figures = crossings.listed(found)
    assert figures.get("dead_time_ns") == [9.0, 7.5] and figures.notes == ["case 1 leg A"]
    assert crossings.figure_lines("overlap", figures) == ["value overlap.dead_time_ns           9, 7.5"]


# ---------------------------------------------------------------- rows held at settings

COLD, HOT = crossings.CASES[0], crossings.CASES[1]


@pytest.mark.parametrize("at, cold, hot", [
    ((), True, True),
    ((("temp", (27,)),), False, False),
    ((("temp", (-40, 27, 125)),), True, True),
    ((("temp", (-40,)),), True, False),
    ((("temp", (125,)), ("vdd", (4.5,))), False, True),
    ((("vlogic", (1.62,)),), True, True),
    ((("vlogic", (1.8,)),), False, False),
    ((("cload", ("1p",)),), False, False)])
def test_a_row_held_at_settings_judges_only_the_cases_that_match(at, cold, hot):
    row = crossings.Row("row", "drive", "gate_edge_pct", -math.inf, 2.0, at)
    assert crossings.holds_at(row, COLD) is cold and crossings.holds_at(row, HOT) is hot


def test_the_project_interface_rows_hold_at_every_case():
    rows = crossings.read_rows("signoff/bridge.toml", "interface")
    assert all(crossings.holds_at(row, corner) for row in rows for corner in crossings.CASES)


# ---------------------------------------------------------------- verdicts

@pytest.mark.parametrize("row, value, met", [
    (WINDOW, 0.999, False), (WINDOW, 1.001, True), (WINDOW, 1.399, True), (WINDOW, 1.401, False),
    (FLOOR, 39.9, False), (FLOOR, 40.1, True), (CEILING, 2.01, False), (CEILING, 1.99, True)])
def test_values_just_either_side_of_each_limit(row, value, met):
    assert crossings.judge(row, [value]).met is met


@pytest.mark.parametrize("values", [[1.05, 1.30], [1.30, 1.05]])
def test_worst_is_nearest_a_limit_in_either_order(values):
    assert crossings.judge(WINDOW, values).worst == 1.05


@pytest.mark.parametrize("values", [[1.2, 1.45], [1.45, 1.2]])
def test_one_value_out_misses_in_either_order(values):
    verdict = crossings.judge(WINDOW, values)
    assert not verdict.met and verdict.worst == 1.45


@pytest.mark.parametrize("values", [[45.0, 60.0], [60.0, 45.0]])
def test_worst_of_a_floor_is_the_least(values):
    assert crossings.judge(FLOOR, values).worst == 45.0


def test_no_value_is_a_miss():
    verdict = crossings.judge(CEILING, [])
    assert not verdict.met and "no value" in verdict.reason


# ---------------------------------------------------------------- a tenth of the window

@pytest.mark.parametrize("value, close", [
    (1.039, True), (1.041, False), (1.359, False), (1.361, True), (0.99, True), (1.2, False)])
def test_a_tenth_of_the_window_from_either_limit(value, close):
    assert crossings.near(WINDOW, value) is close


def test_a_one_sided_row_has_no_window():
    assert not crossings.near(FLOOR, 40.5) and not crossings.near(CEILING, 1.99)


# ---------------------------------------------------------------- samples

def sample(seed, *values, figure="release_v"):
    figures = Figures()
    for value in values:
        figures.add(figure, value)
    return seed, figures


@pytest.mark.parametrize("value, met", [(0.999, False), (1.001, True), (1.399, True), (1.401, False)])
def test_one_sample_just_either_side_of_each_edge(value, met):
    verdict = crossings.judge_samples(WINDOW, [sample(1, 1.2, 1.21), sample(2, value, 1.2)])
    assert verdict.met is met and verdict.worst == value


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_samples_in_either_order(order):
    samples = [sample(1, 1.30), sample(2, 1.03)]
    assert crossings.judge_samples(WINDOW, [samples[index] for index in order]).worst == 1.03


def test_a_sample_without_the_figure_is_a_miss():
    verdict = crossings.judge_samples(WINDOW, [sample(1, 1.2), sample(7, 45.0, figure="hysteresis_mv")])
    assert not verdict.met and "sample 7" in verdict.reason


def test_no_sample_is_a_miss():
    assert not crossings.judge_samples(WINDOW, []).met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_over_samples_in_either_order(order):
    samples = [sample(1, 1.25, 1.26), sample(2, 1.18)]
    assert crossings.spread([samples[index] for index in order]) == {"release_v": (1.18, 1.26)}


@pytest.mark.parametrize("text", [None, "", "time v(marker)\n0 1\n", "garbled\n"])
def test_a_missing_or_garbled_sample_run_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "ramp.data").write_text(text)
    with pytest.raises(spice.SpiceError):
        crossings.ramp(tmp_path)
