# ============================================================================
# test_stage_parts.py     supply-group energies of the drive bench
# ============================================================================

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from gainbridge import spice, stage, stage_parts

DECK   = Path(stage_parts.DECK)
BRIDGE = Path("build/spice/bridge.spice")
BENCH  = Path("build/benches/stage_drive.spice")

# synthetic run: 1 us periods, window 4 us to 8 us
PERIOD    = 1e-6
STEP      = 1e-8
VDD       = 5.0
VLOGIC    = 1.8
CURRENTS  = {"switch": 0.1, "driver": 0.5e-3, "control": 10e-6, "interface": 2e-6, "vlogic": 1e-6}
RS        = 40.0
PEAK_A    = 0.15
CS        = 1e-10
PARAMS    = {"period": PERIOD, "on_time": 0.35e-6, "first_period": 5, "last_period": 8, "rs_load": RS,
             "ls_load": 1e-4, "cs_load": CS, "c0_load": 6e-10, "shift": 15e-9}

# Over the 4 us window each supply gives V I 4 us: switch 2000 nJ, driver 10 nJ, control 0.2 nJ, interface
# 0.04 nJ and VLOGIC 1.8 V x 1 uA x 4 us = 0.0072 nJ. The load takes 40 ohm x 0.15^2 / 2 x 4 us = 1800 nJ.
# v(s2) runs 2.5 V/us, so cs holds 1e-10 x (20^2 - 10^2) / 2 = 15 nJ more at the end; i(ls) and v(outa) - v(outb)
# are zero at both ends. Efficiency 1800 / (2010.2472 - 15) = 90.21442 %, switch loss 2000 - 1800 - 15 = 185 nJ.
SUPPLIED_NJ   = 2010.2472
LOAD_NJ       = 1800.0
STORED_NJ     = 15.0
EFFICIENCY    = 100 * 1800 / (2010.2472 - 15)
SWITCH_LOSS   = 185.0


def columns(switch_scale=1.0, driver_sign=1.0, last_scale=1.0):
    time = np.arange(0, 8.02e-6 + STEP / 2, STEP)
    ones = np.ones_like(time)
    current = dict(CURRENTS, switch=CURRENTS["switch"] * switch_scale, driver=CURRENTS["driver"] * driver_sign)
    load = PEAK_A * np.sin(2 * np.pi * time / PERIOD) * np.where(time > 7e-6, last_scale, 1.0)
    values = {"time": time}
    for group, voltage, name in stage_parts.GROUPS:
        values[voltage] = (VLOGIC if group == "vlogic" else VDD) * ones
        values[name] = -current[group] * ones
    values.update({"v(outa)": 0 * ones, "v(outb)": 0 * ones, "v(s2)": 2.5e6 * time, "v(x)": 0 * ones,
                   "i(ls)": load})
    return values


