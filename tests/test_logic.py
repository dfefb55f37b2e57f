# ============================================================================
# test_logic.py     control cell layouts from their netlists
# ============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from gainbridge.layout import LayoutError
from gainbridge.layout.logic import build, flatten, main, plan_of, read_placement
from gainbridge.layout.tech import LABEL_PURPOSE, LAYERS, RULES

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
CHAIN = CASES / "chain.spice"
SPICE = ROOT / "build" / "spice"


def built_netlist(cell):
    path = SPICE / f"{cell}.spice"
    assert path.exists(), f"{path} is missing; run make schematics"
    return path


def variant(tmp_path, old, new):
    """The chain netlist with one piece of text changed, in tmp_path."""
    text = CHAIN.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "chain.spice"
    path.write_text(text.replace(old, new))
    return path


def placement(tmp_path, text):
    path = tmp_path / "layout.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def chain():
    return build("chain", CHAIN)


# ---------------------------------------------------------------- good cell

def test_chain_devices_in_their_rows(chain):
    _, plan = chain
    assert len(plan.devices) == 8
    assert [placed.device.name for placed in plan.placed] == ["XP1", "XN1", "XP2", "XN2", "XP3", "XN3", "XP4", "XN4"]
    rows = {placed.device.name: placed.device.kind for placed in plan.placed}
    assert {name for name, kind in rows.items() if kind == "p"} == {"XP1", "XP2", "XP3", "XP4"}
    assert plan.by_name["XP4"].fingers == 2 and plan.by_name["XN4"].fingers == 2


def test_device_x_ranges_are_disjoint(chain):
    _, plan = chain
    enclosure = RULES["nsd/psd.5a"]
    spans = sorted((placed.left - enclosure, placed.right) for placed in plan.placed)
    assert len(spans) == 8
    for (_, right), (left, _) in zip(spans, spans[1:]):
        assert right < left


def test_drawn_diffusions_match_the_plan(chain):
    canvas, plan = chain
    diffusions = sorted((piece.bbox().left / 1000, piece.bbox().right / 1000) for piece in canvas.region("diff").each())
    assert diffusions == sorted((placed.left, placed.diffusion_right) for placed in plan.placed)
    gates = canvas.region("poly") & canvas.region("diff")
    assert gates.count() == sum(device.fingers for device in plan.devices)


def test_stubs_of_the_two_rows_never_share_an_x(chain):
    _, plan = chain
    upper = {pin[1] for pins in plan.nets.values() for pin in pins if pin[0] == "stub" and pin[2] == "p"}
    lower = {pin[1] for pins in plan.nets.values() for pin in pins if pin[0] == "stub" and pin[2] == "n"}
    assert upper and lower
    assert not upper & lower


def test_every_net_of_two_pins_has_a_track(chain):
    _, plan = chain
    shared = [net for net, pins in plan.nets.items() if len(pins) >= 2]
    assert sorted(shared) == ["A", "B", "Y", "m1", "m3"]
    for net in shared:
        assert net in plan.tracks


def test_disjoint_nets_share_a_track_row(chain):
    _, plan = chain

    # A ends at XN1's gate and m3 starts at XP3
    assert plan.spans["A"][1] < plan.spans["m3"][0]
    assert plan.track_of["A"] == plan.track_of["m3"]
    assert plan.tracks["A"] == plan.tracks["m3"]


def test_overlapping_nets_take_their_own_rows(chain):
    _, plan = chain

    # m1 starts at XP1's drain, left of A's end at XN1's gate
    assert plan.spans["m1"][0] < plan.spans["A"][1]
    assert plan.track_of["A"] != plan.track_of["m1"]
    rows = [plan.track_of[net] for net in ("A", "B", "Y", "m1")]
    assert len(set(rows)) == 4


def test_pins_lie_in_the_left_columns_in_port_order(chain):
    _, plan = chain
    assert plan.signal_ports == ["A", "B", "Y"]
    xs = [plan.pins[port][0] for port in plan.signal_ports]
    assert xs == sorted(xs)
    first_device = min(placed.left for placed in plan.placed)
    assert max(xs) < first_device
    for port in plan.signal_ports:
        low, high = plan.tracks[port]
        assert low < plan.pins[port][1] < high


