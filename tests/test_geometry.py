# ============================================================================
# test_geometry.py     geometry check on synthetic cells
# ============================================================================

import math
import re

import klayout.db as db
import pytest

from gainbridge.checks import geometry
from gainbridge.limits import read_limits
from gainbridge.layout import Canvas, tap_ring
from gainbridge.layout.switch import build, read_params
from gainbridge.layout.tech import LAYERS, snap, snap_up
from gainbridge.spice import ROOT

CASES = ROOT / "tests" / "cases" / "geometry"
STRAPS = CASES / "straps.toml"
LIMITS = read_limits(ROOT / "cells" / "current_limits.toml")
LENGTH = 100.0
PAD = 80.0


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run(capsys, gds, cell, config=STRAPS):
    code = geometry.main([str(config), "--cell", cell, "--gds", str(gds)])
    output = capsys.readouterr()
    return code, output.out, output.err


def line(out, cell, item):
    found = [text for text in out.splitlines() if text.startswith(f"{cell}  {item}")]
    assert len(found) == 1, out
    return found[0]


# ---------------------------------------------------------------- drawing

def stack(canvas, x0, y0, top, size=PAD):
    """Square pads from li up to top, joined by a large cut array on every via layer."""
    pads = ["li", "met1", "met2", "met3", "met4"]
    cuts = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}
    middle = size / 2
    for metal in pads[:pads.index(top) + 1]:
        canvas.box(metal, x0, y0, x0 + size, y0 + size)
        if metal in cuts:
            canvas.cuts(cuts[metal], x0 + middle - 7.5, y0 + middle - 7.5, x0 + middle + 7.5, y0 + middle + 7.5)


def strap_cell(path, name, width, vias=None):
    """A met4 strap labelled A, with via3 at its right end into a met3 pad on a stack down to li."""
    canvas = Canvas(name)
    canvas.box("met4", 0, 0, LENGTH, width)
    canvas.label("met4", "A", LENGTH / 2, width / 2)
    if vias is None:
        canvas.cuts("via3", LENGTH - 20, 0.1, LENGTH - 0.1, width - 0.1)
    else:
        across, up = vias
        for column in range(across):
            for row in range(up):
                x, y = LENGTH - 10 + column * 0.4, width / 2 - 2 + row * 0.4
                canvas.box("via3", x, y, x + 0.2, y + 0.2)
    stack(canvas, LENGTH - PAD, width / 2 - PAD / 2, "met3")
    canvas.write(path)
    return path


def need(average, rms, metal="met4"):
    limit = LIMITS.metals[metal]
    return max(average / limit.average, rms / limit.rms)


# ---------------------------------------------------------------- metal width at the limits

@pytest.mark.parametrize("cell, average, rms, limited", [
    ("average_limited", 40.0, 50.0, "average"),
    ("rms_limited", 20.0, 60.0, "rms"),
])
@pytest.mark.parametrize("scale, verdict", [(0.99, "FAIL"), (1.01, "pass")])
def test_strap_one_percent_either_side_of_its_limit(tmp_path, capsys, cell, average, rms, limited, scale, verdict):
    limit = LIMITS.metals["met4"]
    assert (average / limit.average > rms / limit.rms) == (limited == "average")
    width = snap(need(average, rms) * scale)
    code, out, _ = run(capsys, strap_cell(tmp_path / "strap.gds", cell, width), cell)

    text = line(out, cell, "net A met4")
    assert text.endswith(verdict)
    assert f"worst {width:.3f} um wide" in text
    assert code == (1 if verdict == "FAIL" else 0)
    assert out.splitlines()[-1] == f"failures: {int(verdict == 'FAIL')} of 8 items"


def test_strap_at_its_rms_width_fails_on_its_average(tmp_path, capsys):
    limit = LIMITS.metals["met4"]
    width = snap_up(92.0 / limit.rms)
    code, out, _ = run(capsys, strap_cell(tmp_path / "strap.gds", "at_rms_width", width), "at_rms_width")

    text = line(out, "at_rms_width", "net A met4")
    average = float(re.search(r"([\d.]+) mA/um average", text).group(1))
    rms = float(re.search(r"([\d.]+) mA/um rms", text).group(1))
    assert rms <= limit.rms < rms * 1.001
    assert average > limit.average
    assert text.endswith("FAIL") and code == 1


