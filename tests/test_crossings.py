# ============================================================================
# test_crossings.py     rows and verdicts of the crossing runs
# ============================================================================

import math
from pathlib import Path

import pytest

from gainbridge import crossings, spice
from gainbridge.interface import Figures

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


@pytest.mark.parametrize("name", ["no_bound.toml", "garbled_figure.toml", "missing.toml"])
def test_garbled_or_missing_rows_fail(name):
    with pytest.raises(spice.SpiceError):
        crossings.read_rows(CASES / name, "interface")


def test_a_cell_with_no_rows_fails():
    with pytest.raises(spice.SpiceError):
        crossings.read_rows(CASES / "rows.toml", "absent_cell")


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
