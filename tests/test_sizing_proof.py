# ============================================================================
# test_sizing_proof.py     finger-count sweep, its measurements and verdict
# ============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import run_changed
from gainbridge import spice
from gainbridge.sizing import inputs, proof

SWEEP_CASE = Path("tests/cases/sweep_measure/synthetic.sp")
TURN_ON_CASE = "tests/cases/turn_on/delayed.sp"
HAND = 100 * 0.80 / (1.00 + 0.20 - 0.08)


def run_sweep_case(tmp_path, tt, **changes):
    return run_changed(SWEEP_CASE, tmp_path, tt, **changes)


# ---------------------------------------------------------------- efficiency with gate energy

def test_efficiency_with_gates_matches_hand_values(tmp_path, tt):
    figures = run_sweep_case(tmp_path, tt).figures
    assert figures["efficiency_gates_pct"] == pytest.approx(HAND, rel=0.005)
    assert figures["gate_power_mw"] == pytest.approx(50.0, rel=0.005)


def test_doubled_gate_energy_moves_the_figure(tmp_path, tt):
    figures = run_sweep_case(tmp_path, tt, gate_r=250).figures
    assert figures["gate_power_mw"] == pytest.approx(100.0, rel=0.005)
    assert figures["efficiency_gates_pct"] == pytest.approx(100 * 0.80 / (1.00 + 0.40 - 0.08), rel=0.005)


def test_unsettled_window_withholds_the_figure(tmp_path, tt):
    figures = run_sweep_case(tmp_path, tt, decay=2758.0).figures
    assert figures["settle_pct"] > 0.5
    assert "efficiency_gates_pct" not in figures
    point = proof.Point(proof.Case("A", None, "tt", 10), 18, 97.0, figures)
    with pytest.raises(proof.ProofError, match="did not settle"):
        point.efficiency_pct


# ---------------------------------------------------------------- turn-on voltage

@pytest.mark.parametrize("low_a, passes", [(0.99, True), (1.01, False)])
def test_turn_on_read_at_the_edges_ten_percent_point(tmp_path, low_a, passes):
    figures = spice.run(TURN_ON_CASE, tmp_path / "run", None, lines=[f".param low_a={low_a}"]).figures
    assert figures == pytest.approx({"vds_high_a": 0.3, "vds_low_b": 0.2, "vds_high_b": 0.1, "vds_low_a": low_a},
                                    abs=1e-6)
    point = proof.Point(proof.Case("A", None, "tt", 10), 18, 97.0, figures)
    assert point.turn_on_vds == pytest.approx(low_a)
    assert (point.turn_on_vds <= proof.TURN_ON_LIMIT_V) is passes


@pytest.mark.parametrize("first, second", [(0.4, -0.7), (-0.7, 0.4)])
def test_turn_on_worst_in_both_orders(first, second):
    figures = {"vds_high_a": first, "vds_low_b": second, "vds_high_b": 0.1, "vds_low_a": 0.2}
    assert proof.Point(proof.Case("A", None, "tt", 10), 18, 97.0, figures).turn_on_vds == pytest.approx(0.7)


def test_missing_turn_on_figure_fails():
    point = proof.Point(proof.Case("A", None, "tt", 10), 18, 97.0, {"vds_high_a": 0.1})
    with pytest.raises(proof.ProofError, match="vds_low_a"):
        point.turn_on_vds


# ---------------------------------------------------------------- sweep and verdict

@pytest.mark.parametrize("left, right", [(97.0, 97.2), (97.2, 97.0)])
def test_best_with_unequal_values_in_both_orders(left, right):
    assert proof.best({10: left, 20: 97.5, 30: right}) == 20
    assert proof.best({10: left, 20: right}) == (10 if left > right else 20)
    assert proof.best({20: 97.5, 10: 97.5}) == 10


def peaked(top):
    return lambda fingers: 98 - 2 * math.log(fingers / top) ** 2


def evaluator(function, calls):
    def evaluate(counts):
        calls.append(sorted(counts))
        return {count: function(count) for count in counts}
    return evaluate


def test_sweep_refines_until_neighbours_are_close():
    efficiencies = proof.sweep(evaluator(peaked(300), []), 260)
    top = proof.best(efficiencies)
    counts = sorted(efficiencies)
    index = counts.index(top)
    for neighbour in (counts[index - 1], counts[index + 1]):
        assert abs(efficiencies[neighbour] - efficiencies[top]) <= proof.NEIGHBOUR_PT or abs(neighbour - top) <= 1
    assert len(efficiencies) >= 9


def test_sweep_widens_past_an_edge():
    calls = []
    efficiencies = proof.sweep(evaluator(peaked(1500), calls), 200)
    assert max(efficiencies) > 4 * 200
    assert 0 < sorted(efficiencies).index(proof.best(efficiencies)) < len(efficiencies) - 1


