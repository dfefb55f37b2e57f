# ============================================================================
# test_geometry_straps.py     top-level strap items of the geometry check
# ============================================================================

import klayout.db as db
import pytest

from gainbridge.checks import geometry
from gainbridge.layout import Canvas
from gainbridge.limits import read_limits
from gainbridge.spice import ROOT

LIMITS = read_limits(ROOT / "cells" / "current_limits.toml")
MET5 = LIMITS.metals["met5"]
VIA4 = LIMITS.vias["via4"]
LENGTH = 200.0
TOP = "stage"


def config(path, average, rms, via_average=None):
    lines = ['limits = "cells/current_limits.toml"', "", "[[cell]]", f'name = "{TOP}"', f'gds  = "{path}.gds"',
             "", "[[cell.strap]]", 'label   = "P"', 'layer   = "met5"', f"average = {average}", f"rms     = {rms}"]
    if via_average is not None:
        lines.append(f"via_average = {via_average}")
    text = path.with_suffix(".toml")
    text.write_text("\n".join(lines) + "\n")
    return text


def stage(path, widths, via_cuts=None, wide_cell_strap=True):
    """A top cell with met5 straps of the given widths in series, and a subcell with a wider met5 bus under the first.

    The subcell's bus must not count as a top-level strap. With via_cuts, a
    met4 pad under the last strap takes that many via4 cuts."""
    canvas = Canvas(TOP)
    layout = canvas.layout
    inner = layout.create_cell("bus")
    inner.shapes(layout.layer(72, 20)).insert(db.DBox(0, 0, LENGTH, 40.0))
    if wide_cell_strap:
        canvas.cell.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(0, 0))))
    x = 0.0
    for index, width in enumerate(widths):
        canvas.box("met5", x, 0, x + LENGTH, width)
        if index + 1 < len(widths):
            canvas.box("met5", x + LENGTH - 2, 0, x + LENGTH + 2, max(width, widths[index + 1]))
        x += LENGTH + 10.0
    canvas.label("met5", "P", 5.0, 0.8)
    if via_cuts:
        last = x - 10.0 - LENGTH / 2
        canvas.box("met4", last - 10, 0.2, last + 10, 1.4)
        for index in range(via_cuts):
            left = last - 9 + index * 1.6
            canvas.box("via4", left, 0.4, left + 0.8, 1.2)
    canvas.write(str(path) + ".gds")
    return path


def run(capsys, toml):
    code = geometry.main([str(toml), "--cell", TOP])
    return code, capsys.readouterr().out


def item(out, layer):
    found = [text for text in out.splitlines() if text.startswith(f"{TOP}  strap P {layer}")]
    assert len(found) == 1, out
    return found[0]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ---------------------------------------------------------------- straps at the limits

@pytest.mark.parametrize("scale, verdict", [(0.99, "pass"), (1.01, "FAIL")])
def test_strap_either_side_of_its_average_limit(tmp_path, capsys, scale, verdict):
    width = 10.0
    average = MET5.average * width * scale
    code, out = run(capsys, config(stage(tmp_path / "s", [width]), average, average))
    assert item(out, "met5").endswith(verdict)
    assert code == (0 if verdict == "pass" else 1)


@pytest.mark.parametrize("scale, verdict", [(0.99, "pass"), (1.01, "FAIL")])
def test_strap_either_side_of_its_rms_limit(tmp_path, capsys, scale, verdict):
    width = 10.0
    rms = MET5.rms * width * scale
    code, out = run(capsys, config(stage(tmp_path / "s", [width]), 1.0, rms))
    assert item(out, "met5").endswith(verdict)


def test_cell_bus_under_the_strap_is_not_counted(tmp_path, capsys):
    """The 40 um bus of the subcell would pass; the 10 um top-level strap over it fails."""
    average = MET5.average * 10.0 * 1.01
    code, out = run(capsys, config(stage(tmp_path / "s", [10.0]), average, average))
    assert "10.000 um wide" in item(out, "met5") or "narrowest 10." in item(out, "met5"), out
    assert item(out, "met5").endswith("FAIL")


def two_straps(path, widths):
    """Two separate top-level straps, joined only through a subcell's met5 bus that both overlap."""
    canvas = Canvas(TOP)
    layout = canvas.layout
    inner = layout.create_cell("bus")
    inner.shapes(layout.layer(72, 20)).insert(db.DBox(0, -5.0, 2 * LENGTH + 10, -1.0))
    canvas.cell.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(0, 0))))
    for index, width in enumerate(widths):
        x = index * (LENGTH + 10.0)
        canvas.box("met5", x, -3.0, x + LENGTH, width)
    canvas.label("met5", "P", 5.0, 0.8)
    canvas.write(str(path) + ".gds")
    return path


@pytest.mark.parametrize("widths", [(12.0, 20.0), (20.0, 12.0)])
def test_narrower_of_two_straps_is_judged_in_either_order(tmp_path, capsys, widths):
    average = MET5.average * 16.0
    code, out = run(capsys, config(two_straps(tmp_path / "s", widths), average, average))
    text = item(out, "met5")
    assert "2 top-level pieces" in text, text
    assert "narrowest 15.000 um" in text, text
    assert text.endswith("FAIL")


def test_strap_width_by_hand(tmp_path, capsys):
    """A 200 x 10 um strap: P/4 - sqrt((P/4)^2 - A) = 105 - sqrt(105^2 - 2000) = 10 um; 30 mA is 3.0 mA/um."""
    code, out = run(capsys, config(stage(tmp_path / "s", [10.0], wide_cell_strap=False), 30.0, 30.0))
    text = item(out, "met5")
    assert "narrowest 10.000 um" in text and "3 mA/um average" in text, text


# ---------------------------------------------------------------- via groups

@pytest.mark.parametrize("cuts, verdict", [(2, "FAIL"), (3, "pass")])
def test_via_group_one_short_fails(tmp_path, capsys, cuts, verdict):
    """2.0 mA through via4 groups: three cuts carry 0.667 mA each, two 1.0 mA, against 0.93 mA."""
    code, out = run(capsys, config(stage(tmp_path / "s", [10.0], via_cuts=cuts), 1.0, 1.0, via_average=2.0))
    assert item(out, "via4").endswith(verdict)


# ---------------------------------------------------------------- refusals

def test_missing_label_exits_2(tmp_path, capsys):
    path = stage(tmp_path / "s", [10.0])
    toml = config(path, 1.0, 1.0)
    toml.write_text(toml.read_text().replace('label   = "P"', 'label   = "Q"'))
    code = geometry.main([str(toml), "--cell", TOP])
    assert code == 2
    assert "label Q" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (("layer   = \"met5\"", "layer   = \"via4\""), "not one of"),
    (("rms     = 1.0", "rms     = 0.5"), "below its average"),
    (("average = 1.0", "average = -1.0"), "positive number"),
])
def test_garbled_strap_exits_2(tmp_path, capsys, change, message):
    toml = config(stage(tmp_path / "s", [10.0]), 1.0, 1.0)
    toml.write_text(toml.read_text().replace(*change))
    code = geometry.main([str(toml), "--cell", TOP])
    assert code == 2
    assert message in capsys.readouterr().err