def test_pins_list_sets_the_order(tmp_path):
    path = placement(tmp_path, 'pins = ["Y", "B", "A"]\n')
    plan = plan_of("chain", CHAIN, path)
    xs = [plan.pins[port][0] for port in ("Y", "B", "A")]
    assert xs == sorted(xs)
    default = plan_of("chain", CHAIN)
    assert [plan.pins[port][0] for port in "ABY"] == [default.pins[port][0] for port in "YBA"]


def test_order_list_places_the_devices(tmp_path):
    names = ["XN4", "XP4", "XN3", "XP3", "XN2", "XP2", "XN1", "XP1"]
    path = placement(tmp_path, f"order = {names!r}\n".replace("'", '"'))
    plan = plan_of("chain", CHAIN, path)
    assert [placed.device.name for placed in plan.placed] == names
    lefts = [placed.left for placed in plan.placed]
    assert lefts == sorted(lefts)


def test_ports_are_labelled(chain):
    canvas, _ = chain
    texts = {}
    for metal in ("met1", "met2"):
        layer = canvas.layout.find_layer(LAYERS[metal][0], LABEL_PURPOSE)
        for shape in canvas.cell.shapes(layer).each():
            texts[shape.text_string] = metal
    assert texts == {"A": "met2", "B": "met2", "Y": "met2", "VDD": "met1", "VSS": "met1"}


def test_rails_span_the_cell_on_met1_and_met2(chain):
    canvas, plan = chain
    middle = round(1000 * sum(plan.vss_tap) / 2)
    span = db.Region(db.Box(round(1000 * 0.25), middle - 100, round(1000 * (plan.right - 0.25)), middle + 100))
    for metal in ("met1", "met2"):
        assert (span - canvas.region(metal)).is_empty()
    left, right, net = plan.wells[0]
    assert (net, len(plan.wells)) == ("VDD", 1)
    middle = round(1000 * sum(plan.vdd_tap) / 2)
    span = db.Region(db.Box(round(1000 * left), middle - 100, round(1000 * right), middle + 100))
    for metal in ("met1", "met2"):
        assert (span - canvas.region(metal)).is_empty()


# ---------------------------------------------------------------- flattening

def test_inner_nets_take_the_instance_name():
    ports, devices = flatten(built_netlist("interface"), "interface")
    assert ports == ["EN", "PHA", "PHB", "EN_H", "ENB_H", "PHA_H", "PHB_H", "VLOGIC_OK", "VDD", "VLOGIC", "VSS"]
    latch = {device.name: device for device in devices if device.name.startswith("xls_pha.")}
    assert len(latch) == 8
    assert (latch["xls_pha.XM1"].drain, latch["xls_pha.XM1"].gate) == ("xls_pha.nb", "xls_pha.n")
    assert (latch["xls_pha.XM2"].drain, latch["xls_pha.XM2"].gate) == ("xls_pha.n", "xls_pha.nb")

    # ports of the instance map to the outer nets
    assert latch["xls_pha.XM3"].gate == "pha_t"
    assert latch["xls_pha.XM5"].drain == "PHA_H"


def test_nested_subcircuits_expand():
    ports, devices = flatten(built_netlist("interlock"), "interlock")
    assert len(devices) == 36
    assert len({device.name for device in devices}) == 36
    for instance in ("xdh", "xdl"):
        assert sum(device.name.startswith(instance + ".") for device in devices) == 9
    first = {device.name: device for device in devices}["xdh.XMN1"]
    assert (first.drain, first.gate, first.source) == ("xdh.inb", "grant_h", "VSS")


def test_continuation_lines_are_joined():
    _, devices = flatten(CHAIN, "chain")
    assert (devices[0].name, devices[0].width, devices[0].length) == ("XP1", 2.0, 0.5)


def test_parameters_on_an_instance_are_refused():
    with pytest.raises(LayoutError, match="has parameters"):
        flatten(CASES / "buffers.spice", "buffers")


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("old, new, match", [
    ("W=1 nf=1\nXP2", "W=1 nf=1 ad='0.29\nXP2", "cannot read 'XN1 .*No closing quotation"),
    ("XN1 m1 A VSS VSS", "R1 m1 A 1k\nXN1 m1 A VSS VSS", "no ideal element"),
    ("XN1 m1 A VSS VSS", "V1 A VSS 5\nXN1 m1 A VSS VSS", "no ideal element"),
    ("XN1 m1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5", "XN1 m1 A VSS VSS nokit_nfet", "XN1 is a nokit_nfet"),
    ("XN1 m1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1",
     "XN1 m1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=2", "XN1 has a multiplier"),
    ("XN1 m1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1",
     "XN1 m1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.003 nf=1", "XN1: W/nf of 1.003 um is off the 0.005 um grid"),
    ("XN1 m1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1",
     "XN1 m1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.4 W=1 nf=1", "XN1: L 0.4 um is under the kit's 0.5 um"),
    ("XN1 m1 A VSS VSS", "XN1 m1 A VSS VDD", "XN1: an nfet's body must be VSS"),
    ("XN1 m1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1",
     "XN1 m1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=1", "XN1: fingers of 40 um .* tap's reach"),
])
def test_bad_netlist_is_refused(tmp_path, old, new, match):
    with pytest.raises(LayoutError, match=match):
        plan_of("chain", variant(tmp_path, old, new))


