# ============================================================================
# test_spice.py     ngspice runner and log parser
# ============================================================================

import pytest

from gainbridge import spice

USAGE = "Transient analysis time = 1.5\nCircuit Equations = 12\nTransient timepoints = 300\n"


# ---------------------------------------------------------------- parser

def test_figures_notes_and_usage():
    result = spice.parse("efficiency_pct = 97.5\nnote: one remark\nmeas = 1 from= 0 to= 1\n" + USAGE)
    assert result.figures == {"efficiency_pct": 97.5}
    assert result.notes == ["one remark"]
    assert (result.transient_s, result.equations, result.timepoints) == (1.5, 12, 300)


@pytest.mark.parametrize("text, words", [
    ("efficiency_pct = 9x7\n" + USAGE, "not a number"),
    ("efficiency_pct = nan\n" + USAGE, "finite"),
    ("efficiency_pct = \n" + USAGE, "not a number"),
    ("a = 1\na = 2\n" + USAGE, "printed twice"),
    ("a = 1\n", "rusage all"),
    ("Error: unknown subckt: x1 a b sw\n" + USAGE, "errors"),
    ("doAnalyses: TRAN:  Timestep too small\n" + USAGE, "errors"),
    ("", "rusage all"),
])
def test_bad_logs_fail(text, words):
    with pytest.raises(spice.SpiceError, match=words):
        spice.parse(text)


# ---------------------------------------------------------------- corners and header

def test_corners_of_the_limits_file():
    corners = spice.read_corners("signoff/bridge.limits.toml")
    assert corners["ss_hot"] == spice.Corner("ss_hot", "ss", 4.5, 125.0, (("vlogic", 1.62),))
    assert corners["ff_cold"].temp == -40


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    ("[[corner]\nname = 'tt'", "cannot be read"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 5.0\n", "incomplete"),
    ("[[corner]]\nname = 'tt'\nprocess = 'nokit'\nvdd = 5.0\ntemp = 27\n", "unknown process"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
])
def test_bad_limits_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError, match=words):
        spice.read_corners(path)


def test_header_picks_the_mismatch_section(monkeypatch):
    corner = spice.Corner("tt", "tt", 5.0, 27.0, (("vlogic", 1.8),))
    assert " tt\n" in spice.header(corner) and ".option seed=1" in spice.header(corner)
    text = spice.header(corner, seed=3, options="klu")
    assert " tt_mm\n" in text and ".option seed=3 klu" in text and ".param vlogic=1.8" in text
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.header(corner)


# ---------------------------------------------------------------- runs

def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("r1 a 0 1\n.end\n")
    with pytest.raises(spice.SpiceError, match="title"):
        spice.compose(deck, spice.Corner("tt", "tt", 5.0, 27.0))


def test_missing_cell_netlist_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nr1 a 0 1\n.end\n")
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.compose(deck, spice.Corner("tt", "tt", 5.0, 27.0), [tmp_path / "switch_n.spice"])


def test_root_in_a_deck_is_the_project(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title $ROOT\n.include $ROOT/build/benches/point_a.inc\n.end\n")
    text = spice.compose(deck, None)
    assert f".include {spice.ROOT}/build/benches/point_a.inc" in text
    assert text.startswith("* title $ROOT\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nr1 a 0 1\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(deck, tmp_path / "run", spice.Corner("tt", "tt", 5.0, 27.0))


def test_a_small_deck_runs(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 10n\n.control\nrun\n"
                    "meas tran half find v(b) at=5n\necho \"half_v = $&half\"\nrusage all\n.endc\n.end\n")
    result = spice.run(deck, tmp_path / "run", spice.Corner("ss_hot", "ss", 4.5, 125.0))
    assert result.figures["half_v"] == pytest.approx(2.25)
    assert result.cpu_s > 0 and result.equations >= 3
    # ngspice's own transient clock is part of the process's CPU time
    assert 0 <= result.transient_s <= result.cpu_s


def test_ngspice_exit_code_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* broken\nv1 a 0 1\nr1 a 0 1\n.control\nop\nquit 3\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(deck, tmp_path / "run", spice.Corner("tt", "tt", 5.0, 27.0))
