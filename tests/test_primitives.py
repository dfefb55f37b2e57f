# ============================================================================
# test_primitives.py     primitive test cells from the parameter file
# ============================================================================

import re
from pathlib import Path

import pytest

from gainbridge.checks.rings import is_closed
from gainbridge.layout.primitives import CELLS, build, main, read_params

PARAMS = "cells/primitives/params.toml"
GOOD = Path(PARAMS).read_text()


@pytest.fixture(scope="module")
def cells():
    return {name: build(name, array) for name, array in read_params(PARAMS).items()}


def run(tmp_path, text, cell="ring_p"):
    params = tmp_path / "params.toml"
    if text is not None:
        params.write_text(text)
    gds, spice = tmp_path / f"{cell}.gds", tmp_path / f"{cell}.spice"
    code = main([cell, "--params", str(params), "--gds", str(gds), "--spice", str(spice)])
    return code, gds, spice


# ---------------------------------------------------------------- good input

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_each_cell_writes_both_views(tmp_path, cell):
    code, gds, spice = run(tmp_path, GOOD, cell)
    assert code == 0 and gds.exists()
    lines = spice.read_text().splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [f".subckt {cell} {' '.join(CELLS[cell]['ports'])}"]
    body = "VSS" if CELLS[cell]["polarity"] == "n" else "VDD"
    devices = [line.split() for line in lines if line.startswith("XM")]
    assert len(devices) == 1 and devices[0][:5] == ["XM0", "D", "G", "S", body]

    # one kit device holds every finger and the junctions they draw
    array = read_params(PARAMS)[cell]
    sizes = {key: float(value) for key, value in (word.split("=") for word in devices[0][6:])}
    totals = [sum(side) for side in zip(*array.junctions())]
    assert sizes == pytest.approx({"w": array.fingers * array.finger_width, "l": array.length,
                                   "nf": array.fingers, **dict(zip(("ad", "as", "pd", "ps"), totals))}, rel=1e-6)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_every_port_is_labelled(cells, cell):
    texts = set()
    layout = cells[cell].layout
    for index in layout.layer_indexes():
        for shape in cells[cell].cell.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    assert texts == set(CELLS[cell]["ports"])


def test_mos_arrays_have_an_inner_tap_column(cells):
    for cell in ("mos_n", "mos_p"):
        assert len(read_params(PARAMS)[cell].blocks()) == 2


# ---------------------------------------------------------------- rings

def test_ring_p_closed(cells):
    canvas = cells["ring_p"]
    p_ring = canvas.region("tap") & canvas.region("psdm")
    assert is_closed(p_ring, canvas.region("diff"))
    assert canvas.region("nwell").is_empty()


def test_ring_n_closed_inside_its_well(cells):
    canvas = cells["ring_n"]
    n_ring = canvas.region("tap") & canvas.region("nsdm")
    assert is_closed(n_ring, canvas.region("diff"))
    assert (n_ring - canvas.region("nwell")).is_empty()


def test_collector_outside_the_p_ring(cells):
    canvas = cells["ring_collector"]
    p_ring = canvas.region("tap") & canvas.region("psdm")
    n_ring = canvas.region("tap") & canvas.region("nsdm")
    assert is_closed(p_ring, canvas.region("diff"))
    assert is_closed(n_ring, p_ring)
    assert is_closed(canvas.region("nwell"), p_ring)


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("[ring_p\nfingers = 3\n", "cannot be read"),
    (GOOD.replace("finger_width = 5.0", "finger_width = 1.0", 1), "needs at least 1.26"),
    (GOOD.replace("fingers      = 4", "fingers      = 0", 1), "at least 1"),
    (GOOD.replace('"nfet_g5v0d10v5"', '"nokit__nfet_g5v0d10v5"', 1), "unknown device"),
    (GOOD.replace('"nfet_g5v0d10v5"', '"pfet_g5v0d10v5"', 1), "not an nfet"),
    (GOOD.replace("block_fingers = 3", "block_fingers = 3.0", 1), "block_fingers .* must be int"),
    (GOOD.replace("length       = 0.5       # um\n\n[ring_n]", "\n[ring_n]"), "missing keys length"),
    (GOOD.replace("fingers      = 4", "fingers      = 4\nfinger = 4", 1), "unknown keys finger"),
    (GOOD + "[ring_m]\nfingers = 4\n", r"unknown cells ring_m"),
    (GOOD.split("[mos_p]")[0], r"no \[mos_p\] table"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, capsys, text, words):
    code, gds, spice = run(tmp_path, text)
    assert code == 1
    assert not gds.exists() and not spice.exists()
    assert re.search(words, capsys.readouterr().err)
