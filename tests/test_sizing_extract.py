# ============================================================================
# test_sizing_extract.py     unit-finger extraction of the switch devices
# ============================================================================

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from gainbridge import spice
from gainbridge.sizing import extract, second_source

CASES  = Path("tests/cases/sizing_extract")
LIMITS = "signoff/bridge.limits.toml"
PARAMS = "cells/switches/params.toml"
UNITS  = "cells/switches/unit_finger.toml"

SWEEP = np.round(np.arange(1001) * 0.005, 9)


def synthetic_current(kprime=200e-6, theta1=0.4, theta2=0.01, vt=0.9, ratio=80.0, vds=0.05):
    x = np.clip(SWEEP - vt, 0, None)
    return np.where(x > 0, extract.drain_current(x, kprime, theta1, theta2, ratio, vds), 1e-12)


def weak_to_strong(floor, peak=25.0, knee=0.3, fall=0.4):
    """Currents whose g_m/I_D is peak up to knee, then falls exponentially towards floor x peak."""
    past = np.clip(SWEEP - knee, 0, None)
    log_current = peak * (np.minimum(SWEEP, knee) + floor * past + (1 - floor) * fall * (1 - np.exp(-past / fall)))
    return np.exp(log_current - 30)


def crossing(floor, knee=0.3, fall=0.4):
    return knee + fall * math.log((1 - floor) / (0.53 - floor))


# ---------------------------------------------------------------- threshold

@pytest.mark.parametrize("floor", [0.2, 0.52])
def test_threshold_at_the_53_percent_crossing(floor):
    assert extract.threshold(SWEEP, weak_to_strong(floor)) == pytest.approx(crossing(floor), abs=1e-3)


def test_curve_that_stays_above_53_percent_fails():
    with pytest.raises(extract.ExtractError, match="never falls to 53%"):
        extract.threshold(SWEEP, weak_to_strong(0.54))


@pytest.mark.parametrize("change, words", [
    (lambda v, i: (v, np.where(v == 1.0, 0.0, i)), "not positive"),
    (lambda v, i: (v, np.where(v == 1.0, -1e-9, i)), "not positive"),
    (lambda v, i: (v, np.where(v == 1.0, np.nan, i)), "finite"),
    (lambda v, i: (v, i[:-1]), "matching"),
    (lambda v, i: (v[::-1], i), "does not rise"),
    (lambda v, i: (v[:2], i[:2]), "at least 3"),
])
def test_garbled_sweep_fails(change, words):
    vgs, current = change(SWEEP, weak_to_strong(0.2))
    with pytest.raises(extract.ExtractError, match=words):
        extract.threshold(vgs, current)


# ---------------------------------------------------------------- equation 7.1

def test_fit_recovers_known_parameters():
    fitted = extract.fit(SWEEP, synthetic_current(), 0.9, 80.0)
    assert fitted.kprime == pytest.approx(200e-6, rel=0.01)
    assert fitted.theta1 == pytest.approx(0.4, rel=0.01)
    assert fitted.theta2 == pytest.approx(0.01, rel=0.01)
    assert fitted.error_pct < 1e-6


def test_fit_with_noise_stays_close():
    noise = 1 + 1e-3 * np.random.default_rng(0).standard_normal(len(SWEEP))
    fitted = extract.fit(SWEEP, synthetic_current() * noise, 0.9, 80.0)
    assert fitted.kprime == pytest.approx(200e-6, rel=1e-3)
    assert fitted.theta1 == pytest.approx(0.4, rel=5e-3)
    assert fitted.theta2 == pytest.approx(0.01, rel=0.03)
    assert 0.1 < fitted.error_pct < 0.6


