# ============================================================================
# test_switch.py     switch cells from the parameter file
# ============================================================================

import re
from pathlib import Path

import pytest

from gainbridge.layout.switch import main, read_params, schematic

PARAMS = Path("cells/switches/params.toml")

BARE = ('[switch_n]\ndevice = "nfet_g5v0d10v5"\nfinger_width = 5.0\nfingers = 6\nlength = 0.5\n'
        '[switch_p]\ndevice = "pfet_g5v0d10v5"\nfinger_width = 5.0\nfingers = 4\nlength = 0.5\n')
GOOD = BARE.replace("length = 0.5\n", "length = 0.5\naverage_ma = 0.3\nrms_ma = 0.5\n")


def run(tmp_path, text, cell="switch_n"):
    params = tmp_path / "params.toml"
    if text is not None:
        params.write_text(text)
    gds, spice = tmp_path / f"{cell}.gds", tmp_path / f"{cell}.spice"
    code = main([cell, "--params", str(params), "--gds", str(gds), "--spice", str(spice)])
    return code, gds, spice


def device_sizes(text):
    """{key: value} of the schematic's one kit device."""
    devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 1
    return {key: float(value) for key, value in (word.split("=") for word in devices[0][6:])}


def drawn_sizes(array):
    """The one device's sizes as the array draws them."""
    totals = [sum(side) for side in zip(*array.junctions())]
    return {"w": array.fingers * array.finger_width, "l": array.length, "nf": array.fingers,
            **dict(zip(("ad", "as", "pd", "ps"), totals))}


def test_good_file_writes_both_views(tmp_path):
    code, gds, spice = run(tmp_path, GOOD)
    assert code == 0 and gds.exists()
    lines = spice.read_text().splitlines()
    assert lines[1] == ".subckt switch_n D G S VSS VDD"
    assert lines[2] == "XM0 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=5.1 as=6.8 pd=32.04 ps=42.72"
    assert lines[3] == ".ends"


def test_pfet_body_is_vdd(tmp_path):
    arrays = read_params_text(tmp_path, GOOD)
    text = schematic("switch_p", arrays["switch_p"], "params.toml")
    assert ".subckt switch_p D G S VDD" in text
    assert "XM0 D G S VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=3.4 as=5.1 pd=21.36 ps=32.04" in text


@pytest.mark.parametrize("cell", ["switch_n", "switch_p"])
def test_one_device_sums_the_drawn_fingers(cell):
    array = read_params(PARAMS)[cell]
    sizes = device_sizes(schematic(cell, array, str(PARAMS)))
    assert sizes == pytest.approx(drawn_sizes(array), rel=1e-6)


def test_one_edit_moves_both_views(tmp_path):
    code, _, spice = run(tmp_path, GOOD.replace("fingers = 6", "fingers = 3"))
    assert code == 0
    sizes = device_sizes(spice.read_text())
    assert (sizes["nf"], sizes["w"]) == (3, 15)


@pytest.mark.parametrize("cell", ["switch_n", "switch_p"])
def test_halved_fingers_halve_nf_and_width(tmp_path, cell):
    # the planted fault "switch fingers halved" edits a copy of the parameter file this way
    halved = re.sub(r"^(fingers\s*=\s*)(\d+)", lambda match: f"{match[1]}{int(match[2]) // 2}",
                    PARAMS.read_text(), flags=re.M)
    code, _, spice = run(tmp_path, halved, cell)
    assert code == 0
    array = read_params(PARAMS)[cell]
    half = array.fingers // 2
    sizes = device_sizes(spice.read_text())
    assert sizes["nf"] == half
    assert sizes["w"] == pytest.approx(half * array.finger_width, rel=1e-9)


@pytest.mark.parametrize("cell, fingers, columns", [("switch_n", 30, 1), ("switch_p", 49, 1), ("switch_n", 44, 2)])
def test_junctions_add_up_to_the_drawn_diffusion(tmp_path, layer, cell, fingers, columns):
    # source and drain area is the diffusion that no gate covers, read from the GDS
    code, gds, spice = run(tmp_path, GOOD.replace("fingers = 6", f"fingers = {fingers}")
                           .replace("fingers = 4", f"fingers = {fingers}")
                           .replace("length = 0.5\n", f"length = 0.5\ncontact_columns = {columns}\n"), cell)
    assert code == 0
    diffusion = layer(gds, "diff")
    open_area = (diffusion - layer(gds, "poly")).area() * 1e-6
    junctions = sum(float(value) for value in re.findall(r"\ba[ds]=(\S+)", spice.read_text()))
    assert junctions == pytest.approx(open_area, rel=1e-6)


