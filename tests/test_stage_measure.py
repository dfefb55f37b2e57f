# ============================================================================
# test_stage_measure.py     output stage bench figures on synthetic tables
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest

from conftest import run_changed, without_column
from gainbridge import spice, stage

CASES = Path("tests/cases/stage_measure")
REL   = 0.01

ON_TIME_NS  = 350.0
# (rise, fall) of each signal in the order the reader prints them
EDGES_NS    = {"gpa": (16.0, 8.0), "gna": (4.0, 12.0), "gpb": (6.0, 10.0), "gnb": (20.0, 8.0),
               "pha_h": (2.0, 4.0), "phb_h": (4.0, 2.0),
               "xif.xls_pha.n": (4.0, 2.0), "xif.xls_pha.nb": (3.0, 5.0),
               "xif.xls_phb.n": (6.0, 4.0), "xif.xls_phb.nb": (2.0, 8.0),
               "en_h": (6.0, 3.0), "xif.xls_en.n": (2.0, 4.0), "xif.xls_en.nb": (3.0, 5.0)}
VDS_V       = [0.5, 0.6, 0.7, 0.8]
LOAD_UJ     = 0.648
SUPPLY_UJ   = 1.503
STORED_UJ   = 0.10
DEAD_NS     = [10.0, 15.0, 12.0, 8.0, -5.0, -19.0, 6.0, -8.0]

SEQUENCES = {
    "seq_vlogic":   {},
    "seq_vdd_slow": {"plateau_amp": 1, "outa_peak": 0.1, "outb_peak": 0.3, "peak": "80m"},
    "seq_vdd_fast": {"plateau": 1.2, "plateau_amp": 1, "high_amp": 1, "outa_peak": 0.4, "peak": "120m"},
    "seq_vdd_run":  {"plateau": 1.2, "high_amp": 1, "peak": "30m"},
}

# phase and figures of each end-of-burst run at the deck's defaults
BURSTS = [
    {"phase": "as PHA rises",                    "excursion": 0.7, "tank": 100.0, "both_on": 10.0},
    {"phase": "1/8 of a period after PHA rises", "excursion": 0.5, "tank": 70.71, "both_on": 5.0},
    {"phase": "1/4 of a period after PHA rises", "excursion": 0.4, "tank": 0.0,   "both_on": 0.0},
    {"phase": "3/8 of a period after PHA rises", "excursion": 0.2, "tank": 70.71, "both_on": 3.0},
]

# brownout.sp holds the below run at its defaults
BROWNOUTS = {
    "above":   {"dip": 1.25, "ok_low": 5, "overlap_a": "10n", "overlap_b": "4n", "over": 0.3, "under": 0.2,
                "peak_a": "100m", "peak_b": "150m"},
    "below":   {},
    "deep":    {"dip": 0.9, "trip_delay": "25n", "release_delay": "90n", "overlap_a": "-10n", "overlap_b": "-10n",
                "over": 0.69, "under": 0.1, "peak_a": "50m", "peak_b": "80m"},
    "restart": {"dip": 1.8, "ok_low": 5, "en_low": 0, "overlap_a": "30n", "overlap_b": "-10n", "over": 0.1,
                "under": 0.71, "peak_a": "300m", "peak_b": "250m"},
}
BROWNOUT_BOTH_ON_NS = [10.0, 20.0, 0.0, 30.0]
BROWNOUT_EXCURSION  = [0.3, 0.5, 0.69, 0.71]
BROWNOUT_PEAK_MA    = [150.0, 200.0, 80.0, 300.0]
TRIP_NS             = [40.0, 25.0]
RELEASE_NS          = [60.0, 90.0]


def run(deck, folder, **changes):
    return run_changed(CASES / deck, folder, None, **changes).folder


def figures(bench, deck, folder, **changes):
    return stage.bench_figures(bench, run(deck, folder, **changes))


def sequence(folder, settings):
    """Each sequencing table from its own run of the one synthetic deck."""
    tables = folder / "tables"
    tables.mkdir()
    for name in stage.SEQUENCE_TABLES:
        (folder / name).mkdir()
        result = run("sequencing.sp", folder / name, **settings.get(name, {}))
        shutil.copy(result / "seq.data", tables / f"{name}.data")
    return tables


def brownout(folder, changes=None):
    """Each brownout table from its own run of the one synthetic deck."""
    tables = folder / "tables"
    tables.mkdir()
    for name in stage.BROWNOUT_RUNS:
        (folder / name).mkdir()
        result = run("brownout.sp", folder / name, **dict(BROWNOUTS[name], **(changes or {}).get(name, {})))
        shutil.copy(result / "brownout.data", tables / f"brownout_{name}.data")
    shutil.copy(result / stage.BROWNOUT_PARAMS, tables)
    return tables


def copy_folder(source, target, name=None, change=None):
    """Every file of a run's folder, less the named one, or with change applied to it."""
    for path in source.iterdir():
        if path.name != name:
            shutil.copy(path, target / path.name)
        elif change is not None:
            (target / path.name).write_text(change(path.read_text()))
    return target