# ---------------------------------------------------------------- via count

def via_cell(path, cuts):
    """A met2 strap labelled A, into a met1 pad through one row of via1 at the minimum pitch."""
    canvas = Canvas("via_group")
    canvas.box("met2", 0, 0, LENGTH, 10)
    canvas.label("met2", "A", LENGTH / 2, 5)
    for index in range(cuts):
        x = LENGTH - 8 + index * 0.32
        canvas.box("via1", x, 4.9, x + 0.15, 5.05)
    stack(canvas, LENGTH - 20, 5 - PAD / 2, "met1")
    canvas.write(path)
    return path


@pytest.mark.parametrize("short, verdict", [(1, "FAIL"), (0, "pass")])
def test_via_group_one_short_fails_and_just_enough_passes(tmp_path, capsys, short, verdict):
    enough = math.ceil(1.0 / LIMITS.vias["via1"].average)
    assert enough - 1.0 / LIMITS.vias["via1"].average > 0.1
    code, out, _ = run(capsys, via_cell(tmp_path / "via.gds", enough - short), "via_group")

    text = line(out, "via_group", "net A via1")
    assert f"1 cluster, worst {enough - short} cuts" in text
    assert text.endswith(verdict)
    assert code == (1 if verdict == "FAIL" else 0)


@pytest.mark.parametrize("gaps, count", [((170, 174), 1), ((170, 175), 2), ((175, 175), 3)])
def test_cuts_a_grid_step_past_the_spacing_are_apart(gaps, count):
    cuts, x = db.Region(), 0
    for gap in (0, *gaps):
        x += gap
        cuts.insert(db.Box(x, 0, x + 150, 150))
        x += 150
    assert len(geometry.clusters(cuts, "via1")) == count


# ---------------------------------------------------------------- a strap by hand

def test_strap_and_via_count_by_hand(tmp_path, capsys):
    # met4 strap 12 um wide, 25 mA average and 50 mA rms, all of it on the entry layer
    factor = math.exp(0.7 / (2 * 8.617333262e-5) * (1 / 398.15 - 1 / 363.15))   # 0.37412
    average_density, average_limit = 25 / 12, 6.8 * factor                       # 2.083 < 2.544 mA/um
    rms_density, rms_limit = 50 / 12, 14.9 * factor                              # 4.167 < 5.574 mA/um
    # via3 at 0.48 mA * 0.37412 = 0.1796 mA per cut needs 25 / 0.1796 = 139.2, so 140 cuts; 12 x 12 are drawn
    needed = math.ceil(25 / (0.48 * factor))
    per_cut = 25 / 144                                                           # 0.1736 mA
    assert needed == 140

    code, out, _ = run(capsys, strap_cell(tmp_path / "hand.gds", "by_hand", 12.0, vias=(12, 12)), "by_hand")
    metal = line(out, "by_hand", "net A met4")
    via = line(out, "by_hand", "net A via3")

    assert "1 piece, worst 12.000 um wide" in metal and "entry layer, no credit" in metal
    assert float(re.search(r"([\d.]+) mA/um average", metal).group(1)) == pytest.approx(average_density, rel=1e-3)
    assert float(re.search(r"\(limit ([\d.]+)\), [\d.]+ mA/um rms", metal).group(1)) == pytest.approx(average_limit, rel=1e-4)
    assert float(re.search(r"([\d.]+) mA/um rms", metal).group(1)) == pytest.approx(rms_density, rel=1e-3)
    assert float(re.search(r"rms \(limit ([\d.]+)\)", metal).group(1)) == pytest.approx(rms_limit, rel=1e-4)
    assert "1 cluster, worst 144 cuts" in via
    assert float(re.search(r"([\d.]+) mA average per cut", via).group(1)) == pytest.approx(per_cut, rel=1e-3)
    assert float(re.search(r"\(limit ([\d.]+)\)", via).group(1)) == pytest.approx(0.48 * factor, rel=1e-3)
    assert metal.endswith("pass") and via.endswith("pass") and code == 0


# ---------------------------------------------------------------- the worse of two

