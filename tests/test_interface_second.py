# ============================================================================
# test_interface_second.py     release and bias against second simulations
# ============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gainbridge import interface, spice, waveform

DETECTOR = Path("build/spice/vlogic_detector.spice")
RAMP = Path("build/benches/interface_ramp.spice")
BYPASS = re.compile(r"^(X\S+ s\d+ )hy( VDD VDD sky130_fd_pr__pfet_g5v0d10v5 )", re.M)


@pytest.fixture(scope="module")
def netlists():
    subprocess.run(["make", "--no-print-directory", str(DETECTOR), str(RAMP)], check=True, capture_output=True)
    return DETECTOR, RAMP


@pytest.fixture(scope="module")
def ramp(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp")
    corner = spice.read_corners("signoff/bridge.limits.toml")["tt"]
    spice.run(netlists[1], folder, corner, options="klu")
    return interface.ramp_figures(waveform.read_table(folder / interface.RAMP_TABLE, interface.RAMP_COLUMNS))


def open_loop(text):
    """The detector with its hysteresis switch driven from a port instead of the first inverter."""
    found = BYPASS.findall(text)
    assert len(found) == 1, "the detector no longer has exactly one bypass pfet driven by hy"
    text = BYPASS.sub(r"\1hold\2", text)
    head = ".subckt vlogic_detector VLOGIC OK VDD VSS"
    assert head in text, "the detector's ports have changed"
    return text.replace(head, ".subckt detector_open VLOGIC OK VDD VSS hold")


def dc_threshold(folder, corner, detector, hold):
    """VLOGIC at which the first inverter's output crosses half of VDD, with the switch held."""
    deck = folder / f"dc_{hold}.sp"
    deck.write_text("\n".join([
        "* detector swept at DC with its hysteresis loop opened",
        open_loop(detector.read_text()),
        "vvdd VDD 0 {vdd}",
        "vvlogic VLOGIC 0 0",
        f"vhold hold 0 {{{hold}}}",
        "xdet VLOGIC OK VDD 0 hold detector_open",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc vvlogic 0.6 1.8 0.5m",
        "wrdata sweep.data v(xdet.hy)",
        "rusage all",
        ".endc"]) + "\n")
    run = folder / f"run_{hold}"
    spice.run(deck, run, corner, options="klu")
    lines = (run / "sweep.data").read_text().split("\n")
    table = np.loadtxt(lines[1:])
    found = waveform.crossings(table[:, 0], table[:, 1], corner.vdd / 2, "rise")
    assert len(found) == 1
    return found[0]


# The two thresholds lie about 70 mV apart at tt, so 10 mV catches a swap.
def test_release_and_return_match_a_dc_sweep(tmp_path, tt, netlists, ramp):
    release = dc_threshold(tmp_path, tt, netlists[0], "0")
    returned = dc_threshold(tmp_path, tt, netlists[0], "vdd")
    assert release - returned > 0.04
    for value in ramp.get("release_v"):
        assert value == pytest.approx(release, abs=0.01)
    assert ramp.get("return_v")[0] == pytest.approx(returned, abs=0.01)


def test_bias_matches_the_detector_alone(tmp_path, tt, netlists, ramp):
    detector = netlists[0]
    deck = tmp_path / "op.sp"
    deck.write_text("\n".join([
        "* detector alone at the corner's VLOGIC",
        detector.read_text(),
        "vvdd VDD 0 {vdd}",
        "vvlogic VLOGIC 0 {vlogic}",
        "xdet VLOGIC OK VDD 0 vlogic_detector",
        ".control",
        "op",
        "let supply = -i(vvdd)",
        'echo "detector_ua = $&supply"',
        "rusage all",
        ".endc"]) + "\n")
    alone = spice.run(deck, tmp_path / "op", tt, options="klu").figures["detector_ua"] * 1e6
    assert 0.05 < alone < 0.5
    assert ramp.get("bias_ua")[0] == pytest.approx(alone, rel=0.05)


# ---------------------------------------------------------------- overwrite

def test_overwrite_lies_just_above_a_dc_sweep_from_the_stale_state(tmp_path, tt, ramp):
    # The sweep starts from nb high with the input asking for nb low, and each point starts from the last,
    # so OUT rises where the stale state stops being a solution.
    subprocess.run(["make", "--no-print-directory", "build/spice/level_shifter.spice",
                    "build/spice/input_stage.spice"], check=True, capture_output=True)
    deck = tmp_path / "latch.sp"
    deck.write_text("\n".join([
        "* level shifter swept at DC from a stale state",
        Path("build/spice/level_shifter.spice").read_text(),
        Path("build/spice/input_stage.spice").read_text(),
        "vvdd VDD 0 {vdd}",
        "vvlogic VLOGIC 0 0.4",
        "xin VLOGIC t c VLOGIC 0 input_stage",
        "xls t c OUT OUTB VDD 0 level_shifter",
        ".nodeset v(xls.nb)={vdd} v(xls.n)=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc vvlogic 0.4 1.8 0.5m",
        "wrdata sweep.data v(out)",
        "rusage all",
        ".endc"]) + "\n")
    spice.run(deck, tmp_path / "run", tt, options="klu")
    table = np.loadtxt((tmp_path / "run" / "sweep.data").read_text().split("\n")[1:])
    assert table[0, 1] < tt.vdd / 2, "the sweep did not start from the stale state"
    found = waveform.crossings(table[:, 0], table[:, 1], tt.vdd / 2, "rise")
    assert len(found) == 1

    # The second ramp asks EN, held low, to go high: the fourth overwrite printed. Near its flip the input
    # stage and the pull-down work in weak inversion and lag the 500 us ramp, which reads about 50 mV above
    # the DC point at tt, so the ramp may lie above the sweep but not below it.
    overwrite = ramp.get("overwrite_v")[3]
    assert found[0] - 0.005 <= overwrite <= found[0] + 0.06


# ---------------------------------------------------------------- shifter edges

def test_shifter_figures_match_ngspice_measures(tmp_path, tt):
    # ngspice's own measures on the same run; PHA_H's rise and fall differ by more than 2x in delay
    subprocess.run(["make", "--no-print-directory", "build/benches/interface_shifter.spice"], check=True,
                   capture_output=True)
    measures = "\n".join([
        "meas tran rise_delay trig v(pha) val={half_vlogic} rise=1 targ v(pha_h) val={half_vdd} rise=1",
        "meas tran fall_delay trig v(pha) val={half_vlogic} fall=1 targ v(pha_h) val={half_vdd} fall=1",
        "meas tran rise_edge trig v(pha_h) val={low} rise=1 targ v(pha_h) val={high} rise=1",
        "meas tran fall_edge trig v(pha_h) val={high} fall=1 targ v(pha_h) val={low} fall=1",
        "meas tran n_edge trig v(xdut.xls_pha.n) val={low} rise=1 targ v(xdut.xls_pha.n) val={high} rise=1",
        "meas tran nb_edge trig v(xdut.xls_pha.nb) val={high} fall=1 targ v(xdut.xls_pha.nb) val={low} fall=1",
        'echo "rise_delay_s = $&rise_delay"', 'echo "fall_delay_s = $&fall_delay"',
        'echo "rise_edge_s = $&rise_edge"', 'echo "fall_edge_s = $&fall_edge"',
        'echo "n_edge_s = $&n_edge"', 'echo "nb_edge_s = $&nb_edge"',
        "rusage all"]).format(half_vlogic=0.9, half_vdd=2.5, low=0.5, high=4.5)
    text = Path("build/benches/interface_shifter.spice").read_text()
    assert text.count("rusage all") == 1
    deck = tmp_path / "shifter.sp"
    deck.write_text(text.replace("rusage all", measures))
    run = spice.run(deck, tmp_path / "run", tt, options="klu")
    figures = interface.shifter_figures(waveform.read_table(tmp_path / "run" / interface.SHIFTER_TABLE,
                                                            interface.SHIFTER_COLUMNS), interface.on_time())

    # PHA's rise and fall are the third and fourth edges printed
    delays, edges = figures.get("delay_ns")[2:4], figures.get("edge_ns")[2:4]
    assert delays == pytest.approx([1e9 * run.figures["rise_delay_s"], 1e9 * run.figures["fall_delay_s"]], rel=0.02)
    assert edges == pytest.approx([1e9 * run.figures["rise_edge_s"], 1e9 * run.figures["fall_edge_s"]], rel=0.02)
    assert delays[1] > 1.5 * delays[0]

    # PHA's rise lifts the PHA shifter's latch node n through its pfet and pulls nb down through M3, the fifth
    # and sixth latch edges printed; the pfet's edge is more than twice the nfet's
    latches = figures.get("latch_edge_ns")[4:6]
    assert latches == pytest.approx([1e9 * run.figures["n_edge_s"], 1e9 * run.figures["nb_edge_s"]], rel=0.02)
    assert latches[0] > 2 * latches[1]