def edges_ns(changed=None):
    edges = dict(EDGES_NS, **(changed or {}))
    return [value for name in EDGES_NS for value in edges[name]]


def main_fails(bench, folder, capsys, words=""):
    """The command exits 2, prints no figure and says words on stderr."""
    assert stage.main([bench, "--folder", str(folder)]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and words in captured.err


@pytest.fixture(scope="module")
def drive_folder(tmp_path_factory):
    return run("drive.sp", tmp_path_factory.mktemp("drive"))


@pytest.fixture(scope="module")
def overlap_folder(tmp_path_factory):
    return run("overlap.sp", tmp_path_factory.mktemp("overlap"))


@pytest.fixture(scope="module")
def sequence_folder(tmp_path_factory):
    return sequence(tmp_path_factory.mktemp("sequencing"), SEQUENCES)


@pytest.fixture(scope="module")
def burst_folder(tmp_path_factory):
    return run("end_of_burst.sp", tmp_path_factory.mktemp("end_of_burst"))


@pytest.fixture(scope="module")
def brownout_folder(tmp_path_factory):
    return brownout(tmp_path_factory.mktemp("brownout"))


# ---------------------------------------------------------------- drive: energies

def test_drive_hand_values(drive_folder):
    found = stage.bench_figures("drive", drive_folder)
    assert found.get("efficiency_pct") == pytest.approx([100 * LOAD_UJ / (SUPPLY_UJ - STORED_UJ)], rel=REL)
    assert found.get("load_power_mw") == pytest.approx([LOAD_UJ / 3e-6 * 1e-3], rel=REL)
    assert found.get("supply_power_mw") == pytest.approx([501.0], rel=REL)
    assert found.get("vlogic_power_uw") == pytest.approx([1000.0], rel=REL)
    assert found.get("settle_pct") == pytest.approx([0.0], abs=1e-3)
    assert found.get("gate_delay_ns") == pytest.approx([12.0], rel=REL)
    assert not any("withheld" in note for note in found.notes)


def test_doubled_supply_power_is_caught(tmp_path):
    found = figures("drive", "drive.sp", tmp_path, supply_r=25)
    doubled = 2 * 0.5 + 0.001
    assert found.get("supply_power_mw") == pytest.approx([1000 * doubled], rel=REL)
    assert found.get("efficiency_pct") == pytest.approx([100 * LOAD_UJ / (3 * doubled - STORED_UJ)], rel=REL)
    assert found.get("efficiency_pct")[0] != pytest.approx(100 * LOAD_UJ / (SUPPLY_UJ - STORED_UJ), rel=REL)


# The stored energy rises by 0.10 uJ at the defaults and falls by as much when every end value is swapped;
# without the offset the load takes 0.600 uJ. A sign slip would give the other row's efficiency.
@pytest.mark.parametrize("changes, load, stored", [
    ({}, LOAD_UJ, STORED_UJ),
    ({"cs_from": 10, "cs_to": 0, "a_start": 4.5, "b_start": 0.5, "a_stop": 3, "b_stop": 2, "il_from": 0.02,
      "il_to": 0}, 0.600, -STORED_UJ),
])
def test_stored_energy_sign(tmp_path, changes, load, stored):
    found = figures("drive", "drive.sp", tmp_path, **changes)
    assert found.get("efficiency_pct") == pytest.approx([100 * load / (SUPPLY_UJ - stored)], rel=REL)
    assert found.get("efficiency_pct")[0] != pytest.approx(100 * load / (SUPPLY_UJ + stored), rel=REL)
    assert found.get("load_power_mw") == pytest.approx([load / 3e-6 * 1e-3], rel=REL)


# A decay of d per second raises the load energy of the period before the last by exp(2 d T) - 1.
@pytest.mark.parametrize("settle, settled", [(0.49, True), (0.51, False)])
def test_unsettled_window_withholds_efficiency(tmp_path, settle, settled):
    decay = math.log(1 + settle / 100) / 2e-6
    found = figures("drive", "drive.sp", tmp_path, decay=f"{decay:.2f}", il_to=0)
    assert found.get("settle_pct") == pytest.approx([settle], abs=0.002)
    assert bool(found.get("efficiency_pct")) is settled
    assert bool(found.get("load_power_mw")) is settled
    assert any("withheld" in note and "over 0.5 %" in note for note in found.notes) is not settled
    assert found.get("supply_power_mw") == pytest.approx([501.0], rel=REL)


def test_run_short_of_its_window_fails(tmp_path, capsys):
    folder = run("drive.sp", tmp_path, stop="3.9u")
    with pytest.raises(spice.SpiceError, match="short of its window"):
        stage.bench_figures("drive", folder)
    main_fails("drive", folder, capsys, "error:")


# ---------------------------------------------------------------- drive: gate edges

def test_gate_edges_hand_values(drive_folder):
    found = stage.bench_figures("drive", drive_folder)
    assert found.get("gate_edge_ns") == pytest.approx(edges_ns(), rel=REL)
    assert found.get("gate_edge_pct") == pytest.approx([100 * value / ON_TIME_NS for value in edges_ns()], rel=REL)
    named = [note for note in found.notes if note.startswith("gate_edge ")]
    assert [note.split()[1] for note in named] == list(EDGES_NS)
    assert named[0] == "gate_edge gpa rise 16 ns, fall 8 ns"


def test_each_edge_pair_is_followed_by_its_note(drive_folder):
    lines = stage.bench_figures("drive", drive_folder).lines()
    first = lines.index("note: gate_edge gpa rise 16 ns, fall 8 ns")
    assert [line.split(" = ")[0] for line in lines[first - 4:first]] == ["gate_edge_pct"] * 2 + ["gate_edge_ns"] * 2


@pytest.mark.parametrize("signal, rise, fall", [
    ("gpa", "20n", "10n"), ("gpa", "10n", "20n"), ("gnb", "25n", "10n"), ("gnb", "10n", "25n"),
    ("en", "7.5n", "3.75n"), ("en", "3.75n", "7.5n"),
])
def test_gate_edges_in_both_orders(tmp_path, signal, rise, fall):
    found = figures("drive", "drive.sp", tmp_path, **{f"{signal}_rise": rise, f"{signal}_fall": fall})
    name = "en_h" if signal == "en" else signal
    ramps = (0.8 * float(rise[:-1]), 0.8 * float(fall[:-1]))
    assert found.get("gate_edge_ns") == pytest.approx(edges_ns({name: ramps}), rel=REL)


# Edges are read from 2.75 us to 3.75 us, a quarter period before the last. A 300 ns rise of gna from 3.6 us
# passes 10% at 3.63 us and 90% only at 3.87 us, after the window; the window holds 120 ns of it at its end
# and 90 ns of the previous rise (90% at 2.84 us) at its start.
def test_unfinished_edge_is_printed_as_a_bound(tmp_path):
    found = figures("drive", "drive.sp", tmp_path, gna_rise="300n")
    assert found.get("gate_edge_ns") == pytest.approx(edges_ns({"gna": (120.0, 12.0)}), rel=REL)
    assert any("gna rise does not finish inside its window" in note and "lower bound" in note
               for note in found.notes)


# An edge at the window's last period's start, where the preload puts the turn-on of gpa and gnb in the
# stage's drive deck, is read whole.
def test_edge_at_a_whole_period_is_read_whole(tmp_path):
    found = figures("drive", "drive.sp", tmp_path, gpa_start="995n")
    assert found.get("gate_edge_ns") == pytest.approx(edges_ns(), rel=REL)
    assert not any("does not finish" in note for note in found.notes)


# A latch node slower than every gate and output, and the PHA output slower than its latch node, in both
# orders: the row's figure is the slowest edge wherever it is.
@pytest.mark.parametrize("changes, slowest, named", [
    ({"lpha_n_rise": "40n", "pha_rise": "30n"}, 32.0, "gate_edge xif.xls_pha.n rise 32 ns"),
    ({"lpha_n_rise": "30n", "pha_rise": "40n"}, 32.0, "gate_edge pha_h rise 32 ns"),
    ({"len_nb_fall": "50n", "en_fall": "45n"}, 40.0, "gate_edge xif.xls_en.nb rise 3 ns, fall 40 ns"),
    ({"len_nb_fall": "45n", "en_fall": "50n"}, 40.0, "gate_edge en_h rise 6 ns, fall 40 ns"),
])
def test_latch_node_edges_in_both_orders(tmp_path, changes, slowest, named):
    found = figures("drive", "drive.sp", tmp_path, **changes)
    assert max(found.get("gate_edge_ns")) == pytest.approx(slowest, rel=REL)
    assert max(found.get("gate_edge_pct")) == pytest.approx(100 * slowest / ON_TIME_NS, rel=REL)
    assert any(note.startswith(named) for note in found.notes)


@pytest.mark.parametrize("table, column", [
    (stage.DRIVE_TABLE, "v(xdut.xif.xls_phb.nb)"),
    (stage.DRIVE_PRE_TABLE, "v(xdut.xif.xls_en.n)"),
])
def test_table_without_a_latch_node_fails(drive_folder, tmp_path, capsys, table, column):
    copy_folder(drive_folder, tmp_path, table, lambda text: without_column(text, column))
    with pytest.raises(spice.SpiceError, match="has the columns"):
        stage.bench_figures("drive", tmp_path)
    main_fails("drive", tmp_path, capsys, "error:")


def test_signal_without_an_edge_fails(drive_folder, tmp_path, capsys):
    lines = (drive_folder / stage.DRIVE_PRE_TABLE).read_text().splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:3] + ["0.0"] + line.split()[4:]) for line in lines[1:]]
    for name in (stage.DRIVE_TABLE, stage.DRIVE_PARAMS):
        shutil.copy(drive_folder / name, tmp_path / name)
    (tmp_path / stage.DRIVE_PRE_TABLE).write_text("\n".join(flat) + "\n")
    with pytest.raises(spice.SpiceError, match="en_h has no rise"):
        stage.bench_figures("drive", tmp_path)
    main_fails("drive", tmp_path, capsys)