def two_straps_cell(path, widths):
    """A met4 bus labelled A over two met3 straps of the given widths, on one stack down to li."""
    canvas = Canvas("two_straps")
    canvas.box("met4", 0, 60, LENGTH, 100)
    canvas.label("met4", "A", LENGTH / 2, 80)
    for left, width in zip((10.0, 60.0), widths):
        canvas.box("met3", left, 0, left + width, 100)
        canvas.cuts("via3", left + 0.1, 70, left + width - 0.1, 90)
        canvas.cuts("via2", left + 0.1, 0.1, left + width - 0.1, 9.9)
    for metal in ("met2", "met1", "li"):
        canvas.box(metal, 0, -30, LENGTH, 10)
    canvas.cuts("via1", 40, -20, 60, 0)
    canvas.cuts("mcon", 40, -20, 60, 0)
    canvas.write(path)
    return path


@pytest.mark.parametrize("widths, left", [((3.0, 4.0), 10.0), ((4.0, 3.0), 60.0)])
def test_worse_strap_and_cluster_reported_in_either_order(tmp_path, capsys, widths, left):
    code, out, _ = run(capsys, two_straps_cell(tmp_path / "two.gds", widths), "two_straps")
    metal = line(out, "two_straps", "net A met3")
    via = line(out, "two_straps", "net A via3")
    centre = f"({left + 1.5:.2f}, 50.00)"

    # 8 mA over 3 um is past the limit, 8 mA over 4 um is not
    assert f"2 pieces, worst 3.000 um wide at {centre}, fed by 1 cluster" in metal
    assert metal.endswith("FAIL") and code == 1
    assert f"2 clusters, worst 350 cuts at ({left + 1.5:.2f}, 80.00)" in via


# ---------------------------------------------------------------- rings

def ring_cell(path, cut=None):
    canvas = Canvas("ring")
    canvas.box("diff", 1, 1, 9, 5)
    canvas.box("nsdm", 0.875, 0.875, 9.125, 5.125)
    tap_ring(canvas, db.DBox(0, 0, 10, 6), "p")
    if cut is not None:
        shapes = canvas.cell.shapes(canvas.layer("tap"))
        region = db.Region(shapes) - db.Region(db.DBox(*cut).to_itype(0.001))
        shapes.clear()
        shapes.insert(region)
    canvas.write(path)
    return path


@pytest.mark.parametrize("cut, verdict", [
    (None, "is closed  pass"),
    ((-1, 6, 11, 7), "is open  FAIL"),            # the top side removed
    ((5, 6, 5.001, 7), "is open  FAIL"),          # a gap of 0.001 um in the top side
    ((5, -1, 5.004, 0), "is open  FAIL"),         # a gap of 0.004 um in the bottom side
])
def test_ring(tmp_path, capsys, cut, verdict):
    code, out, _ = run(capsys, ring_cell(tmp_path / "ring.gds", cut), "ring")

    assert line(out, "ring", "ring p+").endswith(verdict)
    assert code == (0 if verdict.endswith("pass") else 1)


# ---------------------------------------------------------------- inputs it cannot read

def without_layer(path, name):
    strap_cell(path, "by_hand", 12.0)
    layout = db.Layout()
    layout.read(str(path))
    layout.delete_layer(layout.find_layer(*LAYERS[name]))
    layout.write(str(path))
    return path


def unlabelled(path):
    canvas = Canvas("by_hand")
    canvas.box("met4", 0, 0, LENGTH, 12)
    canvas.label("met4", "B", LENGTH / 2, 6)
    canvas.cuts("via3", LENGTH - 20, 0.1, LENGTH - 0.1, 11.9)
    stack(canvas, LENGTH - PAD, 6 - PAD / 2, "met3")
    canvas.write(path)
    return path


def garbage(path):
    path.write_text("not a GDS stream")
    return path


def renamed(path):
    strap_cell(path, "other", 12.0)
    return path


