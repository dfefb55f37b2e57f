# ============================================================================
# test_stage_merge.py     merged stage netlist, path and gate figures
# ============================================================================

import math
from pathlib import Path

import pytest

from gainbridge.resistance import ResistanceError
from gainbridge.stage_merge import main, measure

CASES    = Path(__file__).parent / "cases" / "stage_merge"
SWITCHES = ["--schematic", str(CASES / "bridge_schematic.spice"),
            "--switch", str(CASES / "switch_n.spice"), str(CASES / "switch_p.spice")]
CELLS    = ["--cell-rc", str(CASES / "cell_switch_n.spice"), str(CASES / "cell_switch_p.spice"),
            "--cell-gate", str(CASES / "cell_gate.toml")]
PATHS    = {"vdd_outa_ohm": 0.7, "outa_vss_ohm": 0.46, "vdd_outb_ohm": 0.72, "outb_vss_ohm": 0.5}
GATES    = {"gate_xpa_ohm": 12.0, "gate_xna_ohm": 13.5, "gate_xpb_ohm": 11.0, "gate_xnb_ohm": 13.25}


def run_merge(tmp_path, extracted=CASES / "stage_rc.spice", gates=CASES / "rc_gates.toml"):
    out = tmp_path / "merged" / "bridge.spice"
    code = main(["merge", "--extracted", str(extracted), *SWITCHES,
                 "--schematic-paths", str(CASES / "schematic_paths.toml"), "--rc-paths", str(CASES / "rc_paths.toml"),
                 "--gates", str(gates), "--out", str(out)])
    return code, out


def changed(tmp_path, *edits):
    """The synthetic stage with each (old, new) text edit made once."""
    text = (CASES / "stage_rc.spice").read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "changed.spice"
    path.write_text(text)
    return path


def body(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def merged_devices(text):
    found = {}
    for line in body(text):
        if line.startswith("Xmerged_"):
            words = line.split()
            found[words[0][len("Xmerged_"):]] = (words[1:6], {key: float(value) for key, value in
                                                              (word.split("=") for word in words[6:])})
    return found


def table(path, figures):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
    return path


def read_table(path):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in path.read_text().splitlines() if not line.startswith("#"))}


# ---------------------------------------------------------------- merged fingers

def test_each_switch_becomes_one_device(tmp_path):
    code, out = run_merge(tmp_path)
    assert code == 0
    devices = merged_devices(out.read_text())
    pfet, nfet = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"
    assert devices == {
        "xpa": (["xpa_merged_d", "xpa_merged_g", "xpa_merged_s", "VDD", pfet],
                {"w": 80, "l": 0.5, "nf": 2, "ad": 9, "as": 6, "pd": 90, "ps": 60}),
        "xna": (["xna_merged_d", "xna_merged_g", "xna_merged_s", "VSS", nfet],
                {"w": 120, "l": 0.5, "nf": 3, "ad": 25, "as": 38, "pd": 250, "ps": 380}),
        "xpb": (["xpb_merged_d", "xpb_merged_g", "xpb_merged_s", "VDD", pfet],
                {"w": 80, "l": 0.5, "nf": 2, "ad": 3, "as": 5, "pd": 30, "ps": 50}),
        "xnb": (["xnb_merged_d", "xnb_merged_g", "xnb_merged_s", "VSS", nfet],
                {"w": 120, "l": 0.5, "nf": 3, "ad": 3, "as": 3, "pd": 30, "ps": 30}),
    }


def test_series_resistors_carry_half_the_added_path_and_the_gate_figure(tmp_path):
    lines = body(run_merge(tmp_path)[1].read_text())
    expected = {"xpa": ("OUTA", "VDD", "GPA", 0.05, 12), "xna": ("OUTA", "VSS", "GNA", 0.03, 13.5),
                "xpb": ("OUTB", "VDD", "GPB", 0.06, 11), "xnb": ("OUTB", "VSS", "GNB", 0.05, 13.25)}
    for switch, (drain, source, gate, half, ohms) in expected.items():
        found = {line.split()[0]: line.split()[1:] for line in lines if line.startswith(f"Rmerged_{switch}_")}
        assert found[f"Rmerged_{switch}_d"][:2] == [drain, f"{switch}_merged_d"]
        assert found[f"Rmerged_{switch}_s"][:2] == [source, f"{switch}_merged_s"]
        assert found[f"Rmerged_{switch}_g"][:2] == [gate, f"{switch}_merged_g"]
        assert float(found[f"Rmerged_{switch}_d"][2]) == pytest.approx(half)
        assert float(found[f"Rmerged_{switch}_s"][2]) == pytest.approx(half)
        assert float(found[f"Rmerged_{switch}_g"][2]) == pytest.approx(ohms)