def test_sweep_says_when_the_best_stays_on_the_edge():
    with pytest.raises(proof.ProofError, match="edge"):
        proof.sweep(evaluator(lambda fingers: fingers, []), 200)


@pytest.mark.parametrize("tool, passes", [(268, True), (190, False)])
def test_verdict_limit(tool, passes):
    efficiencies = {190: 97.1, 268: 98.19, 379: 98.2}
    result = proof.verdict(efficiencies, tool)
    assert result.best_fingers == 379
    assert result.passes is passes


def test_verdict_just_past_one_point():
    assert proof.verdict({100: 97.0, 200: 98.0}, 100).passes
    assert not proof.verdict({100: 97.0, 200: 98.001}, 100).passes


def test_verdict_needs_the_tools_count():
    with pytest.raises(proof.ProofError, match="tool's count"):
        proof.verdict({100: 97.0, 200: 98.0}, 150)


# ---------------------------------------------------------------- command line

def test_short_proof_on_transducer_a(tmp_path, capsys):
    status = proof.main(["--load", "A", "--short", "--folder", str(tmp_path)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["gap_pt"]) <= proof.GAP_PT
    assert status == 0


@pytest.mark.parametrize("arguments", [
    ["--load", "Z"],
    ["--c0", "664e-12", "--cs", "154e-12", "--ls", "164.3e-6"],
    ["--load", "A", "--rs", "42.1"],
    ["--c0", "664p", "--cs", "154e-12", "--ls", "164.3e-6", "--rs", "42.1"],
])
def test_bad_input_exits_2(arguments, capsys):
    try:
        status = proof.main(arguments)
    except SystemExit as stopped:
        status = stopped.code
    assert status == 2


def test_missing_ngspice_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert proof.main(["--load", "A", "--short", "--folder", str(tmp_path / "runs")]) == 2
    assert "ngspice" in capsys.readouterr().err


# ---------------------------------------------------------------- the block's count on the proof's command line

def proof_recipe(params):
    """The recipe of make proof as make would run it with another parameter file, nothing run."""
    done = subprocess.run(["make", "--no-print-directory", "-n", "proof", f"PARAMS={params}", f"PY={sys.executable}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_the_proof_takes_the_count_of_a_copied_parameter_file(tmp_path):
    text = Path(inputs.PARAMS).read_text()
    changed, count = re.subn(r"(?m)^(fingers\s*=\s*)114\b", r"\g<1>57", text, count=1)
    assert count == 1, "switch_n no longer has 114 fingers in the parameter file"
    (tmp_path / "params.toml").write_text(changed)
    recipe = proof_recipe(tmp_path / "params.toml")
    assert "--per-finger 57" in recipe and "--per-finger 114" not in recipe
    assert "--per-finger 114" in proof_recipe(inputs.PARAMS)


def test_a_garbled_parameter_file_gives_no_count(tmp_path, capsys):
    (tmp_path / "params.toml").write_text(Path(inputs.PARAMS).read_text().replace("fingers         = 114",
                                                                                 "fingers         = many"))
    assert inputs.main(["switch_n", "--params", str(tmp_path / "params.toml")]) == 2
    assert capsys.readouterr().out == ""
    assert '"" ||' in proof_recipe(tmp_path / "params.toml")


# ---------------------------------------------------------------- switches with the layout's resistance

GEOMETRY = (("nfet_g5v0d10v5", 40.0, 0.5, 2), ("pfet_g5v0d10v5", 40.0, 0.5, 2))


def test_layout_resistance_sits_at_each_drain():
    lines = proof.switch_lines(GEOMETRY, 4, 7, True, (0.05, 0.08))
    assert "rpa pa a 0.08" in lines and "rnb nb b 0.05" in lines
    assert any(line.startswith("xpa pa gpa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=280 ") for line in lines)
    assert any(line.startswith("xna na gna 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 ") for line in lines)
    per_finger = proof.switch_lines(GEOMETRY, 4, 7, False, (0.05, 0.08))
    assert sum(line.startswith("xnb_") and " nb gnb 0 0 " in line for line in per_finger) == 4


def test_no_layout_resistance_leaves_the_drains_on_the_outputs():
    lines = proof.switch_lines(GEOMETRY, 4, 7, True)
    assert not any(line.startswith("r") for line in lines)
    assert any(line.startswith("xna a gna 0 0 ") for line in lines)


def test_cells_drawn_with_other_columns_than_the_tools_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(proof, "geometry_of", lambda *arguments: tuple((*each[:3], 3) for each in GEOMETRY))
    assert proof.main(["--load", "A", "--short", "--folder", str(tmp_path)]) == 2
    assert "contact column" in capsys.readouterr().err