# ---------------------------------------------------------------- drive: turn-on V_DS

def test_turn_on_vds_hand_values(drive_folder):
    found = stage.bench_figures("drive", drive_folder)
    assert found.get("turn_on_vds_v") == pytest.approx(VDS_V, rel=REL)
    assert [note for note in found.notes if note.startswith("turn_on_vds")] == [
        "turn_on_vds high side A (gpa) 0.5 V", "turn_on_vds low side A (gna) 0.6 V",
        "turn_on_vds high side B (gpb) 0.7 V", "turn_on_vds low side B (gnb) 0.8 V"]


@pytest.mark.parametrize("switch, index", [("vds_pa", 0), ("vds_na", 1), ("vds_pb", 2), ("vds_nb", 3)])
@pytest.mark.parametrize("vds", [0.99, 1.01])
def test_turn_on_vds_either_side_of_a_volt(tmp_path, switch, index, vds):
    found = figures("drive", "drive.sp", tmp_path, **{switch: vds})
    expected = list(VDS_V)
    expected[index] = vds
    assert found.get("turn_on_vds_v") == pytest.approx(expected, rel=REL)


# ---------------------------------------------------------------- overlap

def test_overlap_hand_values(overlap_folder):
    found = stage.bench_figures("overlap", overlap_folder)
    assert found.get("dead_time_ns") == pytest.approx(DEAD_NS, rel=REL)
    assert found.get("peak_vdd_current_ma") == pytest.approx([250.0], rel=REL)