@pytest.mark.parametrize("make, config, message", [
    (lambda path: path, STRAPS, "GDS {gds} is missing"),
    (lambda path: without_layer(path, "via3"), STRAPS, "layer via3 (70/44) is not in {gds}"),
    (garbage, STRAPS, "GDS {gds} cannot be read"),
    (renamed, STRAPS, "cell by_hand is not in {gds}, which holds other"),
    (unlabelled, STRAPS, "label A is not on met4 in cell by_hand"),
    (renamed, CASES / "garbled_current.toml", "average of net A of cell by_hand"),
    (renamed, CASES / "garbled_syntax.toml", "cannot be read"),
    (renamed, CASES / "rms_below_average.toml", "rms current of 25 mA, below its average of 50 mA"),
    (renamed, CASES / "unknown_layer.toml", "names unknown layer 'pdsm'"),
    (renamed, CASES / "missing_limits.toml", "limits file cells/no_such_limits.toml is missing"),
])
def test_unreadable_input_exits_2_without_a_pass(tmp_path, capsys, make, config, message):
    gds = make(tmp_path / "cell.gds")
    cell = "ring" if "unknown_layer" in str(config) else "by_hand"
    code, out, err = run(capsys, gds, cell, config)

    assert code == 2
    assert message.format(gds=gds) in err
    assert "pass" not in out and out == ""


def test_missing_configuration_exits_2(tmp_path, capsys):
    code, out, err = run(capsys, strap_cell(tmp_path / "strap.gds", "by_hand", 12.0), "by_hand", tmp_path / "none.toml")

    assert code == 2 and f"configuration {tmp_path / 'none.toml'} is missing" in err and out == ""


def test_cell_not_in_configuration_exits_2(tmp_path, capsys):
    code, out, err = run(capsys, strap_cell(tmp_path / "strap.gds", "by_hand", 12.0), "nocell")

    assert code == 2 and "cell nocell is not in" in err and out == ""


def test_ring_layer_missing_exits_2(tmp_path, capsys):
    path = tmp_path / "ring.gds"
    canvas = Canvas("ring")
    canvas.box("diff", 1, 1, 9, 5)
    canvas.box("nsdm", 0.875, 0.875, 9.125, 5.125)
    canvas.ring("tap", db.DBox(0, 0, 10, 6), 0.6)
    canvas.write(path)
    code, out, err = run(capsys, path, "ring")

    assert code == 2 and "layer psdm (94/20) is not in" in err and out == ""


# ---------------------------------------------------------------- the switch cells as drawn

@pytest.fixture(scope="module")
def small_switches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switches")
    params = folder / "params.toml"
    params.write_text(
        '[switch_n]\ndevice = "nfet_g5v0d10v5"\nfinger_width = 5.0\nfingers = 30\nlength = 0.5\n'
        '[switch_p]\ndevice = "pfet_g5v0d10v5"\nfinger_width = 5.0\nfingers = 30\nlength = 0.5\n')
    paths = {}
    for name, array in read_params(params).items():
        paths[name] = folder / f"{name}.gds"
        build(name, array).write(paths[name])
    return paths


@pytest.mark.parametrize("cell, rings", [("switch_n", 2), ("switch_p", 1)])
def test_switch_cells_read_as_configured(capsys, small_switches, cell, rings):
    code, out, _ = run(capsys, small_switches[cell], cell, ROOT / "cells" / "geometry.toml")
    closed = [text for text in out.splitlines() if text.startswith(f"{cell}  ring") and text.endswith("is closed  pass")]

    assert code in (0, 1)
    assert len(closed) == rings
    for net in ("D", "S"):
        assert line(out, cell, f"net {net} met4").startswith(f"{cell}  net {net} met4  1 piece")
        assert line(out, cell, f"net {net} mcon")


def test_switch_ring_with_a_side_removed_is_open(tmp_path, capsys, small_switches):
    layout = db.Layout()
    layout.read(str(small_switches["switch_n"]))
    tap = layout.find_layer(*LAYERS["tap"])
    shapes = layout.cell("switch_n").shapes(tap)
    region = db.Region(shapes)
    psdm = db.Region(layout.cell("switch_n").shapes(layout.find_layer(*LAYERS["psdm"])))
    box = (region & psdm).bbox()
    # the p+ ring's right side, and nothing of the tap columns inside it
    region -= db.Region(db.Box(box.right - 600, box.bottom, box.right, box.top))
    shapes.clear()
    shapes.insert(region)
    path = tmp_path / "switch_n.gds"
    layout.write(str(path))
    code, out, _ = run(capsys, path, "switch_n", ROOT / "cells" / "geometry.toml")

    assert line(out, "switch_n", "ring p+").endswith("is open  FAIL")
    assert code == 1


