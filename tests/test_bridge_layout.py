# ============================================================================
# test_bridge_layout.py     top cell of the stage
# ============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from gainbridge.layout import LayoutError
from gainbridge.layout.bridge import CONTROL, SWITCHES, Stage, fit, main, read_floorplan

ROOT = Path(__file__).resolve().parent.parent
FLOORPLAN = ROOT / "cells" / "bridge" / "floorplan.toml"
GDS = ROOT / "build" / "gds"
SPICE = ROOT / "build" / "spice"
GOOD = {"leg_gap": 10.0, "switch_gap": 4.0, "vss_rail": 8.0, "vdd_rail": 8.0, "spine": 6.0}

LABELS = ("GPA", "GNA", "GPB", "GNB", "EN", "PHA", "PHB", "OUTA", "OUTB", "VDD", "VSS", "VLOGIC",
          "RUN", "ARM", "PHA_H", "PHB_H", "EN_H", "xif/xls_pha/n")


def floorplan(tmp_path, **changes):
    """A floorplan file from GOOD; a change to None leaves that key out."""
    values = {**GOOD, **changes}
    lines = [f"{key} = {value}" for key, value in values.items() if value is not None]
    path = tmp_path / "floorplan.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- floorplan file

def test_real_floorplan_reads():
    values = read_floorplan(FLOORPLAN)
    assert set(values) == set(GOOD)
    assert all(isinstance(value, float) and value > 0 for value in values.values())


def test_written_floorplan_reads(tmp_path):
    assert read_floorplan(floorplan(tmp_path, spine=2)) == {**GOOD, "spine": 2.0}


def test_missing_key_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="unknown keys none, missing switch_gap"):
        read_floorplan(floorplan(tmp_path, switch_gap=None))


def test_unknown_key_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="unknown keys row_gap, missing none"):
        read_floorplan(floorplan(tmp_path, row_gap=3.0))


@pytest.mark.parametrize("value", ["-4.0", "0", '"4.0"', "true", "nan", "[4.0]"])
def test_bad_length_is_refused(tmp_path, value):
    with pytest.raises(LayoutError, match="switch_gap must be a positive length in um"):
        read_floorplan(floorplan(tmp_path, switch_gap=value))


@pytest.mark.parametrize("key", ["spine", "vss_rail", "vdd_rail"])
def test_narrow_met5_is_refused(tmp_path, key):
    read_floorplan(floorplan(tmp_path, **{key: 1.6}))
    with pytest.raises(LayoutError, match="met5 pieces must be at least 1.6 um wide"):
        read_floorplan(floorplan(tmp_path, **{key: 1.55}))


def test_missing_floorplan_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="floorplan file .*absent.toml is missing"):
        read_floorplan(tmp_path / "absent.toml")


# ---------------------------------------------------------------- placing

@pytest.mark.parametrize("mirror_x", [False, True])
@pytest.mark.parametrize("mirror_y", [False, True])
def test_fit_puts_the_box_at_the_corner(mirror_x, mirror_y):
    box = db.DBox(1.0, 2.0, 11.0, 5.0)
    placed = fit("dut", box, -20.0, 7.5, mirror_x, mirror_y)
    extent = placed.extent
    assert (extent.left, extent.bottom, extent.right, extent.top) == (-20.0, 7.5, -10.0, 10.5)

    # the box's lower left corner lands on the mirrored side
    x, y = placed.point(1.0, 2.0)
    assert x == (-10.0 if mirror_x else -20.0)
    assert y == (10.5 if mirror_y else 7.5)


# ---------------------------------------------------------------- the stage

def test_missing_cell_gds_is_named(tmp_path):
    for cell in CONTROL:
        assert (SPICE / f"{cell}.spice").exists(), f"{cell}.spice is missing; run make schematics"
    empty = tmp_path / "gds"
    empty.mkdir()
    with pytest.raises(LayoutError, match=r"gds/interface\.gds is missing; build the cells first"):
        Stage(empty, SPICE, ROOT / "cells", FLOORPLAN)


def test_stage_writes_its_labels(tmp_path):
    missing = [cell for cell in (*CONTROL, *SWITCHES) if not (GDS / f"{cell}.gds").exists()]
    if missing:
        pytest.fail(f"cell GDS absent from {GDS}: {', '.join(missing)}; run make logic-layouts layout")
    gds = tmp_path / "bridge.gds"
    code = main(["--cells", str(GDS), "--netlists", str(SPICE), "--placements", str(ROOT / "cells"),
                 "--floorplan", str(FLOORPLAN), "--gds", str(gds)])
    assert code == 0 and gds.exists()

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "bridge"
    texts = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    assert set(LABELS) <= texts