def test_control_devices_stay_as_extracted_on_the_shorted_nodes(tmp_path):
    lines = body(run_merge(tmp_path)[1].read_text())
    # X21 has a finger's model and size with its gate on GNA, but its drain is the interlock's
    assert "X21 xila_p_on GNA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=12 pd=81 as=12 ps=81 w=40 l=0.5" in lines
    assert "X20 xila_n_off GPA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=2" in lines
    assert "X22 GPA xdpa_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=10 l=0.5" in lines
    assert "X25 VSS xdna_c GNA VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=10 l=0.5" in lines
    assert "X30 xdpa_b__p1 ON_HA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=6 as=1 ps=6 w=5 l=0.5" in lines
    assert sum(line.startswith("X") for line in lines) == 4 + 11


def test_meshes_are_shorted_and_capacitors_remapped(tmp_path):
    text = run_merge(tmp_path)[1].read_text()
    lines = body(text)
    for net in ("VDD", "VSS", "OUTA", "OUTB", "GPA", "GNA", "GPB", "GNB"):
        assert not any(f"{net}__" in line for line in lines), net
    assert "Rk1 xdpa_b xdpa_b__p1 2" in lines
    assert "Rt1 VSS untied_substrate 0.001" in lines
    assert [line for line in lines if line.startswith("C")] == [
        "C1 OUTA GPA 2f", "C3 xdpa_b__p1 VSS 1f", "C4 OUTB untied_substrate 10f", "C6 xdpa_b xdpa_b__p1 0.5f"]
    counts = {"GNA": 6, "GNB": 5, "GPA": 6, "GPB": 1, "OUTA": 5, "OUTB": 4, "VDD": 7, "VSS": 10}
    for net, count in counts.items():
        assert f"* {net:<8} {count}" in text.splitlines()
    assert "* Capacitors with both ends on one shorted net are dropped: 2 (8 fF)." in text
    assert "* Capacitance kept: 13.5 fF of the 21.5 fF extracted." in text


def test_header_names_the_command_and_sources(tmp_path):
    text = run_merge(tmp_path)[1].read_text()
    first, second = text.splitlines()[:2]
    assert first.startswith("* bridge, merged stage: generated by python -m gainbridge.stage_merge merge --extracted")
    assert second == "* This file is generated. Do not edit."
    for source in ("stage_rc.spice", "bridge_schematic.spice", "rc_paths.toml", "rc_gates.toml"):
        assert source in text
    assert "* xpa      2        80          0.05         0.05         12           10             2" in text
    assert body(text)[0] == ".subckt bridge EN PHA PHB OUTA OUTB VDD VLOGIC VSS"
    assert body(text)[-1] == ".ends bridge"


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("old, new, message", [
    ("X1 VDD__s2 GPA__t2", "X1 VDD__s2 GPB__t2", "X1 is a finger of xpa on VDD and OUTA, but its gate is on GPB, not GPA"),
    ("Rk1 xdpa_b", "Rbad VDD__c1 a_12_34# 0.1\nRk1 xdpa_b",
     "Rbad ties VDD__c1 of the VDD mesh to a_12_34#, which maps to no node of VDD"),
    ("Ra5 OUTA OUTA__a5 0.02", "Ra5 OUTA VDD__s1 0.02", "Ra5 ties OUTA of the OUTA mesh to VDD__s1"),
    ("Rb1 OUTB OUTB__a1 0.02", "Rb1 OUTB OUTB__a1", "cannot read line 'Rb1 OUTB OUTB__a1'"),
    ("Rb1 OUTB OUTB__a1 0.02", "Rb1 OUTB OUTB__a1 0.0.2", "'0.0.2' is not a number"),
    ("X5 OUTB__a1 GPB__t1 VDD__s3 VDD", "X5 OUTB__a1 GPB__t1 VDD__s3 w=80 VDD", "cannot read device line 'X5"),
    ("Rk1 xdpa_b", "M0 a b c d nmos\nRk1 xdpa_b", "cannot read line 'M0 a b c d nmos'"),
    ("C4 OUTB__a1 untied_substrate 10f", "C4 OUTB__a1 OUTB__b1 10f", "keeps 3.5 fF, under half of the 21.5 fF"),
    ("X8 OUTB__b3 GNB__t3 VSS__s6 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=40 l=0.5", "",
     "xnb holds 2 fingers of 80 um in all, but the schematic's switch_n 3 of 120 um"),
    ("Rq1 GNB GNB__e 0.25", "Rq1 GNB __e 0.25", "node __e maps to no net"),
])
def test_bad_stage_fails_and_writes_nothing(tmp_path, capsys, old, new, message):
    out = run_merge(tmp_path)[1]
    assert out.exists()
    code, out = run_merge(tmp_path, changed(tmp_path, (old, new)))
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("missing", ["extracted", "gates"])
def test_missing_file_fails(tmp_path, capsys, missing):
    absent = tmp_path / "absent.toml"
    code, out = run_merge(tmp_path, **{missing: absent})
    assert code == 1
    assert f"{absent} is missing" in capsys.readouterr().err
    assert not out.exists()


