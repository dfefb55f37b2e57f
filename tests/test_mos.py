# ============================================================================
# test_mos.py     multi-finger MOS array generator
# ============================================================================

import klayout.db as db
import pytest

from gainbridge.checks.geometry import Cell, Net, check_cell
from gainbridge.layout import Canvas, LayoutError, MosArray
from gainbridge.layout.mos import LIMITS as LIMITS_PATH
from gainbridge.layout.mos import current_limits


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


# ---------------------------------------------------------------- contact columns

@pytest.mark.parametrize("columns, stripe, pitch", [(1, 0.34, 0.84), (2, 0.68, 1.18)])
def test_contact_columns_set_the_stripe(tmp_path, layer, columns, stripe, pitch):
    array = MosArray("nfet_g5v0d10v5", 5.0, 4, block_fingers=21, contact_columns=columns)
    assert (array.stripe, array.pitch) == (stripe, pitch)
    path = draw(tmp_path, array)

    # the middle stripe's licon cuts, read from the GDS
    middle = array.stripes()[2][0]
    box = db.Box(round(1000 * middle), 0, round(1000 * (middle + stripe)), 5000)
    cuts = layer(path, "licon") & db.Region(box)
    assert cuts.count() == array.contacts_per_stripe() == columns * 14
    mcon = layer(path, "mcon") & db.Region(box)
    assert len({shape.bbox().left for shape in mcon.each()}) == columns


def test_widest_block_by_hand():
    # (2 (14 - 0.4 - 0.3) - stripe) / pitch: 26.26 / 0.84 = 31.3 and 25.92 / 1.18 = 21.97
    assert MosArray("nfet_g5v0d10v5", 40.0, 8).widest_block() == 31
    assert MosArray("nfet_g5v0d10v5", 40.0, 8, contact_columns=2).widest_block() == 21
    MosArray("nfet_g5v0d10v5", 40.0, 44, contact_columns=2, block_fingers=21).check()
    with pytest.raises(LayoutError, match="from a tap contact"):
        MosArray("nfet_g5v0d10v5", 40.0, 44, contact_columns=2, block_fingers=22).check()


@pytest.mark.parametrize("columns", [0, 3, True, "2"])
def test_contact_columns_other_than_one_or_two_fail(columns):
    with pytest.raises(LayoutError, match="contact_columns must be one of 1, 2"):
        MosArray("nfet_g5v0d10v5", 5.0, 4, block_fingers=21, contact_columns=columns).check()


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


# ---------------------------------------------------------------- current sizing

LONG = ("nfet_g5v0d10v5", 5.0, 60)          # 27 met3 columns; the met4 buses bind first
LIMITS = current_limits(str(LIMITS_PATH))


def labelled(tmp_path, array):
    canvas = Canvas("dut")
    for name, (metal, x, y) in array.draw(canvas).items():
        canvas.label(metal, name, x, y)
    path = tmp_path / "dut.gds"
    canvas.write(path)
    return path


def judged(path, array):
    nets = tuple(Net(label, array.top, array.average_ma, array.rms_ma) for label in ("D", "S"))
    items = check_cell(Cell("dut", str(path), (), nets), LIMITS)
    return [item for item in items if item.status != "skipped"]


@pytest.mark.parametrize("options", [
    {},
    {"fill": True},
    {"fill": True, "top": "met5", "spread": ("via3", "via4")},
    {"top": "met5", "spread": ("via1", "via2", "via3", "via4")},
    {"fill": True, "top": "met5", "spread": ("via3", "via4"), "contact_columns": 2, "block_fingers": 21},
    {"spread": ("via1",), "contact_columns": 2, "block_fingers": 21},
])
def test_sized_array_passes_the_geometry_check(tmp_path, options):
    array = MosArray(*LONG, average_ma=5.0, rms_ma=8.0, **options)
    items = judged(labelled(tmp_path, array), array)
    assert items and all(item.status == "pass" for item in items)


def test_current_that_fits_and_one_just_past(tmp_path):
    # met4 offers (5 - 0.5) / 2 = 2.25 um per bus, 2.25 * 2.544 = 5.724 mA average
    array = MosArray(*LONG, average_ma=5.72, rms_ma=8.0)
    assert array.buses() == [(0.0, 2.25, "S"), (2.75, 5.0, "D")]
    assert all(item.status == "pass" for item in judged(labelled(tmp_path, array), array))
    with pytest.raises(LayoutError, match=r"5.73 mA average and 8 mA RMS need met4 buses at least 2.252 um wide "
                                          r"\(1 per net\), but this array has room for 2.250 um"):
        MosArray(*LONG, average_ma=5.73, rms_ma=8.0).check()