def test_point_picking_gives_the_hand_values():
    overdrives = extract.picking_points(0.9, 5.0)
    assert overdrives == pytest.approx((0.5, 2.3, 4.1))
    picked = extract.point_picking(SWEEP, synthetic_current(), 0.9, 80.0, overdrives)

    # 1 + 0.4x + 0.01x^2 is 1.2025, 1.9729 and 2.8081 at x = 0.5, 2.3 and 4.1 V
    # K' = 200u / 1.2025, theta1 = (1.9729/1.2025 - 1) / 2.3,
    # theta2 = (2.8081/1.2025 - 1 - 4.1 theta1) / 4.1^2
    assert picked.kprime == pytest.approx(166.3202e-6, rel=1e-5)
    assert picked.theta1 == pytest.approx(0.2785501, rel=1e-5)
    assert picked.theta2 == pytest.approx(0.01149095, rel=1e-5)


@pytest.mark.parametrize("vt, passes", [(4.405, True), (4.41, False)])
def test_fit_needs_twenty_points(vt, passes):
    current = synthetic_current(vt=vt)
    if passes:
        assert extract.fit(SWEEP, current, vt, 80.0).kprime == pytest.approx(200e-6, rel=0.01)
    else:
        with pytest.raises(extract.ExtractError, match="fewer than the 20"):
            extract.fit(SWEEP, current, vt, 80.0)


def test_fit_of_garbled_current_fails():
    current = synthetic_current()
    current[-5] = np.nan
    with pytest.raises(extract.ExtractError, match="not a positive number"):
        extract.fit(SWEEP, current, 0.9, 80.0)


# ---------------------------------------------------------------- resistance and ratios

def test_table_7_2_by_hand():
    # Table 7.2 gives 310.2 ohm only without the 0.5 of equation 4.22
    ohms = extract.unit_resistance(16.3e-6, 0.128, 3.885e-3, 3.22, 20.0, 50 / 1)
    assert ohms == pytest.approx(310.2, rel=0.005)


@pytest.mark.parametrize("vg, passes", [(0.9001, True), (0.9, False), (0.5, False)])
def test_resistance_needs_the_finger_on(vg, passes):
    if passes:
        assert extract.unit_resistance(200e-6, 0.4, 0.01, 0.9, vg, 80.0) > 0
    else:
        with pytest.raises(extract.ExtractError, match="not on"):
            extract.unit_resistance(200e-6, 0.4, 0.01, 0.9, vg, 80.0)


def unit(r_unit_ohm, cg_f, width_um=40.0):
    return extract.Unit(5.0, 27.0, width_um, 0.5, 0.9, 2e-4, 0.4, 0.01, 1.0, 1.6e-4, 0.3, 0.01, 10.0,
                        cg_f, cg_f, 16e-15, 30e-15, r_unit_ohm)


@pytest.mark.parametrize("first, second", [((50.0, 60e-15), (150.0, 55e-15)), ((150.0, 55e-15), (50.0, 60e-15))])
def test_width_ratios_in_both_orders(first, second):
    equal, least = extract.width_ratios(unit(*first), unit(*second))
    assert equal == pytest.approx(second[0] / first[0])
    assert least == pytest.approx(math.sqrt(second[0] * first[1] / (first[0] * second[1])))


def test_width_ratios_are_per_micrometre():
    equal, least = extract.width_ratios(unit(50.0, 60e-15), unit(75.0, 110e-15, width_um=80.0))
    assert equal == pytest.approx(3.0)
    assert least == pytest.approx(math.sqrt(3.0 * 1.5 / 1.375))


@pytest.mark.parametrize("resistance, capacitance", [(0.0, 55e-15), (150.0, -1e-15), (math.nan, 55e-15)])
def test_width_ratios_of_bad_figures_fail(resistance, capacitance):
    with pytest.raises(extract.ExtractError, match="no width ratio"):
        extract.width_ratios(unit(50.0, 60e-15), unit(resistance, capacitance))


# ---------------------------------------------------------------- one run

FIGURES = {"gate_tau_s": 6.5e-9, "gate_end_v": 5.0, "gate_charge_c": 3.3e-13, "drain_charge_c": 8e-14,
           "drain_charge_wide_c": 1.5e-13}


