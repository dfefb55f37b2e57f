# ============================================================================
# test_sizing_tool.py     sizing command line and its second source
# ============================================================================

import pytest

from gainbridge import loads, spice
from gainbridge.sizing import __main__ as tool
from gainbridge.sizing import conduction, inputs, model, second_source
from gainbridge.sizing.extract import ExtractError, read_units

@pytest.fixture(scope="module")
def transducer_a():
    result, options = tool.sizing("A")
    return result, options


# ---------------------------------------------------------------- the tool

def test_block_meets_every_row_and_one_finger_less_misses_one(transducer_a):
    result, options = transducer_a
    corner, layout, chosen = options["corner"], options["layout"], result.chosen
    assert chosen is not None and result.block is chosen.block
    assert result.block.efficiency_pct >= result.maximum_pct - options["knee_points"]
    assert result.block.efficiency_pct >= options["floor_pct"]
    assert chosen.added.path_ohm <= layout.limit_ohm

    fingers = result.block.fingers - 1
    _, processes, ratio = inputs.setup()
    branch = inputs.branch_of(loads.resolve("A"))
    below = model.evaluator(branch, processes[chosen.columns][corner], ratio, options, chosen.columns, corner)(fingers)
    path = model.added(layout, fingers, model.pfet_fingers(fingers, ratio), chosen.columns).path_ohm
    assert (below.efficiency_pct < result.maximum_pct - options["knee_points"]
            or below.efficiency_pct < options["floor_pct"] or path > layout.limit_ohm)
    assert result.half.fingers == result.block.fingers // 2
    assert result.half.efficiency_pct < result.block.efficiency_pct


def test_every_column_count_is_tried(transducer_a):
    result, options = transducer_a
    assert sorted(result.candidates) == sorted(options["layout"].metal_ohm)
    others = [found for found in result.candidates.values() if found.meets and found is not result.chosen]
    assert all(found.area_um2 >= result.chosen.area_um2 for found in others)


def test_command_line_prints_the_sizes(capsys):
    assert tool.main(["--load", "D"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {"pfet_ratio", "optimum_fingers_tt", "optimum_fingers_ss_hot", "block_fingers", "contact_columns",
            "block_path_ohm", "columns_1_fingers", "columns_2_fingers", "half_efficiency_ss_hot_pct"} <= set(lines)
    assert int(lines["half_fingers"]) == int(lines["block_fingers"]) // 2


@pytest.mark.parametrize("arguments, words", [
    (["--load", "Z"], "no load"),
    (["--load", "A", "--units", "absent.toml"], "missing"),
    (["--load", "A", "--settings", "absent.toml"], "missing"),
])
def test_command_line_bad_input_fails(arguments, words, capsys):
    assert tool.main(arguments) == 2
    assert words in capsys.readouterr().err


def test_path_row_out_of_reach_exits_1(tmp_path, capsys):
    settings = tmp_path / "sizing.toml"
    settings.write_text(open(inputs.SETTINGS).read().replace("limit_ohm   = 0.15", "limit_ohm   = 0.05"))
    assert tool.main(["--load", "A", "--settings", str(settings)]) == 1
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.splitlines())
    assert lines["contact_columns"] == "none"
    assert lines["columns_1_path_fingers"] == "none" and lines["columns_2_path_fingers"] == "none"
    assert "path row" in captured.err


def test_garbled_units_fail(tmp_path, capsys):
    garbled = tmp_path / "unit_finger.toml"
    garbled.write_text(open(inputs.UNITS).read().replace("r_unit_ohm       = 44.485", "r_unit_ohm       = \"x\""))
    assert tool.main(["--load", "A", "--units", str(garbled)]) == 2
    assert "not a number" in capsys.readouterr().err


# ---------------------------------------------------------------- conduction loss against ngspice

def test_conduction_loss_against_the_kit_device_bridge(tmp_path):
    corner = spice.read_corners("signoff/bridge.limits.toml")["tt"]
    found = conduction.compare("A", corner, 25, tmp_path / "run")
    assert found.pfet_fingers == 45
    assert abs(found.error_pct) < 10


def test_on_resistance_figures_must_be_printed(tmp_path, monkeypatch):
    monkeypatch.setattr(second_source.spice, "run", lambda *arguments, **options: spice.Run(tmp_path, {"nfet_ron_ohm": 1.8}))
    corner = spice.read_corners("signoff/bridge.limits.toml")["tt"]
    with pytest.raises(spice.SpiceError, match="pfet_ron_ohm"):
        second_source.on_resistance(corner, read_units(inputs.UNITS), tmp_path)


def test_conduction_figures_must_all_be_printed():
    with pytest.raises(spice.SpiceError, match="irms_low_b"):
        conduction.simulated_loss({"irms_high_a": 0.05, "irms_high_b": 0.05, "irms_low_a": 0.05}, 1.0, 2.0)


def test_simulated_loss_by_hand():
    currents = {"irms_high_a": 0.05, "irms_high_b": 0.06, "irms_low_a": 0.07, "irms_low_b": 0.08}
    by_hand = (0.05 ** 2 + 0.06 ** 2) * 2.0 + (0.07 ** 2 + 0.08 ** 2) * 1.0
    assert conduction.simulated_loss(currents, 1.0, 2.0) == pytest.approx(by_hand)


def test_switch_currents_are_printed(tmp_path, capsys):
    assert conduction.main(["--corner", "tt", "--fingers", "25", "--folder", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {f"{kind}_{name}_ma" for kind in ("iavg", "irms") for name in conduction.SWITCHES}

    # a half-sine lobe's RMS lies above its mean
    assert float(lines["irms_low_a_ma"]) > float(lines["iavg_low_a_ma"]) > 0


def test_switch_currents_of_an_unknown_corner_fail(tmp_path, capsys):
    assert conduction.main(["--corner", "nokit", "--fingers", "25", "--folder", str(tmp_path)]) == 2
    assert "no corner" in capsys.readouterr().err


# ---------------------------------------------------------------- model inputs

def test_two_columns_take_the_wide_drain_charge():
    units = read_units(inputs.UNITS)
    for columns, name in ((1, "cd_f"), (2, "cd_wide_f")):
        process = inputs.processes(units, columns)["tt"]
        assert process.nfet.cd_f == getattr(units["tt"].nfet, name)
        assert process.pfet.cd_f == getattr(units["tt"].pfet, name)
    assert units["tt"].nfet.cd_wide_f > units["tt"].nfet.cd_f


def test_geometry_of_the_cells_and_a_garbled_file(tmp_path):
    geometry = inputs.geometry_of()
    assert [each[0] for each in geometry] == ["nfet_g5v0d10v5", "pfet_g5v0d10v5"]
    assert all(each[3] in (1, 2) for each in geometry)
    garbled = tmp_path / "params.toml"
    garbled.write_text(open(inputs.PARAMS).read().replace("contact_columns = 2", "contact_columns = 3", 1))
    with pytest.raises(ExtractError, match="contact_columns must be one of"):
        inputs.geometry_of(garbled)
