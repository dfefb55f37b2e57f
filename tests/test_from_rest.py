# ============================================================================
# test_from_rest.py     from-rest comparison of the drive bench
# ============================================================================

import pytest

from gainbridge import from_rest, spice, stage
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
    results = [("tt", "from_rest", drive(97.6, 318.9), 180.0, 1500.0),
               ("tt", "preloaded", drive(97.5, 316.6), 20.0, 300.0)]
    lines = from_rest.report_lines(corners, results)
    assert lines[1].split() == ["tt", "efficiency_pct", "97.6000", "97.5000", "+0.1000", "+0.103%"]
    assert lines[2].split()[:5] == ["tt", "load_power_mw", "318.9000", "316.6000", "+2.3000"]


def test_a_run_missing_from_the_results_fails():
    corners = spice.chosen_corners("signoff/bridge.limits.toml", ["tt"])
    with pytest.raises(spice.SpiceError, match="no preloaded run at tt"):
        from_rest.report_lines(corners, [("tt", "from_rest", drive(97.6, 318.9), 180.0, 1500.0)])


# ---------------------------------------------------------------- first-period peak

def write_run(folder, pulses, stop=3e-6):
    """A drive table whose VDD current holds (time, amps) pulses 2 ns wide, and its parameter file."""
    folder.mkdir(exist_ok=True)
    times = sorted({0.0, stop, *[instant + offset for instant, _ in pulses for offset in (-2e-9, 0.0, 2e-9)]})
    rows = []
    for instant in times:
        current = sum(amps for at, amps in pulses if instant == at)
        values = [5.0, 1.8, -current] + [0.0] * (len(stage.DRIVE_COLUMNS) - 3)
        rows.append(" ".join(f"{value:.9e}" for value in [instant, *values]))
    (folder / stage.DRIVE_TABLE).write_text(" ".join(["time", *stage.DRIVE_COLUMNS]) + "\n" + "\n".join(rows) + "\n")
    (folder / stage.DRIVE_PARAMS).write_text("\n".join(f"{name} = {value}" for name, value in
                                                       zip(stage.DRIVE_NAMES, [1e-6, 0.36e-6, 1, 2, 42.1, 1e-4,
                                                                               1.5e-10, 6.6e-10, 4e-9])) + "\n")
    return folder


@pytest.mark.parametrize("pulses, peak", [
    ([(0.3e-6, 1.2), (0.6e-6, 0.8)], 1200.0),
    ([(0.3e-6, 0.8), (0.6e-6, 1.2)], 1200.0),
    ([(0.3e-6, 0.8), (1.2e-6, 2.0)], 800.0)])
def test_first_period_peak_in_either_order(tmp_path, pulses, peak):
    assert from_rest.first_peak_ma(write_run(tmp_path / "run", pulses)) == pytest.approx(peak)


def test_a_run_inside_its_first_period_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="inside its first period"):
        from_rest.first_peak_ma(write_run(tmp_path / "run", [(0.3e-6, 1.0)], stop=0.9e-6))


def test_a_missing_table_fails(tmp_path):
    folder = write_run(tmp_path / "run", [(0.3e-6, 1.0)])
    (folder / stage.DRIVE_TABLE).unlink()
    with pytest.raises(spice.SpiceError, match="is missing"):
        from_rest.first_peak_ma(folder)