def test_each_dead_time_follows_its_case_note(overlap_folder):
    lines = stage.bench_figures("overlap", overlap_folder).lines()
    first = lines.index("note: case 1 leg A: dead time 10 ns")
    assert lines[first + 1] == "dead_time_ns = 10"
    assert lines[first + 2] == "note: case 1 leg B: dead time 15 ns"


@pytest.mark.parametrize("name, index, transition", [
    ("dA1", 0, "high side off, then low side on"), ("dB1", 1, "low side off, then high side on"),
    ("dA2", 2, "low side off, then high side on"), ("dB2", 3, "high side off, then low side on"),
])
def test_positive_dead_time(tmp_path, name, index, transition):
    found = figures("overlap", "overlap.sp", tmp_path, **{name: "17n"})
    expected = list(DEAD_NS)
    expected[index] = 17.0
    assert found.get("dead_time_ns") == pytest.approx(expected, rel=REL), transition


@pytest.mark.parametrize("overlap", [2.5, 7.0])
def test_negative_dead_time_is_the_overlap(tmp_path, overlap):
    found = figures("overlap", "overlap.sp", tmp_path, ovA=f"{overlap}n")
    assert found.get("dead_time_ns")[4] == pytest.approx(-overlap, rel=REL)


# Case 3 leg B turns both switches on from all-off, so no gate leaves after the other entered; case 4 leg B
# raises both gates together over 10 ns, the nfet gate past 10% at 1 ns and the pfet gate past 90% at 9 ns.
@pytest.mark.parametrize("case, index, overlap", [(3, 5, 19.0), (4, 7, 8.0)])
def test_gates_moving_together_read_the_overlap(overlap_folder, case, index, overlap):
    found = stage.bench_figures("overlap", overlap_folder)
    assert found.get("dead_time_ns")[index] == pytest.approx(-overlap, rel=REL)
    assert f"case {case} leg B: dead time {-overlap:.3g} ns" in found.notes


def test_leg_without_a_leave_prints_nothing(overlap_folder):
    found = stage.bench_figures("overlap", overlap_folder)
    assert len(found.get("dead_time_ns")) == 8
    assert "case 5 leg A: no dead time, neither gate left its off band" in found.notes
    assert "case 5 leg B: no dead time, the other gate was off throughout the case" in found.notes


@pytest.mark.parametrize("first, second, least", [("6n", "9n", 6.0), ("9n", "4n", 4.0)])
def test_least_of_two_readings(tmp_path, first, second, least):
    found = figures("overlap", "overlap.sp", tmp_path, d4a1=first, d4a2=second)
    assert found.get("dead_time_ns")[6] == pytest.approx(least, rel=REL)


@pytest.mark.parametrize("first, second, peak, case", [("150m", "250m", 250.0, 4), ("250m", "150m", 250.0, 2)])
def test_peak_vdd_current_takes_the_larger_pulse(tmp_path, first, second, peak, case):
    found = figures("overlap", "overlap.sp", tmp_path, peak_first=first, peak_second=second)
    assert found.get("peak_vdd_current_ma") == pytest.approx([peak], rel=REL)
    assert any(note.startswith("peak VDD current") and note.endswith(f"in case {case}") for note in found.notes)
    cases = {note.split(":")[0]: note for note in found.notes if ": peak VDD current" in note}
    assert cases["case 2"] == f"case 2: peak VDD current {float(first[:-1]):.3g} mA"
    assert cases["case 4"] == f"case 4: peak VDD current {float(second[:-1]):.3g} mA"