def test_continuation_with_nothing_before_is_refused(tmp_path):
    path = tmp_path / "chain.spice"
    path.write_text("* lone continuation\n+ L=0.5 W=1\n" + CHAIN.read_text())
    with pytest.raises(LayoutError, match=r"chain.spice:2: continuation line with nothing to continue"):
        flatten(path, "chain")


def test_net_with_a_single_pin_is_refused(tmp_path):
    path = variant(tmp_path, ".ends", "XN5 loose A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1\n.ends")
    with pytest.raises(LayoutError, match="net loose has a single pin"):
        build("chain", path)


def test_missing_cell_is_refused():
    with pytest.raises(LayoutError, match=r"holds no \.subckt nokit_cell \(it holds chain\)"):
        flatten(CHAIN, "nokit_cell")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="netlist .*absent.spice cannot be read"):
        flatten(tmp_path / "absent.spice", "chain")


# ---------------------------------------------------------------- placement file

@pytest.mark.parametrize("names, match", [
    (["XP1", "XN1", "XP2", "XN2", "XP3", "XN3", "XP4"], r"missing XN4, unknown none"),
    (["XP1", "XN1", "XP2", "XN2", "XP3", "XN3", "XP4", "XN4", "XN9"], r"missing none, unknown XN9"),
    (["XP1", "XN1", "XP2", "XN2", "XP3", "XN3", "XP4", "XN4", "XN1"], r"must name every device once"),
])
def test_order_must_name_every_device_once(tmp_path, names, match):
    path = placement(tmp_path, f"order = {names!r}\n".replace("'", '"'))
    with pytest.raises(LayoutError, match=match):
        plan_of("chain", CHAIN, path)


def test_pins_must_name_every_signal_port(tmp_path):
    path = placement(tmp_path, 'pins = ["Y", "A"]\n')
    with pytest.raises(LayoutError, match="the pins must name each signal port once: A, B, Y"):
        plan_of("chain", CHAIN, path)


def test_placement_with_an_unknown_key_is_refused(tmp_path):
    path = placement(tmp_path, 'pins = ["A", "B", "Y"]\nrows = 2\n')
    _, devices = flatten(CHAIN, "chain")
    with pytest.raises(LayoutError, match="unknown keys rows"):
        read_placement(path, devices)


def test_missing_placement_is_refused(tmp_path):
    _, devices = flatten(CHAIN, "chain")
    with pytest.raises(LayoutError, match="placement file .*absent.toml is missing"):
        read_placement(tmp_path / "absent.toml", devices)


# ---------------------------------------------------------------- command line

def test_main_writes_the_cell(tmp_path):
    gds = tmp_path / "chain.gds"
    assert main(["chain", "--netlist", str(CHAIN), "--gds", str(gds)]) == 0
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.top_cell().name == "chain"


@pytest.mark.parametrize("cell, netlist", [("chain", "absent.spice"), ("nokit_cell", str(CHAIN))])
def test_main_refusal_writes_nothing(tmp_path, capsys, cell, netlist):
    gds = tmp_path / "chain.gds"
    assert main([cell, "--netlist", netlist, "--gds", str(gds)]) == 1
    assert list(tmp_path.glob("*.gds")) == []
    assert capsys.readouterr().err.startswith("error: ")


def test_main_refuses_a_bad_placement(tmp_path):
    gds = tmp_path / "chain.gds"
    path = placement(tmp_path, 'pins = ["A"]\n')
    assert main(["chain", "--netlist", str(CHAIN), "--placement", str(path), "--gds", str(gds)]) == 1
    assert list(tmp_path.glob("*.gds")) == []
