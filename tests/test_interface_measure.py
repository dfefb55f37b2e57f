# ============================================================================
# test_interface_measure.py     interface bench figures on synthetic tables
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from conftest import run_changed, without_column
from gainbridge import interface, spice, waveform

CASES   = Path("tests/cases/interface_measure")
RAMP    = CASES / "ramp.sp"
SHIFTER = CASES / "shifter.sp"

ON_TIME_S = 200e-9
VOLTS     = 1e-3
NANO      = 1e-3

# output edges of EN, PHA and PHB, then latch nodes n and nb of each shifter after each input edge
OUTPUT_EDGES_NS = [4.0, 2.0, 2.4, 3.2, 1.6, 4.8]
LATCH_EDGES_NS  = [4.0, 6.0, 2.0, 3.0, 3.0, 2.0, 4.0, 5.0, 2.0, 4.0, 6.0, 3.0]

OVERWRITES_FIRST  = {"EN": 0.90, "PHA": 0.95, "PHB": 1.00}
OVERWRITES_SECOND = {"EN": 0.85, "PHA": 0.92, "PHB": 1.02}


def ramp_run(folder, **changes):
    return run_changed(RAMP, folder, None, **changes).folder


def ramp_figures(folder):
    return interface.ramp_figures(waveform.read_table(folder / interface.RAMP_TABLE, interface.RAMP_COLUMNS))


def ramp(folder, **changes):
    return ramp_figures(ramp_run(folder, **changes))


def shifter_run(folder, **changes):
    return run_changed(SHIFTER, folder, None, **changes).folder


def shifter(folder, **changes):
    table = waveform.read_table(shifter_run(folder, **changes) / interface.SHIFTER_TABLE, interface.SHIFTER_COLUMNS)
    return interface.shifter_figures(table, ON_TIME_S)


def margins(release_first, release_second):
    return ([1000 * (release_first - value) for value in OVERWRITES_FIRST.values()]
            + [1000 * (release_second - value) for value in OVERWRITES_SECOND.values()])


@pytest.fixture(scope="module")
def ramp_folder(tmp_path_factory):
    return ramp_run(tmp_path_factory.mktemp("ramp"))


@pytest.fixture(scope="module")
def shifter_folder(tmp_path_factory):
    return shifter_run(tmp_path_factory.mktemp("shifter"))


# ---------------------------------------------------------------- crossings and windows

def test_crossings_are_interpolated_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 4.0, 0.0])
    assert waveform.crossings(time, values, 0.5, "rise") == pytest.approx([0.25, 2.125])
    assert waveform.crossings(time, values, 0.5, "fall") == pytest.approx([1.75, 3.875])
    with pytest.raises(ValueError):
        waveform.crossings(time, values, 0.5, "up")


def test_value_outside_the_run_fails():
    time = np.array([0.0, 1e-6, 2e-6])
    assert waveform.value_at(time, np.array([0.0, 1.0, 3.0]), 1.5e-6) == pytest.approx(2.0)
    with pytest.raises(spice.SpiceError, match="outside"):
        waveform.value_at(time, np.array([0.0, 1.0, 3.0]), 2.1e-6)


def test_windows_at_both_ends_of_the_run():
    time = np.array([0.0, 2.0, 2.01, 4.0, 4.01, 6.0]) * 1e-6
    marker = np.array([3.0, 3.1, 0.0, 0.0, 2.9, 3.0])
    found = waveform.windows(time, marker, 3, 1e-6)
    assert np.ravel(found) == pytest.approx([0.0, 2e-6, 4.01e-6, 6e-6])


# ---------------------------------------------------------------- ramp bench

def test_ramp_hand_values(ramp_folder):
    figures = ramp_figures(ramp_folder)
    assert figures.get("return_v") == pytest.approx([1.12], abs=VOLTS)
    assert figures.get("release_v") == pytest.approx([1.20, 1.25], abs=VOLTS)
    assert figures.get("hysteresis_mv") == pytest.approx([80.0], abs=1.0)
    assert figures.get("overwrite_v") == pytest.approx([*OVERWRITES_FIRST.values(), *OVERWRITES_SECOND.values()],
                                                       abs=VOLTS)
    assert figures.get("overwrite_margin_mv") == pytest.approx(margins(1.20, 1.25), abs=1.0)
    assert figures.get("departure_v") == pytest.approx([0.30], abs=VOLTS)
    assert figures.get("bias_ua") == pytest.approx([0.3], rel=0.01)
    assert figures.notes == []