def test_marker_code_missing_fails(overlap_folder, tmp_path, capsys):
    lines = (overlap_folder / stage.OVERLAP_TABLE).read_text().splitlines()
    moved = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        if abs(float(words[2]) - 5) < 0.25:
            words[2] = "6.0"
        moved.append(" ".join(words))
    (tmp_path / stage.OVERLAP_TABLE).write_text("\n".join(moved) + "\n")
    with pytest.raises(spice.SpiceError, match="holds 5 in 0 stretches"):
        stage.bench_figures("overlap", tmp_path)
    main_fails("overlap", tmp_path, capsys)


# ---------------------------------------------------------------- standby

def test_standby_current_at_the_end(tmp_path):
    found = figures("standby", "standby.sp", tmp_path)
    assert found.get("supply_current_ua") == pytest.approx([2.5], rel=REL)
    assert found.get("vdd_current_ua") == pytest.approx([2.0], rel=REL)
    assert found.get("vlogic_current_ua") == pytest.approx([0.5], rel=REL)


def test_standby_ending_before_10_us_fails(tmp_path, capsys):
    folder = run("standby.sp", tmp_path, stop="9u")
    with pytest.raises(spice.SpiceError, match="before 1e-05 s"):
        stage.bench_figures("standby", folder)
    main_fails("standby", folder, capsys, "error:")


# ---------------------------------------------------------------- sequencing

def test_sequencing_hand_values(sequence_folder):
    found = stage.bench_figures("sequencing", sequence_folder)
    assert found.get("both_on_ns") == pytest.approx([0.0, 0.0, 50.0, 20.0], abs=0.01)
    assert found.get("peak_vdd_current_ma") == pytest.approx([50.0, 80.0, 120.0, 30.0], rel=REL)
    assert found.get("output_v") == pytest.approx([0.2], rel=REL)
    assert found.get("ramp_output_v") == pytest.approx([0.3, 0.4], rel=REL)
    assert [note.split(":")[0] for note in found.notes] == list(stage.SEQUENCE_TABLES)


# An overlap of 50 ns while VDD rests at the plateau counts only when VDD is at least 1.0 V.
@pytest.mark.parametrize("plateau, both_on", [(0.8, 0.0), (1.2, 50.0)])
def test_bands_are_ignored_below_a_volt(tmp_path, plateau, both_on):
    settings = {"seq_vdd_slow": {"plateau": plateau, "plateau_amp": 1}}
    found = stage.bench_figures("sequencing", sequence(tmp_path, settings))
    assert found.get("both_on_ns") == pytest.approx([0.0, both_on, 0.0, 0.0], abs=0.01)


# outa peaks at 1510 ns; while EN is still high then, the stage may drive it, and only outb's 0.1 V counts.
@pytest.mark.parametrize("low_at, output", [("1400n", 0.4), ("1550n", 0.1)])
def test_idle_output_is_judged_once_en_is_low(tmp_path, low_at, output):
    settings = {"seq_vlogic": {"outa_peak": 0.4, "en_high": 1.8, "en_low_at": low_at}}
    found = stage.bench_figures("sequencing", sequence(tmp_path, settings))
    assert found.get("output_v") == pytest.approx([output], rel=REL)


def test_en_never_low_fails(tmp_path, capsys):
    settings = {"seq_vlogic": {"en_high": 1.8, "en_low_at": "3u"}}
    with pytest.raises(spice.SpiceError, match="seq_vlogic: EN never reads below 0.1 V"):
        stage.bench_figures("sequencing", sequence(tmp_path, settings))


def test_sequencing_table_missing_fails(sequence_folder, tmp_path, capsys):
    for name in stage.SEQUENCE_TABLES[:-1]:
        shutil.copy(sequence_folder / f"{name}.data", tmp_path)
    main_fails("sequencing", tmp_path, capsys, "seq_vdd_run.data is missing")


# ---------------------------------------------------------------- end of burst

def test_end_of_burst_hand_values(burst_folder):
    found = stage.bench_figures("end_of_burst", burst_folder)
    assert found.get("excursion_v") == pytest.approx([run["excursion"] for run in BURSTS], rel=REL)
    assert found.get("tank_current_ma") == pytest.approx([run["tank"] for run in BURSTS], rel=REL, abs=0.01)
    assert found.get("both_on_ns") == pytest.approx([run["both_on"] for run in BURSTS], rel=REL, abs=0.01)


def test_end_of_burst_runs_in_order(burst_folder):
    lines = [line.split(" = ")[0] for line in stage.bench_figures("end_of_burst", burst_folder).lines()]
    expected = []
    for number, burst in enumerate(BURSTS, start=1):
        expected += [f"note: end-of-burst run {number}, EN falls {burst['phase']}", "excursion_v", "tank_current_ma",
                     "both_on_ns"]
    assert lines == expected