def test_merge_of_an_already_merged_stage_fails(tmp_path, capsys):
    merged = run_merge(tmp_path / "first")[1]
    code, _ = run_merge(tmp_path / "second", merged)
    assert code == 1
    assert "Rmerged_xpa_d ties OUTA of the OUTA mesh to xpa_merged_d" in capsys.readouterr().err


# ---------------------------------------------------------------- gate route

def run_route(tmp_path, netlist, *more):
    out = tmp_path / "gates.toml"
    code = main(["route", str(netlist), *SWITCHES, *more, "--folder", str(tmp_path / "route"), "--out", str(out)])
    return code, out


def test_route_is_the_driver_mesh_less_the_cell_mesh(tmp_path):
    # drivers to fingers: 2 + 2.5, 0.5 + 2, 3.5 and 0.25 + 2 ohm; cell port to fingers: 2.5 and 2 ohm
    code, out = run_route(tmp_path, CASES / "stage_rc.spice", *CELLS)
    assert code == 0
    figures = read_table(out)
    assert figures == pytest.approx(read_table(CASES / "rc_gates.toml"), rel=1e-6)


def test_route_to_a_labelled_entry(tmp_path):
    code, out = run_route(tmp_path, CASES / "stage_rc.spice", *CELLS, "--entry", "xpa=GPA__e", "--entry", "xna=GNA__m")
    assert code == 0
    figures = read_table(out)
    assert figures["route_xpa_ohm"] == pytest.approx(2.0, rel=1e-6)
    assert figures["route_xna_ohm"] == pytest.approx(1.5, rel=1e-6)
    assert figures["gate_xnb_ohm"] == pytest.approx(13.25, rel=1e-6)


def test_merged_stage_gives_its_gate_resistors_back(tmp_path, capsys):
    rc = run_route(tmp_path / "rc", CASES / "stage_rc.spice", *CELLS)[1]
    merged = run_merge(tmp_path, gates=rc)[1]
    code, out = run_route(tmp_path / "merged", merged)
    assert code == 0
    assert read_table(out) == pytest.approx(GATES, rel=1e-6)
    assert main(["compare", str(rc), str(out), "--kind", "gate"]) == 0
    assert "worst: gate_" in capsys.readouterr().out


@pytest.mark.parametrize("edits, more, message", [
    ([("Rg4 GPA__m GPA__t1 3", "Rg4 GPA__d1 GPA__t1 0.1")], CELLS,
     "ohm, so the top layout joins the gate mesh at more than the cell's gate port"),
    ([("X22 GPA__d1 xdpa_b", "X22 xdpa_a xdpa_b"), ("X23 GPA__d2 xdpa_b", "X23 xdpa_a xdpa_b")], CELLS,
     "no device has its drain or source on GPA, so the driver of xpa is missing"),
    ([("Rn2 GNA__e GNA__m 1", "Rn2 GNA__e GNA__x 1")], CELLS, "the gate of xna is not joined to its driver by resistors"),
    ([("X1 VDD__s2 GPA__t2", "X1 VDD__s2 GNA__t2")], CELLS, "X1 is a finger of xpa, but its gate is on GNA, not GPA"),
    ([], ["--cell-gate", str(CASES / "cell_gate.toml")], "no rc netlist of switch_p given"),
    ([], [], "holds unmerged fingers, so the switch cells' gate figures are needed"),
    ([], [*CELLS, "--entry", "xpa=xila_n_off"], "entry node xila_n_off of xpa is on no resistor"),
    ([], [*CELLS, "--entry", "xqa=GPA__e"], "--entry names xqa"),
])
def test_bad_route_fails(tmp_path, capsys, edits, more, message):
    code, out = run_route(tmp_path, changed(tmp_path, *edits), *more)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------- path deck

