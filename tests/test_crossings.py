# ============================================================================
# test_crossings.py     rows and verdicts of the crossing runs
# ============================================================================

import math
from pathlib import Path

import pytest

from gainbridge import crossings, spice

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