@pytest.mark.parametrize("phase, text", [
    (0, "as PHA rises"), (0.125, "1/8 of a period after PHA rises"), (0.25, "1/4 of a period after PHA rises"),
    (0.375, "3/8 of a period after PHA rises"), (0.875, "7/8 of a period after PHA rises"),
    (1.0, "1 period after PHA rises"), (1.25, "5/4 of a period after PHA rises"),
    (0.1, "0.1 of a period after PHA rises"), (0.0625, "0.0625 of a period after PHA rises"),
    (-0.125, "1/8 of a period before PHA rises"),
])
def test_phase_in_eighths_or_decimal(phase, text):
    assert stage.phase_text(phase) == text


# The row allows 0.7 V; run 1 sits either side of it, with the larger excursion on either side of the rails.
@pytest.mark.parametrize("above, below, excursion", [
    (0.69, 0.1, 0.69), (0.71, 0.1, 0.71), (0.1, 0.69, 0.69), (0.1, 0.71, 0.71), (0.6, 0.7, 0.7), (0.7, 0.6, 0.7),
])
def test_excursion_takes_the_larger_side(tmp_path, above, below, excursion):
    found = figures("end_of_burst", "end_of_burst.sp", tmp_path, above_1=above, below_1=below)
    expected = [excursion] + [run["excursion"] for run in BURSTS[1:]]
    assert found.get("excursion_v") == pytest.approx(expected, rel=REL)


# A negative overlap leaves a gap between the gates of leg B. The 30 ns both-on stretch of leg A before EN falls
# never counts.
@pytest.mark.parametrize("overlap, both_on", [("-5n", 0.0), ("-0.5n", 0.0), ("0.5n", 0.5), ("3n", 3.0)])
def test_end_of_burst_both_on_either_side_of_zero(tmp_path, overlap, both_on):
    found = figures("end_of_burst", "end_of_burst.sp", tmp_path, overlap_1=overlap)
    expected = [both_on] + [run["both_on"] for run in BURSTS[1:]]
    assert found.get("both_on_ns") == pytest.approx(expected, rel=REL, abs=1e-6)


# Run 4 falls at 1.625 us, so a run to 2.1 us falls short of half a period after it, while run 3 at 1.5 us
# does not.
def test_end_of_burst_short_run_fails(tmp_path, capsys):
    folder = run("end_of_burst.sp", tmp_path, stop="2.1u")
    with pytest.raises(spice.SpiceError, match="run 4 covers .* short of 0.5 period"):
        stage.bench_figures("end_of_burst", folder)
    main_fails("end_of_burst", folder, capsys, "short of 0.5 period")


def test_end_of_burst_phase_printed_as_a_decimal(tmp_path):
    found = figures("end_of_burst", "end_of_burst.sp", tmp_path, phase_2=0.1)
    assert found.notes[1] == "end-of-burst run 2, EN falls 0.1 of a period after PHA rises"


# ---------------------------------------------------------------- brownout

def test_brownout_hand_values(brownout_folder):
    found = stage.bench_figures("brownout", brownout_folder)
    assert found.get("return_v") == pytest.approx([1.2], rel=REL)
    assert found.get("release_v") == pytest.approx([1.4], rel=REL)
    assert found.get("both_on_ns") == pytest.approx(BROWNOUT_BOTH_ON_NS, rel=REL, abs=1e-6)
    assert found.get("excursion_v") == pytest.approx(BROWNOUT_EXCURSION, rel=REL)
    assert found.get("peak_vdd_current_ma") == pytest.approx(BROWNOUT_PEAK_MA, rel=REL)
    assert found.get("trip_delay_ns") == pytest.approx(TRIP_NS, rel=REL)
    assert found.get("release_delay_ns") == pytest.approx(RELEASE_NS, rel=REL)


def test_brownout_runs_in_order(brownout_folder):
    lines = [line.split(" = ")[0] for line in stage.bench_figures("brownout", brownout_folder).lines()]
    run_figures = ["both_on_ns", "excursion_v", "peak_vdd_current_ma"]
    delays = ["trip_delay_ns", "release_delay_ns"]
    assert lines == (["return_v", "release_v"]
                     + ["note: brownout run above, least VLOGIC 1.25 V"] + run_figures
                     + ["note: brownout run below, least VLOGIC 1.17 V"] + run_figures + delays
                     + ["note: brownout run deep, least VLOGIC 0.9 V"] + run_figures + delays
                     + ["note: brownout run restart, least VLOGIC 1.8 V"] + run_figures)


@pytest.mark.parametrize("over, under, excursion", [
    (0.69, 0.1, 0.69), (0.71, 0.1, 0.71), (0.1, 0.69, 0.69), (0.1, 0.71, 0.71), (0.3, 0.2, 0.3), (0.2, 0.3, 0.3),
])
def test_brownout_excursion_takes_the_larger_side(tmp_path, over, under, excursion):
    found = stage.bench_figures("brownout", brownout(tmp_path, {"below": {"over": over, "under": under}}))
    assert found.get("excursion_v")[1] == pytest.approx(excursion, rel=REL)