def test_glue_of_one_run():
    corner = spice.Corner("tt", "tt", 5.0, 27.0)
    finger = extract.read_fingers(PARAMS)["nfet"]
    vt = crossing(0.2)
    current = synthetic_current(vt=vt, ratio=finger.ratio)
    result = extract.analyse(finger, corner, SWEEP, weak_to_strong(0.2), current, FIGURES)
    assert result.vt == pytest.approx(vt, abs=1e-3)
    assert result.kprime == pytest.approx(200e-6, rel=0.01)
    assert (result.cg_tau_f, result.cg_f, result.cd_f, result.cd_wide_f) == pytest.approx((65e-15, 66e-15, 16e-15, 30e-15))
    assert result.r_unit_ohm == pytest.approx((1 + 0.4 * (5 - vt) + 0.01 * (5 - vt) ** 2) / (200e-6 * 80 * (5 - vt)), rel=0.01)


@pytest.mark.parametrize("change, words", [
    ({"gate_charge_c": None}, "no gate_charge_c"),
    ({"drain_charge_c": 0.0}, "must be positive"),
    ({"drain_charge_wide_c": None}, "no drain_charge_wide_c"),
    ({"drain_charge_wide_c": -1e-15}, "must be positive"),
    ({"gate_tau_s": -1e-9}, "must be positive"),
    ({"gate_end_v": 4.994}, "not settled"),
])
def test_bad_charge_figures_fail(change, words):
    figures = {name: value for name, value in (FIGURES | change).items() if value is not None}
    with pytest.raises(spice.SpiceError, match=words):
        extract.charges(figures, 5.0)


def test_charge_settling_edge():
    assert extract.charges(FIGURES | {"gate_end_v": 4.996}, 5.0)[0] == pytest.approx(65e-15)


@pytest.mark.parametrize("name, words", [
    ("sweep_empty.data", "does not start with the columns"),
    ("sweep_header.data", "does not start with the columns"),
    ("sweep_garbled.data", "not a number"),
    ("sweep_nan.data", "finite"),
    ("sweep_missing_value.data", "has 2 values"),
    ("sweep_short.data", "has 4 rows, not the 5"),
    ("sweep_off_grid.data", "steps"),
    ("no_such.data", "missing"),
])
def test_garbled_sweep_table_fails(name, words):
    with pytest.raises(spice.SpiceError, match=words):
        extract.read_sweep(CASES / name, 0.02)


def test_good_sweep_table():
    vgs, low, fit = extract.read_sweep(CASES / "sweep_good.data", 0.02)
    assert vgs == pytest.approx([0, 0.005, 0.01, 0.015, 0.02])
    assert fit == pytest.approx(2 * low)


@pytest.fixture
def replay(monkeypatch):
    monkeypatch.setenv("PATH", str((CASES / "fake_ngspice").resolve()) + os.pathsep + os.environ["PATH"])

    def run(log, sweep, folder):
        monkeypatch.setenv("SIZING_CASE_LOG", str((CASES / log).resolve()))
        monkeypatch.setenv("SIZING_CASE_SWEEP", str((CASES / sweep).resolve()) if sweep else "")
        corner = spice.read_corners(LIMITS)["tt"]
        return extract.measure(extract.read_fingers(PARAMS)["nfet"], corner, folder)
    return run


