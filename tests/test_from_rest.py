# ============================================================================
# test_from_rest.py     from-rest comparison of the drive bench
# ============================================================================

import pytest

from gainbridge import from_rest, spice
from gainbridge.stage import Figures


def drive(efficiency=None, power=None, note=None):
    figures = Figures()
    if note:
        figures.note(note)
    if efficiency is not None:
        figures.add("efficiency_pct", efficiency)
    if power is not None:
        figures.add("load_power_mw", power)
    return figures


# ---------------------------------------------------------------- differences

@pytest.mark.parametrize("rest, preloaded, difference", [
    ((97.6, 318.9), (97.5, 316.6), (0.1, 2.3)),
    ((97.5, 316.6), (97.6, 318.9), (-0.1, -2.3))])
def test_differences_in_either_order(rest, preloaded, difference):
    rows = from_rest.compare(drive(*rest), drive(*preloaded))
    assert [row.figure for row in rows] == list(from_rest.FIGURES)
    assert [row.difference for row in rows] == pytest.approx(difference)
    assert rows[1].relative_pct == pytest.approx(100 * difference[1] / preloaded[1])


@pytest.mark.parametrize("rest, preloaded", [
    (drive(power=318.9, note="efficiency withheld"), drive(97.5, 316.6)),
    (drive(97.6, 318.9), drive(note="efficiency and load power withheld")),
    (drive(), drive())])
def test_a_missing_figure_fails(rest, preloaded):
    with pytest.raises(spice.SpiceError, match="printed 0 values"):
        from_rest.compare(rest, preloaded)


def test_a_figure_printed_twice_fails():
    rest = drive(97.6, 318.9)
    rest.add("efficiency_pct", 97.7)
    with pytest.raises(spice.SpiceError, match="printed 2 values of efficiency_pct"):
        from_rest.compare(rest, drive(97.5, 316.6))


def test_the_notes_of_a_withheld_figure_are_given():
    with pytest.raises(spice.SpiceError, match="differs by 0.8 %"):
        from_rest.compare(drive(note="load energy of the last two periods differs by 0.8 %"), drive(97.5, 316.6))


# ---------------------------------------------------------------- corners and runs

def test_the_three_corners_come_from_the_limits():
    corners = spice.chosen_corners("signoff/bridge.limits.toml", from_rest.CORNERS)
    assert [(corner.name, corner.process) for corner in corners] == [("tt", "tt"), ("ss_hot", "ss"),
                                                                      ("ff_cold", "ff")]


def test_a_corner_the_limits_lack_fails():
    with pytest.raises(spice.SpiceError, match="no corner sf_hot"):
        spice.chosen_corners("signoff/bridge.limits.toml", ["tt", "sf_hot"])


def test_both_decks_at_each_corner_in_their_own_folders(tmp_path):
    corners = spice.chosen_corners("signoff/bridge.limits.toml", from_rest.CORNERS)
    jobs = from_rest.jobs_of(tmp_path, corners)
    assert {(job[0].name, job[1]) for job in jobs} == {(corner, kind) for corner in from_rest.CORNERS
                                                       for kind, _ in from_rest.DECKS}
    assert len({job[3] for job in jobs}) == len(jobs) == 6
    assert [job[1] for job in jobs[:3]] == ["from_rest"] * 3


def test_the_report_reads_each_corner(tmp_path):
    corners = spice.chosen_corners("signoff/bridge.limits.toml", ["tt"])
    results = [("tt", "from_rest", drive(97.6, 318.9), 180.0), ("tt", "preloaded", drive(97.5, 316.6), 20.0)]
    lines = from_rest.report_lines(corners, results)
    assert lines[1].split() == ["tt", "efficiency_pct", "97.6000", "97.5000", "+0.1000", "+0.103%"]
    assert lines[2].split()[:5] == ["tt", "load_power_mw", "318.9000", "316.6000", "+2.3000"]


def test_a_run_missing_from_the_results_fails():
    corners = spice.chosen_corners("signoff/bridge.limits.toml", ["tt"])
    with pytest.raises(spice.SpiceError, match="no preloaded run at tt"):
        from_rest.report_lines(corners, [("tt", "from_rest", drive(97.6, 318.9), 180.0)])