def test_ramp_values_in_the_other_order(tmp_path):
    # return above release, and the second release below the first
    figures = ramp(tmp_path, return_v=1.22, release_first=1.16, release_second=1.10)
    assert figures.get("return_v") == pytest.approx([1.22], abs=VOLTS)
    assert figures.get("release_v") == pytest.approx([1.16, 1.10], abs=VOLTS)
    assert figures.get("hysteresis_mv") == pytest.approx([-60.0], abs=1.0)
    assert figures.get("overwrite_margin_mv") == pytest.approx(margins(1.16, 1.10), abs=1.0)


def test_repeated_crossings_give_the_last_one(tmp_path):
    # VLOGIC_OK falls at 1.15 V before 1.12 V and rises at 1.15 V before 1.20 V, EN falls at 0.80 V before 0.90 V
    figures = ramp(tmp_path, chatter=1)
    assert figures.get("return_v") == pytest.approx([1.12], abs=VOLTS)
    assert figures.get("release_v") == pytest.approx([1.20, 1.25], abs=VOLTS)
    assert figures.get("overwrite_v")[0] == pytest.approx(0.90, abs=VOLTS)
    assert len(figures.notes) == 3
    assert all("crossed 2 times" in note for note in figures.notes)


# A threshold never crossed is printed as the end of its ramp, so that its row fails.
@pytest.mark.parametrize("ok_floor, found", [(0.49, True), (0.51, False)])
def test_return_needs_half_vdd(tmp_path, ok_floor, found):
    figures = ramp(tmp_path, ok_floor=ok_floor)
    assert figures.get("return_v") == pytest.approx([1.12 if found else 0.0], abs=VOLTS)
    assert figures.get("hysteresis_mv") == pytest.approx([80.0 if found else 1200.0], abs=1.0)
    assert any("return_v is printed as the bottom" in note for note in figures.notes) is not found


@pytest.mark.parametrize("ok_top, found", [(0.51, True), (0.49, False)])
def test_release_needs_half_vdd(tmp_path, ok_top, found):
    figures = ramp(tmp_path, ok_top=ok_top)
    first = 1.20 if found else 1.80
    assert figures.get("release_v") == pytest.approx([first, 1.25], abs=VOLTS)
    assert figures.get("hysteresis_mv") == pytest.approx([1000 * (first - 1.12)], abs=1.0)
    assert len(figures.get("overwrite_v")) == 6
    assert figures.get("overwrite_margin_mv") == pytest.approx(margins(first, 1.25), abs=1.0)
    assert any("release_v is printed as the top" in note for note in figures.notes) is not found


@pytest.mark.parametrize("en_stale, found", [(0.51, True), (0.49, False)])
def test_overwrite_needs_a_held_stale_state(tmp_path, en_stale, found):
    folder = ramp_run(tmp_path, en_stale=en_stale)
    if found:
        assert ramp_figures(folder).get("overwrite_v")[0] == pytest.approx(0.90, abs=VOLTS)
        return
    with pytest.raises(spice.SpiceError, match="EN shifter did not hold a stale high"):
        ramp_figures(folder)
    assert interface.main(["ramp", "--folder", str(folder)]) == 2


@pytest.mark.parametrize("phb_top, found", [(0.51, True), (0.49, False)])
def test_overwrite_needs_the_asked_state(tmp_path, phb_top, found):
    figures = ramp(tmp_path, phb_top=phb_top)
    phb = 1.00 if found else 1.80
    assert figures.get("overwrite_v") == pytest.approx([0.90, 0.95, phb, 0.85, 0.92, 1.02], abs=VOLTS)
    assert figures.get("overwrite_margin_mv")[2] == pytest.approx(1000 * (1.20 - phb), abs=1.0)
    assert any("PHB shifter never reached high" in note for note in figures.notes) is not found