# Leg A's stretch lies at 1.0 us and leg B's at 6.6 us, inside VDD's rest at sag.
@pytest.mark.parametrize("overlap_a, overlap_b, sag, both_on", [
    ("10n", "4n", 5, 10.0), ("4n", "10n", 5, 10.0), ("-10n", "-10n", 5, 0.0), ("-10n", "3n", 5, 3.0),
    ("5n", "20n", 0.8, 5.0), ("5n", "20n", 1.2, 20.0),
])
def test_brownout_longest_both_on_stretch(tmp_path, overlap_a, overlap_b, sag, both_on):
    changes = {"below": {"overlap_a": overlap_a, "overlap_b": overlap_b, "sag": sag}}
    found = stage.bench_figures("brownout", brownout(tmp_path, changes))
    assert found.get("both_on_ns")[1] == pytest.approx(both_on, rel=REL, abs=1e-6)


@pytest.mark.parametrize("peak_a, peak_b, peak", [("100m", "150m", 150.0), ("150m", "100m", 150.0)])
def test_brownout_peak_current_takes_the_larger_pulse(tmp_path, peak_a, peak_b, peak):
    found = stage.bench_figures("brownout", brownout(tmp_path, {"deep": {"peak_a": peak_a, "peak_b": peak_b}}))
    assert found.get("peak_vdd_current_ma")[2] == pytest.approx(peak, rel=REL)


@pytest.mark.parametrize("trip, release", [("2n", "500n"), ("300n", "3n")])
def test_detector_delays_on_known_edges(tmp_path, trip, release):
    changes = {"deep": {"trip_delay": trip, "release_delay": release}}
    found = stage.bench_figures("brownout", brownout(tmp_path, changes))
    assert found.get("trip_delay_ns") == pytest.approx([TRIP_NS[0], float(trip[:-1])], rel=REL)
    assert found.get("release_delay_ns") == pytest.approx([RELEASE_NS[0], float(release[:-1])], rel=REL)


# Here the above run's VLOGIC dips to 1.19 V, under the 1.2 V return, so that its delays can be read.
def test_trip_in_the_above_run_is_printed_with_a_note(tmp_path):
    changes = {"above": {"dip": 1.19, "ok_low": 0, "trip_delay": "70n", "release_delay": "80n"}}
    lines = stage.bench_figures("brownout", brownout(tmp_path, changes)).lines()
    first = lines.index("note: brownout run above, least VLOGIC 1.19 V")
    assert lines[first + 4:first + 7] == ["note: the dip above the return tripped the detector",
                                          "trip_delay_ns = 70", "release_delay_ns = 80"]
    assert [line for line in lines if line.startswith("trip_delay_ns")] == [
        "trip_delay_ns = 70", "trip_delay_ns = 40", "trip_delay_ns = 25"]


@pytest.mark.parametrize("changes, words", [
    ({"below": {"ok_low": 5}}, "brownout run below: VLOGIC_OK never falls"),
    ({"deep": {"ok_low": 5}}, "brownout run deep: VLOGIC_OK never falls"),
    ({"below": {"ok_back": 0}}, "brownout run below: VLOGIC_OK never rises again"),
    ({"deep": {"ok_back": 0}}, "brownout run deep: VLOGIC_OK never rises again"),
    ({"below": {"trip_delay": "-100n"}}, "brownout run below: VLOGIC_OK falls at 1.9e-06 s, before VLOGIC"),
    ({"above": {"ok_low": 0}}, "brownout run above: VLOGIC_OK falls at 2.04e-06 s, but VLOGIC never falls"),
    ({"restart": {"ok_low": 0}}, "brownout run restart: VLOGIC_OK falls at 2.04e-06 s, but VLOGIC never falls"),
    ({"above": {"ok_low": 0, "ok_back": 0, "dip": 1.19}}, "brownout run above: VLOGIC_OK never rises again"),
    ({name: {"rel": 1.9} for name in BROWNOUTS}, "brownout run below: VLOGIC never rises through the release"),
])
def test_detector_that_does_not_trip_and_release_fails(tmp_path, capsys, changes, words):
    folder = brownout(tmp_path, changes)
    with pytest.raises(spice.SpiceError, match=words):
        stage.bench_figures("brownout", folder)
    main_fails("brownout", folder, capsys, words)


@pytest.mark.parametrize("returned", ["1.4", "1.5"])
def test_return_at_or_above_the_release_fails(brownout_folder, tmp_path, capsys, returned):
    copy_folder(brownout_folder, tmp_path, stage.BROWNOUT_PARAMS,
                lambda text: text.replace("return = 1.2", f"return = {returned}"))
    main_fails("brownout", tmp_path, capsys, "is not below its release")


def test_return_just_below_the_release_is_read(brownout_folder, tmp_path):
    copy_folder(brownout_folder, tmp_path, stage.BROWNOUT_PARAMS,
                lambda text: text.replace("return = 1.2", "return = 1.39"))
    found = stage.bench_figures("brownout", tmp_path)
    assert found.get("return_v") == pytest.approx([1.39], rel=REL)
    assert found.get("release_v") == pytest.approx([1.4], rel=REL)