@pytest.mark.parametrize("log, sweep, words", [
    ("log_empty.txt", "sweep_good.data", "rusage all"),
    ("log_garbled.txt", "sweep_good.data", "not a number"),
    ("log_good.txt", None, "missing"),
    ("log_good.txt", "sweep_empty.data", "columns"),
    ("log_good.txt", "sweep_good.data", "not the 1001"),
])
def test_garbled_ngspice_output_fails(replay, tmp_path, log, sweep, words):
    with pytest.raises(spice.SpiceError, match=words):
        replay(log, sweep, tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    corner = spice.read_corners(LIMITS)["tt"]
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        extract.measure(extract.read_fingers(PARAMS)["nfet"], corner, tmp_path / "run")


def test_missing_ngspice_writes_no_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "unit_finger.toml"
    status = extract.main(["--limits", LIMITS, "--params", PARAMS, "--folder", str(tmp_path / "runs"),
                           "--out", str(out), "--jobs", "2"])
    assert status == 2 and not out.exists()
    assert "ngspice is not on PATH" in capsys.readouterr().err


# ---------------------------------------------------------------- parameter file

def test_fingers_of_the_parameter_file():
    fingers = extract.read_fingers(PARAMS)
    assert fingers["nfet"].device == "nfet_g5v0d10v5" and fingers["pfet"].device == "pfet_g5v0d10v5"
    assert (fingers["nfet"].width_um, fingers["nfet"].length_um) == (40.0, 0.5)
    assert fingers["pfet"].param_line("pfet") == \
        ".param pfet_w=40 pfet_l=0.5 pfet_ad=6.8 pfet_as=6.8 pfet_pd=40.34 pfet_ps=40.34"

    # two spread contact columns widen the stripe from 0.34 um to 0.685 um
    assert fingers["pfet"].wide_line() == ".param wide_ad=13.7 wide_as=13.7 wide_pd=40.685 wide_ps=40.685"


@pytest.mark.parametrize("name, words", [
    ("params_nokit.toml", "nokit"),
    ("params_swapped.toml", "no nfet"),
    ("params_no_switch_p.toml", r"no \[switch_p\]"),
    ("params_garbled_width.toml", "finger width"),
    ("no_such.toml", "missing"),
])
def test_bad_parameter_file_fails(name, words):
    with pytest.raises(extract.ExtractError, match=words):
        extract.read_fingers(CASES / name)


# ---------------------------------------------------------------- unit-finger table

def test_table_round_trip(tmp_path):
    units = extract.read_units(CASES / "units_good.toml", corners=["tt"])
    path = tmp_path / "units.toml"
    extract.write_units(path, units, "hand")
    assert path.read_text().startswith("# generated by hand\n")
    again = extract.read_units(path)
    assert again["tt"].pfet.r_unit_ohm == pytest.approx(126.2)
    assert again["tt"].ratio_least_loss == pytest.approx(1.80)
    assert again["tt"].nfet.cg_tau_f == pytest.approx(65e-15)


@pytest.mark.parametrize("name, corners, words", [
    ("no_such.toml", (), "missing"),
    ("units_missing_key.toml", (), "tt.pfet has no cd_f"),
    ("units_not_a_number.toml", (), "tt.nfet.vt is '0.92', not a number"),
    ("units_missing_device.toml", (), r"no \[tt.pfet\]"),
    ("units_good.toml", ("tt", "ss_hot"), "no corner ss_hot"),
    ("params_nokit.toml", (), "holds no corner|no \\[switch_n.nfet\\]"),
])
def test_bad_unit_table_fails(name, corners, words):
    with pytest.raises(extract.ExtractError, match=words):
        extract.read_units(CASES / name, corners)


def test_committed_table_matches_its_inputs():
    units = extract.read_units(UNITS, corners=spice.read_corners(LIMITS))
    fingers = extract.read_fingers(PARAMS)
    for name, corner in spice.read_corners(LIMITS).items():
        for kind in ("nfet", "pfet"):
            found = getattr(units[name], kind)
            assert (found.vdd, found.temp) == (corner.vdd, corner.temp)
            assert (found.width_um, found.length_um) == (fingers[kind].width_um, fingers[kind].length_um)


# ---------------------------------------------------------------- second source

@pytest.fixture(scope="module")
def array_runs(tmp_path_factory):
    corners = spice.read_corners(LIMITS)
    units = extract.read_units(UNITS)
    folder = tmp_path_factory.mktemp("ron_array")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(second_source.on_resistance, corners[name], units, folder / name)
                   for name in ("tt", "ss_hot")}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_on_resistance_of_1000_um_against_the_model(array_runs, corner, kind):
    simulated, model = array_runs[corner][kind]
    assert model == pytest.approx(getattr(extract.read_units(UNITS)[corner], kind).r_unit_ohm / 25)
    assert simulated == pytest.approx(model, rel=0.05)