def test_overwrite_needs_the_asked_state_at_the_end_of_the_ramp(tmp_path):
    figures = ramp(tmp_path, pha_back=1)
    assert figures.get("overwrite_v") == pytest.approx([0.90, 1.80, 1.00, 0.85, 0.92, 1.02], abs=VOLTS)
    assert figures.get("overwrite_margin_mv")[1] == pytest.approx(-600.0, abs=1.0)
    assert any("PHA shifter never reached low" in note for note in figures.notes)


@pytest.mark.parametrize("en_bump, enb_dip, departure", [(0.30, 0.20, 0.30), (0.20, 0.35, 0.35)])
def test_departure_is_the_larger_of_en_h_and_enb_h(tmp_path, en_bump, enb_dip, departure):
    figures = ramp(tmp_path, en_bump=en_bump, enb_dip=enb_dip)
    assert figures.get("departure_v") == pytest.approx([departure], abs=VOLTS)


# The forced state is judged from 1 us after the return (193.9 us) to the end of the top hold (1030 us), and
# from 1 us after VLOGIC_OK falls on the drop (1033 us) to 1 us before the second release (1392.2 us).
@pytest.mark.parametrize("en_bump_at, counted", [
    ("{t_return+0.8u}", False), ("{t_return+1.2u}", True), ("504.8u", True), ("505.2u", True),
    ("1029.8u", True), ("1030.2u", False), ("1033.8u", False), ("1034.2u", True),
    ("{t_release_second-1.2u}", True), ("{t_release_second-0.8u}", False)])
def test_departure_windows(tmp_path, en_bump_at, counted):
    figures = ramp(tmp_path, en_bump=0.45, en_bump_at=en_bump_at)
    assert figures.get("departure_v") == pytest.approx([0.45 if counted else 0.20], abs=VOLTS)


@pytest.mark.parametrize("stray_length, stretches", [("0.9u", 1), ("1.1u", 2)])
def test_marker_stretch_shorter_than_a_microsecond_is_ignored(tmp_path, stray_length, stretches):
    folder = ramp_run(tmp_path, stray=7, stray_length=stray_length)
    if stretches == 1:
        assert ramp_figures(folder).get("bias_ua") == pytest.approx([0.3], rel=0.01)
        return
    with pytest.raises(spice.SpiceError, match="holds 7 in 2 stretches"):
        ramp_figures(folder)
    assert interface.main(["ramp", "--folder", str(folder)]) == 2


def test_marker_code_missing_fails(tmp_path, capsys):
    folder = ramp_run(tmp_path, bias_code=8)
    with pytest.raises(spice.SpiceError, match="holds 7 in 0 stretches"):
        ramp_figures(folder)
    assert interface.main(["ramp", "--folder", str(folder)]) == 2
    assert "error:" in capsys.readouterr().err


# ---------------------------------------------------------------- garbled tables

def replace_line(number, change):
    def garble(lines):
        lines[number] = change(lines[number])
        return lines
    return garble


@pytest.mark.parametrize("garble, words", [
    (lambda lines: [], "is empty"),
    (lambda lines: [lines[0].replace("i(vvdd)", "vvdd#branch")] + lines[1:], "has the columns"),
    (replace_line(5, lambda line: line.rsplit(None, 1)[0]), "line 6 .* has 11 values, not 12"),
    (replace_line(5, lambda line: line.replace("e", "f", 1)), "is not a number"),
    (replace_line(5, lambda line: "nan " + line.split(None, 1)[1]), "not a finite number"),
    (lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:], "goes backwards"),
    (lambda lines: lines[:2], "fewer than two"),
    (None, "is missing"),
])
def test_garbled_table_fails(ramp_folder, tmp_path, capsys, garble, words):
    if garble is not None:
        lines = (ramp_folder / interface.RAMP_TABLE).read_text().splitlines()
        (tmp_path / interface.RAMP_TABLE).write_text("".join(line + "\n" for line in garble(lines)))
    with pytest.raises(spice.SpiceError, match=words):
        ramp_figures(tmp_path)
    assert interface.main(["ramp", "--folder", str(tmp_path)]) == 2
    assert "error:" in capsys.readouterr().err


# ---------------------------------------------------------------- shifter bench