def read_params_text(tmp_path, text):
    path = tmp_path / "params.toml"
    path.write_text(text)
    return read_params(path)


def test_currents_reach_the_array(tmp_path):
    arrays = read_params_text(tmp_path, GOOD.replace("rms_ma = 0.5\n[switch_p]", "rms_ma = 0.6\n[switch_p]"))
    assert (arrays["switch_n"].average_ma, arrays["switch_n"].rms_ma) == (0.3, 0.6)
    assert (arrays["switch_p"].average_ma, arrays["switch_p"].rms_ma) == (0.3, 0.5)
    assert arrays["switch_n"].note() is None


def test_two_contact_columns_narrow_the_blocks(tmp_path):
    arrays = read_params_text(tmp_path, GOOD.replace("fingers = 6", "fingers = 44\ncontact_columns = 2"))
    assert (arrays["switch_n"].contact_columns, arrays["switch_n"].block_fingers) == (2, 21)
    assert arrays["switch_n"].blocks() == [15, 15, 14]
    assert (arrays["switch_p"].contact_columns, arrays["switch_p"].block_fingers) == (1, 24)


def test_two_contact_columns_spread_the_stripe_cuts(tmp_path, layer):
    # Magic joins an array at the least spacing at one point, so two columns stand a grid step apart
    code, gds, _ = run(tmp_path, GOOD.replace("fingers = 6", "fingers = 6\ncontact_columns = 2"))
    assert code == 0
    for cut, space in (("licon", 0.175), ("mcon", 0.195), ("via1", 0.175)):
        cuts = layer(gds, cut) & layer(gds, "diff")
        assert cuts.count() == cuts.merged().count()
        assert cuts.space_check(round(space * 1000)).is_empty(), cut
        assert not cuts.space_check(round(space * 1000) + 1).is_empty(), cut


def test_no_current_is_noted_in_both_outputs(tmp_path, capsys):
    code, _, spice = run(tmp_path, BARE)
    assert code == 0
    note = "no design current given; the filled straps, columns and buses are not checked against the current limits"
    assert capsys.readouterr().out == f"note: switch_n: {note}\n"
    assert spice.read_text().splitlines()[1] == f"* note: {note}"


def test_drain_and_source_ports_are_on_met5(tmp_path, layer):
    code, gds, _ = run(tmp_path, GOOD)
    assert code == 0
    pins = layer(gds, "met5", 16)
    assert pins.count() == 2 and (pins - layer(gds, "met5")).is_empty()


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    (GOOD.replace("average_ma = 0.3", "average_ma = \"0.3\"", 1), "average_ma in .* must be float"),
    (GOOD.replace("rms_ma = 0.5", "rms_ma = 0.2", 1), r"\[switch_n\] in .*RMS drain current 0.2 mA is below"),
    (GOOD.replace("rms_ma = 0.5\n", "", 1), "both its average and its RMS"),
    (GOOD.replace("average_ma = 0.3\nrms_ma = 0.5", "average_ma = 40.0\nrms_ma = 70.0", 1), "but this array has room"),
    ("[switch_n\nfingers = 3\n", "cannot be read"),
    ("\x00\xff\xfe", "cannot be read"),
    (GOOD.replace("finger_width = 5.0\nfingers = 6", "finger_width = 0.4\nfingers = 6"), "below the kit's minimum"),
    (GOOD.replace("fingers = 6", "fingers = 0"), "at least 1"),
    (GOOD.replace('"nfet_g5v0d10v5"', '"nokit__nfet_g5v0d10v5"'), "unknown device"),
    (GOOD.replace('"nfet_g5v0d10v5"', '"pfet_g5v0d10v5"'), "not an nfet"),
    (GOOD.replace("fingers = 6", "fingers = \"six\""), "must be int"),
    (GOOD.replace("length = 0.5\naverage_ma", "average_ma", 1), "missing keys length"),
    (GOOD.replace("fingers = 6", "fingers = 6\nfinger = 6"), "unknown keys finger"),
    (GOOD.split("[switch_p]")[0], r"no \[switch_p\] table"),
    (GOOD.replace("fingers = 6", "fingers = 6\ncontact_columns = 3"), r"\[switch_n\] in .*contact_columns must be one of"),
    (GOOD.replace("fingers = 6", "fingers = 6\ncontact_columns = 2.0"), "contact_columns in .* must be int"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, capsys, text, words):
    code, gds, spice = run(tmp_path, text)
    assert code == 1
    assert not gds.exists() and not spice.exists()
    assert re.search(words, capsys.readouterr().err)