def write_run(folder, values=None, params=None):
    values = values or columns()
    names = ("time", *stage_parts.COLUMNS)
    rows = np.column_stack([values[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / stage_parts.TABLE).write_text("\n".join(lines) + "\n")
    text = "\n".join(f"{name} = {value:g}" for name, value in (params or PARAMS).items())
    (folder / stage_parts.PARAMS).write_text(text + "\n")
    return folder


def model(gate_w=2e-3, f_hz=1e6):
    return SimpleNamespace(gate_w=gate_w, chain_w=0.3 * gate_w, f_hz=f_hz, fixed_w=0.1e-3)


# ---------------------------------------------------------------- energies

def test_hand_values(tmp_path):
    parts = stage_parts.read_run(write_run(tmp_path))
    assert 1e9 * parts.supplied == pytest.approx(SUPPLIED_NJ, rel=1e-6)
    assert 1e9 * parts.load == pytest.approx(LOAD_NJ, rel=1e-6)
    assert 1e9 * parts.stored == pytest.approx(STORED_NJ, rel=1e-6)
    assert parts.efficiency_pct == pytest.approx(EFFICIENCY, rel=1e-6)
    assert 1e9 * parts.switch_loss == pytest.approx(SWITCH_LOSS, rel=1e-5)
    assert 1e9 * parts.per_period("driver") == pytest.approx(2.5, rel=1e-6)


def test_doubled_supply_power_is_caught(tmp_path):
    parts = stage_parts.read_run(write_run(tmp_path, columns(switch_scale=2)))
    assert parts.efficiency_pct == pytest.approx(100 * 1800 / (4010.2472 - 15), rel=1e-6)
    found = stage_parts.figures(parts, model(), bench_pct=EFFICIENCY)
    assert not stage_parts.agrees(found)


@pytest.mark.parametrize("group", ["switch", "driver"])
def test_swapped_current_sign_fails(tmp_path, group):
    values = columns()
    name = dict((each, current) for each, _, current in stage_parts.GROUPS)[group]
    values[name] = -values[name]
    with pytest.raises(spice.SpiceError, match=rf"sign of i\(vvdd_{'sw' if group == 'switch' else 'drv'}\)"):
        stage_parts.read_run(write_run(tmp_path, values))


def test_settling_just_past_the_limit_fails(tmp_path):
    # the last period's load energy 0.6 % and 0.4 % over the one before, against 0.5 %
    with pytest.raises(spice.SpiceError, match="differs by 0.596 %"):
        stage_parts.read_run(write_run(tmp_path, columns(last_scale=1.006 ** 0.5)))
    stage_parts.read_run(write_run(tmp_path, columns(last_scale=1.004 ** 0.5)))


def test_short_run_fails(tmp_path):
    values = {name: array[:700] for name, array in columns().items()}
    with pytest.raises(spice.SpiceError, match="short of its window"):
        stage_parts.read_run(write_run(tmp_path, values))


def test_missing_table_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / stage_parts.TABLE).unlink()
    with pytest.raises(spice.SpiceError, match="missing"):
        stage_parts.read_run(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / stage_parts.TABLE
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceError, match="not a number"):
        stage_parts.read_run(tmp_path)


def test_table_without_a_column_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / stage_parts.TABLE
    path.write_text(path.read_text().replace("i(vvdd_ctl)", "i(vvdd)", 1))
    with pytest.raises(spice.SpiceError, match="has the columns"):
        stage_parts.read_run(tmp_path)


def test_missing_parameter_fails(tmp_path):
    params = {name: value for name, value in PARAMS.items() if name != "cs_load"}
    with pytest.raises(spice.SpiceError, match="has no cs_load"):
        stage_parts.read_run(write_run(tmp_path, params=params))


# ---------------------------------------------------------------- against the model and the bench

def test_share_against_a_hand_value(tmp_path):
    # 2.5 nJ of drivers a period over 2 mW / 1 MHz = 2 nJ of gates reads 0.25
    assert stage_parts.driver_share(2.5e-9, 2e-9) == pytest.approx(0.25)
    found = stage_parts.figures(stage_parts.read_run(write_run(tmp_path)), model())
    assert found.get("driver_share") == [pytest.approx(0.25, rel=1e-6)]
    assert found.get("model_gate_per_period_nj") == [pytest.approx(2.0)]
    # control, interface and VLOGIC: 0.2472 nJ over 4 us
    assert found.get("logic_power_mw") == [pytest.approx(0.0618, rel=1e-6)]


def test_no_gate_energy_fails():
    with pytest.raises(spice.SpiceError, match="gate energy"):
        stage_parts.driver_share(2.5e-9, 0.0)


@pytest.mark.parametrize("offset, agreed", [(0.011, False), (-0.011, False), (0.009, True), (-0.009, True)])
def test_agreement_just_past_its_limit(tmp_path, offset, agreed):
    parts = stage_parts.read_run(write_run(tmp_path))
    found = stage_parts.figures(parts, model(), bench_pct=parts.efficiency_pct + offset)
    assert stage_parts.agrees(found) is agreed


def test_report_holds_every_corner(tmp_path):
    parts = stage_parts.read_run(write_run(tmp_path))
    low = stage_parts.figures(parts, model(gate_w=2.4e-3))
    high = stage_parts.figures(parts, model(gate_w=1.6e-3))
    lines = stage_parts.report_lines([("first", low), ("second", high)], "a test")
    assert lines[0] == "# generated by a test"
    row = next(line for line in lines if line.startswith("driver_share "))
    assert [float(word) for word in row.split()[1:]] == pytest.approx([2.5 / 2.4 - 1, 2.5 / 1.6 - 1])
    assert "first: driver share 0.0417 against the model's 0.3 (within)" in lines[-2]
    assert "second: driver share 0.562 against the model's 0.3 (over)" in lines[-1]


def test_unlike_finger_counts_fail(tmp_path):
    cells = []
    for name, count in (("switch_n", 114), ("switch_p", 207)):
        cells.append(tmp_path / f"{name}.spice")
        cells[-1].write_text(f".subckt {name} D G S B\nXM0 D G S B device w=1 l=0.5 nf={count}\n.ends\n")
    block = SimpleNamespace(fingers=114, pfet_fingers=206)
    with pytest.raises(spice.SpiceError, match="114 and 207 fingers, the model 114 and 206"):
        stage_parts.check_fingers(block, ("bridge", *cells))
    cells[1].write_text(".subckt switch_p D G S B\n.ends\n")
    with pytest.raises(spice.SpiceError, match="0 nf values"):
        stage_parts.check_fingers(block, ("bridge", *cells))


def test_corner_unlike_the_unit_table_fails():
    corner = spice.Corner("tt", "tt", 4.5, 27.0)
    with pytest.raises(spice.SpiceError, match="4.5 V"):
        stage_parts.model_at(corner)


# ---------------------------------------------------------------- the deck

RAILS = {"xif": "VDD_IF", "xgate": "VDD_CTL", "xila": "VDD_CTL", "xilb": "VDD_CTL", "xdpa": "VDD_DRV",
         "xdna": "VDD_DRV", "xdpb": "VDD_DRV", "xdnb": "VDD_DRV", "xpa": "VDD_SW", "xna": "VDD_SW",
         "xpb": "VDD_SW", "xnb": "VDD_SW"}


def element_lines(text, names):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            found[words[0].lower()] = words
    return found


def test_deck_repeats_the_bridge_instances():
    bridge = BRIDGE.read_text().split(".ends")[0]
    instances = element_lines(bridge, RAILS)
    assert set(instances) == set(RAILS)
    deck = element_lines(DECK.read_text(), RAILS)
    for name, words in instances.items():
        expected = [{"VDD": RAILS[name], "VSS": "0"}.get(word, word) for word in words]
        assert deck[name] == expected, name


def test_deck_keeps_the_bench_sources_and_load():
    names = ("ven", "vpha_run", "vpha_pre", "vphb", "c0", "rs", "ls", "cs", "vtie")
    assert element_lines(DECK.read_text(), names) == element_lines(BENCH.read_text(), names)
    kept = re.compile(r"^(\.include|\.param|\.csparam|tran|meas|let (t_end|half))")
    bench = [line.replace("v(xdut.gpa)", "v(gpa)") for line in BENCH.read_text().splitlines() if kept.match(line)]
    assert [line for line in DECK.read_text().splitlines() if kept.match(line)] == bench