def test_shifter_hand_values(shifter_folder):
    table = waveform.read_table(shifter_folder / interface.SHIFTER_TABLE, interface.SHIFTER_COLUMNS)
    figures = interface.shifter_figures(table, ON_TIME_S)
    assert figures.get("delay_ns") == pytest.approx([3.0, 2.0, 1.5, 2.5, 2.0, 4.0], abs=NANO)
    assert figures.get("edge_ns") == pytest.approx(OUTPUT_EDGES_NS, abs=NANO)
    assert figures.get("latch_edge_ns") == pytest.approx(LATCH_EDGES_NS, abs=NANO)
    assert figures.get("edge_pct") == pytest.approx([100 * edge / 200 for edge in OUTPUT_EDGES_NS + LATCH_EDGES_NS],
                                                    abs=0.01)
    assert figures.notes == []


# The PHA shifter's latch node n against its buffered output, each slower than every other edge, in both
# orders; the edge row reads the largest edge_pct wherever it is. The ramps start 1 ns after PHA's crossing.
@pytest.mark.parametrize("latch_ramp, output_ramp, slowest", [
    ("40n", "30n", 32.0),
    ("30n", "40n", 32.0),
])
def test_latch_node_edge_in_both_orders(tmp_path, latch_ramp, output_ramp, slowest):
    delay = f"{float(output_ramp[:-1]) / 2 + 1:g}n"
    figures = shifter(tmp_path, lpha_n_up=latch_ramp, pha_rise_ramp=output_ramp, pha_rise=delay)
    latch, output = 0.8 * float(latch_ramp[:-1]), 0.8 * float(output_ramp[:-1])
    assert figures.get("edge_ns")[2] == pytest.approx(output, abs=NANO)
    assert figures.get("latch_edge_ns")[4] == pytest.approx(latch, abs=NANO)
    assert max(figures.get("edge_pct")) == pytest.approx(100 * slowest / 200, abs=0.01)


def test_latch_node_that_never_flips_is_printed_as_its_window(tmp_path):
    # nb of the PHB shifter stays above half of VDD from PHB's rise (800.25 ns) to its fall (1160.25 ns)
    figures = shifter(tmp_path, lphb_nb_swing=0.4)
    assert figures.get("latch_edge_ns")[9] == pytest.approx(360.0, abs=NANO)
    assert max(figures.get("edge_pct")) == pytest.approx(180.0, abs=0.01)
    assert any("xls_phb.nb did not follow its input's rise" in note for note in figures.notes)


@pytest.mark.parametrize("column", ["v(xdut.xls_en.n)", "v(xdut.xls_phb.nb)"])
def test_table_without_a_latch_node_fails(shifter_folder, tmp_path, capsys, column):
    (tmp_path / interface.SHIFTER_TABLE).write_text(
        without_column((shifter_folder / interface.SHIFTER_TABLE).read_text(), column))
    with pytest.raises(spice.SpiceError, match="has the columns"):
        interface.shifter_figures(waveform.read_table(tmp_path / interface.SHIFTER_TABLE, interface.SHIFTER_COLUMNS),
                                  ON_TIME_S)
    assert interface.main(["shifter", "--folder", str(tmp_path)]) == 2
    assert "error:" in capsys.readouterr().err


# An edge that never passes its far level is printed as the time it had: from its 10% point (101.31 ns at a
# top of 0.89 VDD) to the next input edge (1200.25 ns), or from its 90% point (1201.28 ns) to the end.
# A fall from a top under 90% has no 90% point and is timed from its input edge (1200.25 ns).
@pytest.mark.parametrize("en_top, en_floor, rise, fall, bounded", [
    (0.91, 0.00, 4.0 / 4.55 * 5.0, 4.0 / 4.55 * 2.5, False),
    (0.89, 0.00, 1200.25 - 101.3118, (1.0 + 2.5 * 3.95 / 4.45) - 0.25, True),
    (1.00, 0.09, 4.0, 4.0 / 4.55 * 2.5, False),
    (1.00, 0.11, 4.0, 1400.0 - (1201.0 + 2.5 * 0.5 / 4.45), True),
])
def test_edge_needs_10_and_90_percent(tmp_path, en_top, en_floor, rise, fall, bounded):
    figures = shifter(tmp_path, en_top=en_top, en_floor=en_floor)
    assert figures.get("edge_ns") == pytest.approx([rise, fall, 2.4, 3.2, 1.6, 4.8], abs=0.01)
    assert len(figures.get("delay_ns")) == 6
    assert any("did not pass 10% and 90%" in note for note in figures.notes) is bounded


