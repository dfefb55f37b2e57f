# ============================================================================
# test_breakdown.py     path resistance by layer
# ============================================================================

import pytest

from gainbridge import breakdown
from gainbridge.breakdown import BreakdownError, read_raw, scaled, shares
from gainbridge.layout.switch import build, read_params

TECH = """extract
 style ngspice variants (),(orig)
 resist (allm3)/metal3	            47
 resist (allm4)/metal4  	    47
 contact via3			  3410
 contact via4			   380
 style ngspice variants (hrhc)
 resist (allm4)/metal4  	    56
end
"""


# ---------------------------------------------------------------- technology

def test_one_group_is_scaled_in_every_style():
    text, factor = scaled(TECH, "met4", 1.1)
    assert "metal4  \t    52\n" in text and "metal4  \t    62\n" in text
    assert "metal3\t            47\n" in text and "via4\t\t\t   380\n" in text
    assert factor == pytest.approx(52 / 47)


def test_values_stay_whole_milliohms():
    text, factor = scaled(TECH, "via4", 1.1)
    assert "via4\t\t\t   418\n" in text and factor == pytest.approx(1.1)
    text, factor = scaled(TECH, "met3", "ideal")
    assert "metal3\t            1\n" in text and factor == pytest.approx(1 / 47)


@pytest.mark.parametrize("group, words", [
    ("met6", "unknown layer group 'met6'"),
    ("licon", "has no line 'contact mvndc,mvnsc,mvndic' for licon"),
])
def test_unknown_or_absent_group_fails(group, words):
    with pytest.raises(BreakdownError, match=words):
        scaled(TECH, group, 1.1)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BreakdownError, match="PDK_ROOT is not set"):
        breakdown.kit_tech()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BreakdownError, match="sky130A.tech is missing"):
        breakdown.kit_tech()


# ---------------------------------------------------------------- shares

def test_share_is_the_change_over_the_step():
    base = {"switch_n_ron_ohm": 0.55, "switch_p_ron_ohm": 0.85}
    raised = {"met4": {"switch_n_ron_ohm": 0.552, "switch_p_ron_ohm": 0.854}}
    found = shares(base, raised, {"met4": 1.1})
    assert found["met4"]["switch_n_ron_ohm"] == pytest.approx(0.02)
    assert found["met4"]["switch_p_ron_ohm"] == pytest.approx(0.04)


@pytest.mark.parametrize("factor", [1.0, 0.9])
def test_share_needs_a_raised_resistance(factor):
    base = {"switch_n_ron_ohm": 0.55}
    with pytest.raises(BreakdownError, match="was not raised"):
        shares(base, {"met4": base}, {"met4": factor})


# ---------------------------------------------------------------- files

def test_raw_file_of_one_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\n"
                    "Values:\n 0\t1.5\n\t-2e-3\n")
    assert read_raw(path) == {"v(a)": 1.5, "v(b)": -0.002}


@pytest.mark.parametrize("text, words", [
    ("Title: x\n", "is not an ascii raw file"),
    ("Variables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.5\n", "holds 1 values for 2 variables"),
])
def test_garbled_raw_file_fails(tmp_path, text, words):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(BreakdownError, match=words):
        read_raw(path)


def test_ports_of_an_ext_file(tmp_path):
    path = tmp_path / "cell.ext"
    path.write_text('timestamp 0\nport "label1x" 1 9294 6420 9294 6420 m5\nport "G" 3 10 -20 30 0 m2\n')
    assert breakdown.ports(path) == {"label1x": (46.47, 32.1, "met5"), "G": (0.1, -0.05, "met2")}


# ---------------------------------------------------------------- extraction

@pytest.fixture(scope="module")
def small_cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    params = folder / "params.toml"
    params.write_text('[switch_n]\ndevice = "nfet_g5v0d10v5"\nfinger_width = 5.0\nfingers = 4\nlength = 0.5\n'
                      '[switch_p]\ndevice = "pfet_g5v0d10v5"\nfinger_width = 5.0\nfingers = 4\nlength = 0.5\n')
    path = folder / "switch_n.gds"
    build("switch_n", read_params(params)["switch_n"]).write(path)
    return path


def test_extraction_names_the_ports_by_their_labels(tmp_path, small_cell):
    own = breakdown.labels(small_cell, "switch_n")
    assert own["D"][2] == "met5" and own["VSS"][2] == "met1"
    kit = breakdown.shadow_kit(tmp_path, breakdown.kit_tech())
    netlist, names = breakdown.extract(small_cell, "switch_n", own, tmp_path / "run", kit)
    text = netlist.read_text()
    assert ".subckt switch_n D G S VSS VDD" in text
    assert sorted(names) == ["D", "G", "S", "VDD", "VSS"]


def test_extraction_refuses_ports_off_the_labels(tmp_path, small_cell):
    own = breakdown.labels(small_cell, "switch_n")
    moved = {**own, "D": (own["D"][0] + 0.05, own["D"][1], "met5")}
    kit = breakdown.shadow_kit(tmp_path, breakdown.kit_tech())
    with pytest.raises(BreakdownError, match="is on no label of switch_n"):
        breakdown.extract(small_cell, "switch_n", moved, tmp_path / "run", kit)


# ---------------------------------------------------------------- near the labels

def chain(folder, cell, ports):
    """A resistor chain from D to S, 1 ohm at each label and 2.5 ohm between, with its nodes' places."""
    (folder / cell).mkdir(parents=True)
    labels = " ".join(f"label{index}x" for index in range(len(ports)))
    (folder / cell / f"{cell}.spice").write_text(
        f".subckt magic_{cell} {labels}\n"
        "R1 label0x label0x.n1 1\nR2 label0x.n1 label0x.n2 2\nR3 label0x.n2 label2x.n1 0.5\n"
        "R4 label2x.n1 label2x 1\n.ends\n"
        f".subckt {cell} {' '.join(ports)}\nx1 {' '.join(ports)} magic_{cell}\n.ends\n")
    places = {"label0x": 0, "label0x.n1": 3, "label0x.n2": 20, "label2x.n1": 37, "label2x": 40}
    (folder / cell / "flat.res.ext").write_text(
        "".join(f'rnode "{node}" 0 0 {round(x / 0.005)} 0 0\n' for node, x in places.items()))
    return {"D": (0.0, 0.0, "met5"), "S": (40.0, 0.0, "met5")}


def test_dissipation_near_the_labels(tmp_path):
    own = {cell: chain(tmp_path, cell, breakdown.CELLS[cell]["ports"]) for cell in breakdown.CELLS}
    near = breakdown.near_labels(tmp_path, {}, own, "tt")
    assert near == pytest.approx({"switch_n_ron_ohm": 2.0, "switch_p_ron_ohm": 2.0}, rel=1e-3)
    wider = breakdown.near_labels(tmp_path, {}, own, "tt", radius=20.0)
    assert wider == pytest.approx({"switch_n_ron_ohm": 4.0, "switch_p_ron_ohm": 4.0}, rel=1e-3)


def test_unknown_group_on_the_command_line_fails(capsys):
    with pytest.raises(SystemExit) as stopped:
        breakdown.main(["--groups", "licon", "met6"])
    assert stopped.value.code == 2
    assert "met6" in capsys.readouterr().err
