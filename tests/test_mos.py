# ============================================================================
# test_mos.py     multi-finger MOS array generator
# ============================================================================

import pytest

from gainbridge.layout import Canvas, LayoutError, MosArray


def draw(tmp_path, array):
    canvas = Canvas("dut")
    array.draw(canvas)
    path = tmp_path / "dut.gds"
    canvas.write(path)
    return path


# ---------------------------------------------------------------- gate count

@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
@pytest.mark.parametrize("fingers", [3, 53])
def test_gate_count_equals_fingers(tmp_path, layer, device, fingers):
    path = draw(tmp_path, MosArray(device, 5.0, fingers))
    gates = layer(path, "poly") & layer(path, "diff")
    assert gates.count() == fingers


def test_gate_size(tmp_path, layer):
    path = draw(tmp_path, MosArray("nfet_g5v0d10v5", 40.0, 4))
    gates = layer(path, "poly") & layer(path, "diff")
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (500, 40000)


def test_blocks_stay_within_tap_reach():
    array = MosArray("nfet_g5v0d10v5", 40.0, 125)
    assert sum(array.blocks()) == 125
    assert max(array.blocks()) <= array.block_fingers
    assert max(array.blocks()) - min(array.blocks()) <= 1


def test_straps_alternate_from_source():
    nets = [net for _, _, net in MosArray("nfet_g5v0d10v5", 40.0, 8).straps()]
    assert nets == ["S", "D"] * 4


# ---------------------------------------------------------------- refused input

@pytest.mark.parametrize("arguments, words", [
    (("nfet_g5v0d10v5", 0.41, 4), "below the kit's minimum"),
    (("pfet_g5v0d10v5", 0.3, 4), "below the kit's minimum"),
    (("nfet_g5v0d10v5", 1.255, 4), "no room for a source and a drain strap"),
    (("nfet_g5v0d10v5", 5.0, 1), "no room for a source and a drain met3 column"),
    (("nfet_g5v0d10v5", 5.0, 0), "at least 1"),
    (("nfet_g5v0d10v5", 5.0, -3), "at least 1"),
    (("nfet_g5v0d10v5", 5.0, 2.5), "whole number"),
    (("nokit__nfet_g5v0d10v5", 5.0, 4), "unknown device"),
    (("nfet_g5v0d10v5", 5.0021, 4), "off the"),
    (("nfet_g5v0d10v5", float("nan"), 4), "must be a number"),
])
def test_refused(tmp_path, arguments, words):
    with pytest.raises(LayoutError, match=words):
        draw(tmp_path, MosArray(*arguments))
    assert not (tmp_path / "dut.gds").exists()


def test_least_width_is_what_the_rules_give():
    assert MosArray.least_width() == 1.26


@pytest.mark.parametrize("arguments", [
    ("nfet_g5v0d10v5", 1.26, 2),
    ("pfet_g5v0d10v5", 1.26, 2),
])
def test_smallest_accepted(tmp_path, layer, arguments):
    path = draw(tmp_path, MosArray(*arguments))
    assert (layer(path, "poly") & layer(path, "diff")).count() == arguments[2]


def test_short_gate_refused():
    with pytest.raises(LayoutError, match="gate length"):
        MosArray("nfet_g5v0d10v5", 5.0, 4, length=0.35).check()


def test_block_width_against_tap_reach():
    MosArray("nfet_g5v0d10v5", 5.0, 40, block_fingers=31).check()
    with pytest.raises(LayoutError, match="from a tap contact"):
        MosArray("nfet_g5v0d10v5", 5.0, 40, block_fingers=32).check()