def test_edge_takes_the_crossings_nearest_its_middle(tmp_path):
    # PHA_H crosses 10% or 90% of VDD once more before and after each of its edges
    figures = shifter(tmp_path, ring=1)
    assert figures.get("edge_ns") == pytest.approx([4.0, 2.0, 2.4, 3.2, 1.6, 4.8], abs=NANO)
    assert figures.get("delay_ns") == pytest.approx([3.0, 2.0, 1.5, 2.5, 2.0, 4.0], abs=NANO)


# PHA falls 360 ns after it rises. The 3 ns ramp passes 10% at 658.05 ns and 90% only after that fall, and an
# output 361 ns late has not followed at all, so each is printed as the time it had.
@pytest.mark.parametrize("pha_rise, pha_rise_ramp, delay, edge, late, unfinished", [
    ("359n", "1n", 359.0, 0.8, False, False),
    ("359n", "3n", 359.0, 660.25 - 658.05, False, True),
    ("361n", "1n", 360.0, 360.0, True, False),
])
def test_output_must_follow_before_the_next_input_edge(tmp_path, pha_rise, pha_rise_ramp, delay, edge, late,
                                                       unfinished):
    figures = shifter(tmp_path, pha_rise=pha_rise, pha_rise_ramp=pha_rise_ramp, pha_fall="40n")
    assert figures.get("delay_ns") == pytest.approx([3.0, 2.0, delay, 40.0, 2.0, 4.0], abs=NANO)
    assert figures.get("edge_ns") == pytest.approx([4.0, 2.0, edge, 3.2, 1.6, 4.8], abs=NANO)
    assert any("PHA_H did not follow its input's rise" in note for note in figures.notes) is late
    assert any("PHA_H did not pass 10% and 90%" in note for note in figures.notes) is unfinished


def test_glitching_output_gives_the_last_crossing_and_a_note(tmp_path):
    figures = shifter(tmp_path, glitch=1)
    assert figures.get("delay_ns")[4] == pytest.approx(2.0, abs=NANO)
    assert figures.get("edge_ns")[4] == pytest.approx(1.6, abs=NANO)
    assert any("PHB" in note for note in figures.notes)


def test_input_that_never_falls_fails(tmp_path, capsys):
    folder = shifter_run(tmp_path, en_end=1)
    table = waveform.read_table(folder / interface.SHIFTER_TABLE, interface.SHIFTER_COLUMNS)
    with pytest.raises(spice.SpiceError, match="input EN .* does not both rise and fall"):
        interface.shifter_figures(table, ON_TIME_S)
    assert interface.main(["shifter", "--folder", str(folder)]) == 2
    assert "error:" in capsys.readouterr().err


def test_on_time_of_transducer_a():
    # D/f of the first root in the operating-point report, section 2: 0.3656 / 1013.33 kHz
    assert interface.on_time("A") == pytest.approx(0.3656 / 1013.33e3, rel=5e-4)
    assert interface.on_time("A") == pytest.approx(360.8e-9, rel=5e-4)


# ---------------------------------------------------------------- command line

def printed_figures(text):
    printed = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed


def test_main_prints_ramp_figures(ramp_folder, capsys):
    assert interface.main(["ramp", "--folder", str(ramp_folder)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["release_v"] == pytest.approx([1.20, 1.25], abs=VOLTS)
    assert printed["hysteresis_mv"] == pytest.approx([80.0], abs=1.0)
    assert printed["bias_ua"] == pytest.approx([0.3], rel=0.01)


def test_main_scales_edges_by_the_on_time_of_a(shifter_folder, capsys):
    assert interface.main(["shifter", "--folder", str(shifter_folder)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["edge_pct"][0] == pytest.approx(100 * 4.0 / 360.8, rel=1e-3)


def test_main_reads_the_signoff_folder(ramp_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(ramp_folder))
    assert interface.main(["ramp"]) == 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert interface.main(["ramp"]) == 2
    assert "give --folder" in capsys.readouterr().err


def test_main_with_an_unknown_load_fails_with_a_message(shifter_folder, capsys):
    assert interface.main(["shifter", "--folder", str(shifter_folder), "--load", "nokit"]) == 2
    assert "error:" in capsys.readouterr().err