# ---------------------------------------------------------------- missing and garbled input

def drop_last_column(text):
    return "".join(" ".join(line.split()[:-1]) + "\n" for line in text.splitlines())


def garble_line(text):
    lines = text.splitlines()
    words = lines[10].split()
    words[3] = "1.2.3"
    lines[10] = " ".join(words)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, change, words", [
    (stage.DRIVE_TABLE, None, "is missing"),
    (stage.DRIVE_PRE_TABLE, None, "is missing"),
    (stage.DRIVE_PARAMS, None, "is missing"),
    (stage.DRIVE_TABLE, lambda text: "", "is empty"),
    (stage.DRIVE_PARAMS, lambda text: "", "is empty"),
    (stage.DRIVE_TABLE, garble_line, "is not a number"),
    (stage.DRIVE_TABLE, drop_last_column, "has the columns"),
    (stage.DRIVE_PRE_TABLE, drop_last_column, "has the columns"),
    (stage.DRIVE_PARAMS, lambda text: text.replace("shift = ", "shift_s = "), "has no shift"),
    (stage.DRIVE_PARAMS, lambda text: text.replace("period = ", "period ", 1), "is not 'name = value'"),
    (stage.DRIVE_PARAMS, lambda text: text.replace("1E-06", "1E-0x6", 1), "is not a number"),
    (stage.DRIVE_PARAMS, lambda text: text + text.splitlines()[0] + "\n", "given twice"),
])
def test_garbled_drive_input_fails(drive_folder, tmp_path, capsys, name, change, words):
    for other in (stage.DRIVE_TABLE, stage.DRIVE_PRE_TABLE, stage.DRIVE_PARAMS):
        if other != name:
            shutil.copy(drive_folder / other, tmp_path / other)
        elif change is not None:
            (tmp_path / other).write_text(change((drive_folder / other).read_text()))
    with pytest.raises(spice.SpiceError, match=words):
        stage.bench_figures("drive", tmp_path)
    assert stage.main(["drive", "--folder", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("error:")


@pytest.mark.parametrize("name, change, words", [
    (stage.BURST_TABLES[2], None, "end_of_burst_3.data is missing"),
    (stage.BURST_TABLES[0], drop_last_column, "has the columns"),
    (stage.BURST_TABLES[3], garble_line, "is not a number"),
    (stage.BURST_PARAMS, None, "is missing"),
    (stage.BURST_PARAMS, lambda text: text.replace("en_fall_2 = ", "en_fall = "), "has no en_fall_2"),
    (stage.BURST_PARAMS, lambda text: text.replace("phase_4 = 0.375\n", ""), "has no phase_4"),
    (stage.BURST_PARAMS, lambda text: text.replace("period = 1E-06", "period = 1E-0x6"), "is not a number"),
])
def test_garbled_end_of_burst_input_fails(burst_folder, tmp_path, capsys, name, change, words):
    main_fails("end_of_burst", copy_folder(burst_folder, tmp_path, name, change), capsys, words)


@pytest.mark.parametrize("name, change, words", [
    ("brownout_deep.data", None, "brownout_deep.data is missing"),
    ("brownout_restart.data", drop_last_column, "has the columns"),
    ("brownout_above.data", garble_line, "is not a number"),
    (stage.BROWNOUT_PARAMS, None, "is missing"),
    (stage.BROWNOUT_PARAMS, lambda text: text.replace("release = ", "released = "), "has no release"),
    (stage.BROWNOUT_PARAMS, lambda text: text.replace("return = ", "return "), "is not 'name = value'"),
])
def test_garbled_brownout_input_fails(brownout_folder, tmp_path, capsys, name, change, words):
    main_fails("brownout", copy_folder(brownout_folder, tmp_path, name, change), capsys, words)


@pytest.mark.parametrize("bench", ["drive", "overlap", "standby", "sequencing", "end_of_burst", "brownout"])
def test_empty_folder_fails(tmp_path, capsys, bench):
    main_fails(bench, tmp_path, capsys, "is missing")


# ---------------------------------------------------------------- command line

def test_main_prints_every_figure(drive_folder, capsys):
    assert stage.main(["drive", "--folder", str(drive_folder)]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if not line.startswith("note:"):
            name, value = line.split(" = ")
            printed.setdefault(name, []).append(float(value))
    assert len(printed["gate_edge_pct"]) == 2 * len(EDGES_NS)
    assert len(printed["gate_edge_ns"]) == 2 * len(EDGES_NS)
    assert len(printed["turn_on_vds_v"]) == 4
    assert printed["efficiency_pct"] == pytest.approx([100 * LOAD_UJ / (SUPPLY_UJ - STORED_UJ)], rel=REL)


def test_main_reads_the_signoff_folder(overlap_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(overlap_folder))
    assert stage.main(["overlap"]) == 0
    assert "dead_time_ns = 10" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert stage.main(["overlap"]) == 2
    assert "give --folder" in capsys.readouterr().err