def test_filled_array_refuses_what_its_finger_cannot_carry():
    with pytest.raises(LayoutError, match="need met4 buses at least"):
        MosArray(*LONG, average_ma=5.73, rms_ma=8.0, fill=True).check()
    MosArray(*LONG, average_ma=5.72, rms_ma=8.0, fill=True).check()


def test_sized_bus_by_hand():
    # 3 mA average over 2.544 mA/um is 1.179 um; 5 mA RMS over 5.5744 mA/um is 0.897 um
    array = MosArray(*LONG, average_ma=3.0, rms_ma=5.0)
    assert LIMITS.metals["met4"].average == 2.544 and LIMITS.metals["met4"].rms == 5.5744
    assert array.sizes().bus == 1.18
    # RMS sets it when it needs more: 9 mA over 5.5744 mA/um is 1.615 um
    assert MosArray(*LONG, average_ma=3.0, rms_ma=9.0).sizes().bus == 1.615


def test_worst_net_sets_the_columns():
    # 27 columns: 14 source, 13 drain; the drain's share per column is the larger
    loads = {(load.layer, load.net): load for load in MosArray(*LONG, average_ma=3.0, rms_ma=5.0).loads()}
    assert (loads["met3", "S"].pieces, loads["met3", "D"].pieces) == (14, 13)
    assert loads["met3", "D"].average == pytest.approx(3.0 / 13)
    assert loads["met3", "D"].ratio > loads["met3", "S"].ratio


def test_no_current_draws_the_narrowest_pieces():
    array = MosArray(*LONG)
    straps, columns, buses = array.straps(), array.columns(), array.buses()
    assert {round(top - bottom, 3) for bottom, top, _ in straps} == {0.37}
    assert {round(right - left, 3) for left, right, _ in columns} == {0.38}
    assert [round(top - bottom, 3) for bottom, top, _ in buses] == [0.38, 0.38]
    assert "narrowest the rules allow" in array.note()
    assert MosArray(*LONG, average_ma=3.0, rms_ma=5.0).note() is None
    assert "not checked" in MosArray(*LONG, fill=True).note()


def test_spread_vias_stand_apart(tmp_path, layer):
    array = MosArray(*LONG, fill=True, top="met5", spread=("via3", "via4"))
    path = labelled(tmp_path, array)
    for via, space in (("via3", 0.205), ("via4", 0.805)):
        cuts = layer(path, via)
        assert cuts.count() == cuts.merged().count()
        assert cuts.space_check(round(space * 1000)).is_empty()
        assert not cuts.space_check(round(space * 1000) + 1).is_empty()


@pytest.mark.parametrize("options, words", [
    ({"average_ma": 3.0}, "both its average and its RMS"),
    ({"average_ma": -1.0, "rms_ma": 2.0}, "positive number of mA"),
    ({"average_ma": float("nan"), "rms_ma": 2.0}, "positive number of mA"),
    ({"average_ma": "3", "rms_ma": 4.0}, "positive number of mA"),
    ({"average_ma": 3.0, "rms_ma": 2.9}, "below the average"),
    ({"top": "met6"}, "top metal"),
    ({"spread": ("via5",)}, "spread"),
    ({"bus_reach": -1.0}, "bus_reach"),
    ({"bus_reach": 0.0021}, "off the"),
    ({"fill": "yes"}, "true or false"),
])
def test_refused_options(options, words):
    with pytest.raises(LayoutError, match=words):
        MosArray(*LONG, **options).check()


def test_met5_needs_room_for_two_buses():
    MosArray("nfet_g5v0d10v5", 4.8, 4, top="met5").check()
    with pytest.raises(LayoutError, match="two met5 buses"):
        MosArray("nfet_g5v0d10v5", 4.795, 4, top="met5").check()


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("[derating\n", "cannot be read"),
    ("[derating]\nfactor = 1.0\n", "has no"),
])
def test_missing_or_garbled_limits_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LayoutError, match=words):
        MosArray(*LONG, average_ma=3.0, rms_ma=5.0, limits=str(path)).check()


@pytest.mark.parametrize("options", [{}, {"fill": True, "top": "met5", "spread": ("via3", "via4")},
                                     {"fill": True, "top": "met5", "spread": ("via3", "via4"), "contact_columns": 2,
                                      "block_fingers": 21}])
def test_loads_are_the_geometry_checks_figures(tmp_path, options):
    array = MosArray(*LONG, average_ma=5.0, rms_ma=8.0, **options)
    items = {tuple(item.text.split()[2:4]): item.text for item in judged(labelled(tmp_path, array), array)}
    for load in array.loads():
        text = items[load.net, load.layer]
        if load.layer.startswith("met"):
            assert f"carries {load.average:.4g} mA average and {load.rms:.4g} mA rms" in text
        else:
            assert f"{load.pieces} cluster" in text and f"{load.average:.4g} mA average per cut" in text