def test_drain_joined_to_source_fails(tmp_path, capsys, small_switches):
    layout = db.Layout()
    layout.read(str(small_switches["switch_n"]))
    met4 = layout.find_layer(*LAYERS["met4"])
    box = db.Region(layout.cell("switch_n").shapes(met4)).bbox()
    layout.cell("switch_n").shapes(met4).insert(db.Box(box.left, box.bottom, box.left + 1000, box.top))
    path = tmp_path / "switch_n.gds"
    layout.write(str(path))
    code, out, _ = run(capsys, path, "switch_n", ROOT / "cells" / "geometry.toml")

    assert line(out, "switch_n", "net D and net S").endswith("are one net  FAIL")
    assert code == 1


def test_strap_on_nothing_fails_on_every_layer_below(tmp_path, capsys):
    canvas = Canvas("by_hand")
    canvas.box("met4", 0, 0, LENGTH, 12)
    canvas.label("met4", "A", LENGTH / 2, 6)
    stack(canvas, LENGTH + 10, 0, "met3")
    canvas.cuts("via3", LENGTH + 20, 10, LENGTH + 30, 20)
    canvas.box("met4", LENGTH + 15, 5, LENGTH + 35, 25)
    canvas.write(tmp_path / "strap.gds")
    code, out, _ = run(capsys, tmp_path / "strap.gds", "by_hand")

    for metal in ("met3", "met2", "met1"):
        assert line(out, "by_hand", f"net A {metal}").endswith("has no shape below its entry at met4  FAIL")
    for via in ("via3", "via2", "via1", "mcon"):
        assert line(out, "by_hand", f"net A {via}").endswith("has no cut below its entry at met4  FAIL")
    assert code == 1


# ---------------------------------------------------------------- output

def test_output_states_model_and_skipped_layers(tmp_path, capsys):
    _, out, _ = run(capsys, strap_cell(tmp_path / "hand.gds", "by_hand", 12.0, vias=(12, 12)), "by_hand")
    lines = out.splitlines()

    assert lines[:4] == list(geometry.MODEL)
    assert line(out, "by_hand", "li and licon") == ("by_hand  li and licon not checked, cells/current_limits.toml "
                                                     "states no limit for them")
    assert [text.split("  ")[1].split()[-1] for text in lines if text.startswith("by_hand  net")] == [
        "met4", "met3", "met2", "met1", "via3", "via2", "via1", "mcon"]


# ---------------------------------------------------------------- common centroid

CENTROIDS = CASES / "centroids.toml"
FINGER, STRIPE, HEIGHT = 0.5, 0.6, 4.0
ABBA = ["X", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "X"]


def fingers_cell(path, name, stripes=ABBA, moved=None, shift=0.0):
    """A row of gates between labelled source and drain stripes, each contacted up to met1.

    The fingers next to the X stripes are dummies; finger `moved` is drawn `shift` um to the right."""
    canvas = Canvas(name)
    pitch = FINGER + STRIPE
    canvas.box("diff", 0, 0, len(stripes) * pitch - FINGER, HEIGHT)
    for index in range(len(stripes) - 1):
        left = index * pitch + STRIPE + (shift if index == moved else 0.0)
        canvas.box("poly", left, -0.2, left + FINGER, HEIGHT + 0.2)
    for index, net in enumerate(stripes):
        middle = index * pitch + STRIPE / 2
        canvas.box("licon", middle - 0.085, 1.915, middle + 0.085, 2.085)
        canvas.box("li", middle - 0.15, 1.0, middle + 0.15, 3.0)
        canvas.box("mcon", middle - 0.085, 2.415, middle + 0.085, 2.585)
        canvas.box("met1", middle - 0.15, 1.0, middle + 0.15, 3.0)
        canvas.label("met1", net, middle, 2.5, half=0.05)
    canvas.write(path)
    return path