@pytest.fixture(scope="module")
def paths(tmp_path_factory):
    folder = tmp_path_factory.mktemp("paths")
    out = folder / "paths.toml"
    code = main(["measure", str(CASES / "bridge_sources.spice"), "--folder", str(folder / "run"), "--out", str(out)])
    return code, out


def test_deck_reads_the_known_path_resistors(paths):
    # each wide switch adds about 0.1 ohm to its 100 to 400 ohm resistor
    code, out = paths
    assert code == 0
    figures = read_table(out)
    assert figures == pytest.approx({"vdd_outa_ohm": 100, "outa_vss_ohm": 200, "vdd_outb_ohm": 300,
                                     "outb_vss_ohm": 400}, rel=2e-3)
    assert out.read_text().startswith("# path resistance at tt from ")


def test_deck_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(ResistanceError, match="no corner nokit"):
        measure([CASES / "bridge_sources.spice"], "nokit", tmp_path / "run")


def test_deck_refuses_a_missing_netlist(tmp_path, capsys):
    out = table(tmp_path / "paths.toml", PATHS)
    assert main(["measure", str(tmp_path / "absent.spice"), "--folder", str(tmp_path / "run"), "--out", str(out)]) == 1
    assert "absent.spice is missing" in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------- comparison at the limit

def compare(tmp_path, reference, measured, kind="path"):
    return main(["compare", str(table(tmp_path / "reference.toml", reference)),
                 str(table(tmp_path / "measured.toml", measured)), "--kind", kind])


@pytest.mark.parametrize("factor, code", [(1.0099, 0), (1.0101, 1), (0.9901, 0), (0.9899, 1)])
def test_compare_just_inside_and_just_past_one_percent(tmp_path, capsys, factor, code):
    assert compare(tmp_path, PATHS, {**PATHS, "outa_vss_ohm": 0.46 * factor}) == code
    assert ("error: outa_vss_ohm is" in capsys.readouterr().err) is bool(code)


@pytest.mark.parametrize("first, second, code", [(1.005, 1.0101, 1), (1.0101, 1.005, 1),
                                                 (1.005, 0.9901, 0), (0.9901, 1.005, 0)])
def test_compare_names_the_worst_figure_in_either_order(tmp_path, capsys, first, second, code):
    measured = {**PATHS, "vdd_outa_ohm": 0.7 * first, "outb_vss_ohm": 0.5 * second}
    assert compare(tmp_path, PATHS, measured) == code
    worst = "vdd_outa_ohm" if abs(first - 1) > abs(second - 1) else "outb_vss_ohm"
    assert f"worst: {worst} is" in capsys.readouterr().out


def test_compare_of_gate_figures_reads_only_the_gates(tmp_path):
    reference = {**GATES, "route_xpa_ohm": 2.0, "cell_gate_xpa_ohm": 10.0}
    assert compare(tmp_path, reference, {**GATES, "gate_xnb_ohm": 13.25 * 1.0099}, "gate") == 0
    assert compare(tmp_path, reference, {**GATES, "gate_xnb_ohm": 13.25 * 1.0101}, "gate") == 1


@pytest.mark.parametrize("reference, measured, kind, message", [
    (PATHS, {key: value for key, value in PATHS.items() if key != "vdd_outb_ohm"}, "path", "has no valid vdd_outb_ohm"),
    (PATHS, {**PATHS, "outa_vss_ohm": 0.0}, "path", "outa_vss_ohm = 0 is not a resistance"),
    (PATHS, PATHS, "gate", "has no gate figure"),
])
def test_compare_refuses_an_incomplete_table(tmp_path, capsys, reference, measured, kind, message):
    assert compare(tmp_path, reference, measured, kind) == 1
    assert message in capsys.readouterr().err


# ---------------------------------------------------------------- control meshes shorted