def capacitors_cell(path, offsets, moved=0.0):
    """Capacitors T1, T2 and T3 of two 4 um units each, mirrored about x = offset of its own."""
    canvas = Canvas("three_capacitors")
    for row, (label, offset) in enumerate(zip(("T1", "T2", "T3"), offsets)):
        for side in (-1, 1):
            x = side * 10.0 + offset + (moved if row == 0 and side == 1 else 0.0)
            y = side * (row + 1) * 8.0
            canvas.box("capm", x - 2, y - 2, x + 2, y + 2)
            canvas.box("met4", x - 1.95, y - 1.95, x + 1.95, y + 1.95)
            canvas.cuts("via3", x - 1.86, y - 1.86, x + 1.86, y + 1.86)
            canvas.label("met4", label, x, y)
    canvas.write(path)
    return path


def centroid_line(out, cell):
    return line(out, cell, "centroid")


@pytest.mark.parametrize("shift, verdict", [(0.0, "pass"), (0.016, "pass"), (0.024, "FAIL"), (-0.024, "FAIL")])
def test_gate_centroid_one_finger_moved(tmp_path, capsys, shift, verdict):
    # a DA finger moved by s moves the DA centroid by s / 4: 0.004 um passes, 0.006 um fails
    gds = fingers_cell(tmp_path / "fingers.gds", "fingers", moved=1, shift=shift)
    code, out, _ = run(capsys, gds, "fingers", CENTROIDS)
    text = centroid_line(out, "fingers")

    assert "gates DA 4 of 8 um2" in text and "DB 4 of 8 um2" in text
    assert f"largest offset {abs(shift) / 4:.4f} um, DA to DB (limit 0.005 um)" in text
    assert text.endswith(verdict)
    assert code == (1 if verdict == "FAIL" else 0)


def test_gate_centroid_ignores_dummies(tmp_path, capsys):
    # the dummy next to the left X stripe is moved far off; it has no drain on DA or DB
    gds = fingers_cell(tmp_path / "fingers.gds", "fingers", moved=0, shift=-0.05)
    code, out, _ = run(capsys, gds, "fingers", CENTROIDS)

    assert centroid_line(out, "fingers").endswith("largest offset 0.0000 um, DA to DB (limit 0.005 um)  pass")
    assert code == 0


def test_gate_centroid_follows_joined_stripes(tmp_path, capsys):
    # the DA stripes joined on met1, and only the left one labelled
    gds = fingers_cell(tmp_path / "fingers.gds", "fingers")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("fingers")
    texts = top.shapes(layout.find_layer(LAYERS["met1"][0], 5))
    right = [shape for shape in texts.each() if shape.text_string == "DA" and shape.text.x > 5000]
    assert len(right) == 1
    texts.erase(right[0])
    pitch = FINGER + STRIPE
    met1 = top.shapes(layout.find_layer(*LAYERS["met1"]))
    for stripe in (2, 8):
        middle = stripe * pitch + STRIPE / 2
        met1.insert(db.DBox(middle - 0.15, 3.0, middle + 0.15, 3.7).to_itype(0.001))
    met1.insert(db.DBox(2 * pitch, 3.5, 8 * pitch + STRIPE, 3.7).to_itype(0.001))
    layout.write(str(gds))
    code, out, _ = run(capsys, gds, "fingers", CENTROIDS)

    assert "gates DA 4 of 8 um2" in centroid_line(out, "fingers") and code == 0


@pytest.mark.parametrize("offsets, worst", [((0.0, 0.01, 0.03), "T1 to T3"), ((0.0, 0.03, 0.01), "T1 to T2")])
def test_largest_offset_reported_in_either_order(tmp_path, capsys, offsets, worst):
    gds = capacitors_cell(tmp_path / "three.gds", offsets)
    code, out, _ = run(capsys, gds, "three_capacitors", CENTROIDS)
    text = centroid_line(out, "three_capacitors")

    assert f"largest offset 0.0300 um, {worst} (limit 0.005 um)" in text
    assert text.endswith("FAIL") and code == 1


@pytest.mark.parametrize("moved, verdict", [(0.008, "pass"), (0.012, "FAIL")])
def test_capacitor_centroid_one_unit_moved(tmp_path, capsys, moved, verdict):
    # one of T1's two units moved by m moves its centroid by m / 2
    code, out, _ = run(capsys, capacitors_cell(tmp_path / "three.gds", (0.0, 0.0, 0.0), moved), "three_capacitors",
                       CENTROIDS)
    text = centroid_line(out, "three_capacitors")

    assert f"largest offset {moved / 2:.4f} um" in text
    assert text.endswith(verdict)