def test_short_control_drops_every_mesh_and_keeps_the_capacitors(tmp_path):
    out = tmp_path / "merged" / "bridge.spice"
    code = main(["merge", "--extracted", str(CASES / "stage_rc.spice"), *SWITCHES, "--short-control",
                 "--schematic-paths", str(CASES / "schematic_paths.toml"), "--rc-paths", str(CASES / "rc_paths.toml"),
                 "--gates", str(CASES / "rc_gates.toml"), "--out", str(out)])
    assert code == 0
    text = out.read_text()
    lines = body(text)
    assert not any(line.startswith("Rk") for line in lines)
    assert "X30 VDD ON_HA xdpa_b VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1 as=1 pd=6 ps=6" in lines
    assert "C3 xdpa_b VSS 1f" in lines
    assert not any(line.startswith("C6 ") for line in lines)
    assert "* Every control net's mesh is shorted as well, with all its capacitors kept, so the control" in text
    assert "* xdpa_b   1" in text.splitlines()


# ---------------------------------------------------------------- path row

def resistors(tmp_path, values):
    """The sources bridge with its four path resistors set to values (PA, NA, PB, NB)."""
    text = (CASES / "bridge_sources.spice").read_text()
    for name, old, new in zip(("rpa", "rna", "rpb", "rnb"), (100, 200, 300, 400), values):
        text = text.replace(f"{name}  {'OUTA' if name in ('rpa', 'rna') else 'OUTB'} {name[1:]}_d {old}",
                            f"{name}  {'OUTA' if name in ('rpa', 'rna') else 'OUTB'} {name[1:]}_d {new}")
    path = tmp_path / f"bridge_{'_'.join(map(str, values))}.spice"
    path.write_text(text)
    return path


def test_path_row_takes_the_larger_loop_and_splits_off_the_cells(tmp_path):
    """Added: PA 40, NA 50, PB 100, NB 300 ohm; loops PA+NB 340 and PB+NA 150; cells 10 + 5 ohm."""
    from gainbridge.stage_merge import path_row
    schematic = resistors(tmp_path, (60, 150, 200, 100))
    cell_schematic = table(tmp_path / "cell_schematic.toml", {"switch_n_ron_ohm": 1.0, "switch_p_ron_ohm": 2.0})
    cell_rc = table(tmp_path / "cell_rc.toml", {"switch_n_ron_ohm": 6.0, "switch_p_ron_ohm": 12.0})
    figures, worst = path_row(CASES / "bridge_sources.spice", [schematic], "tt", tmp_path / "row", cell_schematic, cell_rc)
    assert worst == "PA and NB"
    assert figures["added_ohm"] == pytest.approx(340, rel=1e-3)
    assert figures["loop_pb_na_ohm"] == pytest.approx(150, rel=1e-3)
    assert figures["cells_ohm"] == pytest.approx(15)
    assert figures["routing_ohm"] == pytest.approx(325, rel=2e-3)


def test_path_row_picks_the_other_loop_when_it_is_larger(tmp_path):
    from gainbridge.stage_merge import path_row
    schematic = resistors(tmp_path, (100, 20, 10, 400))
    cells = table(tmp_path / "cells.toml", {"switch_n_ron_ohm": 1.0, "switch_p_ron_ohm": 2.0})
    figures, worst = path_row(CASES / "bridge_sources.spice", [schematic], "tt", tmp_path / "row", cells, cells)
    assert worst == "PB and NA"
    assert figures["added_ohm"] == pytest.approx(290 + 180, rel=1e-3)


def test_path_row_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main(["row"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_short_control_joins_parallel_fingers_drawn_either_way(tmp_path):
    """A second finger of X30 with drain and source swapped: widths, fingers and junctions add by side."""
    extracted = changed(tmp_path, ("X30 xdpa_b__p1 ON_HA VDD__c2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=6 as=1 ps=6 w=5 l=0.5",
                                   "X30 xdpa_b__p1 ON_HA VDD__c2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=6 as=1 ps=6 w=5 l=0.5\n"
                                   "X31 VDD__c2 ON_HA xdpa_b VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2 pd=7 as=1.5 ps=8 w=5 l=0.5"))
    out = tmp_path / "merged.spice"
    code = main(["merge", "--extracted", str(extracted), *SWITCHES, "--short-control",
                 "--schematic-paths", str(CASES / "schematic_paths.toml"), "--rc-paths", str(CASES / "rc_paths.toml"),
                 "--gates", str(CASES / "rc_gates.toml"), "--out", str(out)])
    assert code == 0
    lines = body(out.read_text())
    assert "X30 VDD ON_HA xdpa_b VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=3 as=2.5 pd=13 ps=14" in lines
    assert not any(line.startswith("X31 ") for line in lines)