@pytest.fixture(scope="module")
def mim_centroid(tmp_path_factory):
    from gainbridge.layout.mim import build as build_mim, read_params as read_mim

    array = read_mim(ROOT / "cells" / "primitives" / "mim.toml")["mim_centroid"]
    path = tmp_path_factory.mktemp("mim") / "mim_centroid.gds"
    build_mim("mim_centroid", array).write(path)
    return path, array


@pytest.mark.parametrize("shift, verdict", [(0.0, "pass"), (0.016, "pass"), (0.024, "FAIL")])
def test_mim_array_passes_and_fails_with_one_unit_moved(tmp_path, capsys, mim_centroid, shift, verdict):
    source, array = mim_centroid
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("mim_centroid")
    capm = top.shapes(layout.find_layer(*LAYERS["capm"]))
    # the first active unit, which is A, moved to the right
    unit = array.capm(1, 1).to_itype(0.001)
    assert array.pattern()[0, 0] == 0
    found = [shape for shape in capm.each() if shape.bbox() == unit]
    assert len(found) == 1
    capm.erase(found[0])
    capm.insert(unit.moved(round(shift * 1000), 0))
    path = tmp_path / "mim_centroid.gds"
    layout.write(str(path))
    code, out, _ = run(capsys, path, "mim_centroid", ROOT / "cells" / "geometry.toml")
    text = centroid_line(out, "mim_centroid")

    assert "capacitors TA 4 of 400 um2" in text and "TB 4 of 400 um2" in text
    assert f"largest offset {shift / 4:.4f} um, TA to TB" in text
    assert text.endswith(verdict)


def idle_label(path):
    """The fingers with a Z label on a met1 piece that touches no diffusion."""
    fingers_cell(path, "fingers_idle")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("fingers_idle")
    top.shapes(layout.find_layer(*LAYERS["met1"])).insert(db.Box(0, 6000, 1000, 7000))
    top.shapes(layout.find_layer(LAYERS["met1"][0], 5)).insert(db.Text("Z", 500, 6500))
    layout.write(str(path))
    return path


def both_labels(path):
    """A DB stripe next to a DA stripe, so the gate between them belongs to both."""
    return fingers_cell(path, "fingers", stripes=["X", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "DB", "X"])


def without_diff(path):
    fingers_cell(path, "fingers")
    layout = db.Layout()
    layout.read(str(path))
    layout.delete_layer(layout.find_layer(*LAYERS["diff"]))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("make, cell, config, message", [
    (lambda path: fingers_cell(path, "fingers_missing"), "fingers_missing", CENTROIDS,
     "label DC is not in cell fingers_missing"),
    (idle_label, "fingers_idle", CENTROIDS, "label Z of cell fingers_idle in {gds} has no gate on its net"),
    (both_labels, "fingers", CENTROIDS, "belongs to both DA and DB"),
    (without_diff, "fingers", CENTROIDS, "layer diff (65/20) is not in {gds}"),
    (lambda path: fingers_cell(path, "fingers"), "fingers", CASES / "centroid_kind.toml",
     "has kind 'resistor', not one of gate, capacitor"),
    (lambda path: fingers_cell(path, "fingers"), "fingers", CASES / "centroid_labels.toml",
     "must be two or more different names, not ['DA']"),
])
def test_centroid_that_cannot_be_judged_exits_2(tmp_path, capsys, make, cell, config, message):
    gds = make(tmp_path / "cell.gds")
    code, out, err = run(capsys, gds, cell, config)

    assert code == 2
    assert message.format(gds=gds) in err
    assert out == ""


def test_capacitor_without_capm_exits_2(tmp_path, capsys):
    gds = capacitors_cell(tmp_path / "three.gds", (0.0, 0.0, 0.0))
    layout = db.Layout()
    layout.read(str(gds))
    layout.delete_layer(layout.find_layer(*LAYERS["capm"]))
    layout.write(str(gds))
    code, out, err = run(capsys, gds, "three_capacitors", CENTROIDS)

    assert code == 2 and "layer capm (89/44) is not in" in err and out == ""
