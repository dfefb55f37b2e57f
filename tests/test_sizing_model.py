# ============================================================================
# test_sizing_model.py     loss model, optimum and knee
# ============================================================================

import dataclasses
import math
from dataclasses import dataclass

import numpy as np
import pytest

from gainbridge.layout.switch import switch_array
from gainbridge.operating_point import Branch, NoSolution
from gainbridge.sizing import model

SETTINGS = "cells/switches/sizing.toml"


@dataclass(frozen=True)
class Stub:
    fingers: int
    efficiency_pct: float


def peaked(top, width=0.5):
    """Efficiency with a single peak at n = top on a log scale."""
    def evaluate(fingers):
        return Stub(fingers, 98 - width * math.log(fingers / top) ** 2)
    return evaluate


# ---------------------------------------------------------------- conduction loss

@pytest.mark.parametrize("duty", [0.25, 0.3656, 0.45])
def test_conduction_loss_against_the_integral(duty):
    phi = math.pi * (1 - 2 * duty)
    r_path, rs, peak = 0.9, 42.1, 0.126
    theta = np.linspace(phi, math.pi, 200001)
    lobe = np.trapezoid(r_path * (peak * np.sin(theta - phi)) ** 2, theta)

    # two conducting half periods in every 2 pi
    by_integral = 2 * lobe / (2 * math.pi)
    load = 0.5 * rs * peak ** 2
    assert model.conduction_loss(r_path, rs, load, phi) == pytest.approx(by_integral, rel=1e-6)


def test_conduction_loss_at_quarter_duty_is_equation_4_31():
    r_unit, fingers, rs, load = 44.0, 100, 42.1, 0.33
    r_path = 2 * r_unit / fingers
    equation_4_31 = r_unit / (fingers * rs) * load
    equation_3_22 = 2 * r_path / rs * load * 0.5
    assert model.conduction_loss(r_path, rs, load, math.pi / 2) == pytest.approx(equation_4_31)
    assert equation_3_22 == pytest.approx(2 * equation_4_31)


def test_switch_factor_at_quarter_duty_is_equation_4_29():
    r_unit, fingers, omega, cp = 44.0, 100, 2 * math.pi * 1e6, 664e-12
    k = model.switch_factor(2 * r_unit / fingers, omega, cp, math.pi / 2)
    assert k == pytest.approx(8 * r_unit * omega * cp / (fingers * math.pi))


# ---------------------------------------------------------------- losses

PROCESS = model.Process("tt", 5.0, model.Device(44.0, 64e-15, 22e-15), model.Device(129.0, 56e-15, 22e-15))
TRANSDUCER_A = Branch(664e-12, 154e-12, 164.3e-6, 42.1)


def test_losses_by_hand():
    found = model.losses(TRANSDUCER_A, PROCESS, 100, 180, model.Settings(0.3, 0.1e-3))
    assert found.r_path_ohm == pytest.approx(44.0 / 100 + 129.0 / 180)
    assert found.c_switch_f == pytest.approx((100 * 22e-15 + 180 * 22e-15) / 2)
    assert found.cp_f == pytest.approx(664e-12 + found.c_switch_f)
    assert found.gate_w == pytest.approx(2 * found.f_hz * (100 * 64e-15 + 180 * 56e-15) * 25)
    assert found.chain_w == pytest.approx(0.3 * found.gate_w)
    assert found.load_w == pytest.approx(0.5 * 42.1 * found.peak_current_a ** 2)
    lost = found.conduction_w + found.gate_w + found.chain_w + 0.1e-3
    assert found.efficiency_pct == pytest.approx(100 * found.load_w / (found.load_w + lost))


def test_more_fingers_lower_the_path_and_raise_the_gate_loss():
    few = model.losses(TRANSDUCER_A, PROCESS, 50, 90, model.Settings())
    many = model.losses(TRANSDUCER_A, PROCESS, 200, 360, model.Settings())
    assert many.conduction_w < few.conduction_w
    assert many.gate_w > few.gate_w
    assert many.f_hz != few.f_hz


def test_zero_fingers_fail():
    with pytest.raises(model.SizingError, match="at least 1"):
        model.losses(TRANSDUCER_A, PROCESS, 0, 10, model.Settings())


# ---------------------------------------------------------------- optimum

@pytest.mark.parametrize("left, right", [(96.0, 96.5), (96.5, 96.0)])
def test_best_with_unequal_neighbours_in_both_orders(left, right):
    points = [(10, left), (20, 97.0), (30, right)]
    assert model.best(points) == 1
    points = [(10, left), (20, right)]
    assert model.best(points) == (0 if left > right else 1)


def test_best_of_a_tie_is_the_smaller_count():
    assert model.best([(10, 97.0), (20, 97.0)]) == 0
    assert model.best([(20, 97.0), (10, 97.0)]) == 1


def test_sweep_finds_the_integer_peak():
    result = model.sweep(peaked(347), 1, 4000, 61)
    assert result.optimum.fingers == 347


def test_sweep_refuses_an_optimum_on_its_edge():
    with pytest.raises(model.SizingError, match="edge"):
        model.sweep(peaked(10000), 1, 4000, 61)


def test_sweep_says_when_the_class_de_point_is_lost():
    rising = peaked(10000)

    def evaluate(fingers):
        if fingers > 900:
            raise NoSolution("too much C_SW")
        return rising(fingers)

    with pytest.raises(model.SizingError, match="lost above"):
        model.sweep(evaluate, 1, 4000, 61)


def test_knee_is_the_smallest_count_within_the_points():
    evaluate = peaked(400, width=1.0)
    optimum = evaluate(400)
    found = model.knee(evaluate, optimum, 1.5)

    # 98 - ln(n/400)^2 >= 96.5 holds down to n = 400 exp(-sqrt 1.5)
    assert found.fingers == math.ceil(400 * math.exp(-math.sqrt(1.5)))
    assert evaluate(found.fingers - 1).efficiency_pct < 96.5 <= found.efficiency_pct


def test_efficiency_rises_then_falls_around_the_optimum():
    settings = model.Settings()

    def evaluate(fingers):
        return model.losses(TRANSDUCER_A, PROCESS, fingers, model.pfet_fingers(fingers, 1.8), settings)

    result = model.sweep(evaluate, 1, 4000, 61)
    values = [efficiency for _, efficiency in result.points]
    top = values.index(max(values))
    assert 0 < top < len(values) - 1
    assert all(np.diff(values[:top + 1]) > 0)
    assert all(np.diff(values[top:]) < 0)


# ---------------------------------------------------------------- settings

def test_settings_of_the_block():
    options = model.read_settings(SETTINGS)
    assert options["corner"] in options["corners"]
    assert options["ratio"] in model.RATIOS


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('pfet_ratio  = "least_loss"', 'pfet_ratio  = "widest"'), "pfet_ratio"),
    (lambda text: text.replace("chain_factor = 0.11", "chain_factor = 0.11x"), "garbled|cannot|parse|TOML"),
    (lambda text: text.replace("points   = 121", "points   = 5"), "at least 9"),
    (lambda text: text.replace('corner      = "ss_hot"', 'corner      = "ff_cold"'), "not among"),
    (lambda text: text.replace("knee_points = 1.5", ""), "incomplete"),
])
def test_bad_settings_fail(tmp_path, change, words):
    path = tmp_path / "sizing.toml"
    path.write_text(change(open(SETTINGS).read()))
    with pytest.raises(model.SizingError, match=words):
        model.read_settings(path)


def test_missing_settings_fail(tmp_path):
    with pytest.raises(model.SizingError):
        model.read_settings(tmp_path / "sizing.toml")



# ---------------------------------------------------------------- layout resistance

GEOMETRY = (("nfet_g5v0d10v5", 40.0, 0.5), ("pfet_g5v0d10v5", 40.0, 0.5))
CONTACTS = {1: (model.Contacts(185.0, 0.25), model.Contacts(585.0, 0.4)),
            2: (model.Contacts(185.0, 0.5), model.Contacts(585.0, 0.8))}
LAYOUT = model.Layout(CONTACTS, {1: (0.02, 0.02), 2: (0.03, 0.03)}, 0.02, 0.15, {"tt": 1.0, "ss_hot": 1.3}, GEOMETRY)


def test_stripes_by_hand():
    # three fingers: two end stripes of one finger, two inner stripes of two
    array = switch_array("nfet_g5v0d10v5", 40.0, 3, 0.5)
    assert array.contacts_per_stripe() == 117
    per_stripe = 185.0 / 117 + 0.25
    assert model.stripe_ohm(array, CONTACTS[1][0]) == pytest.approx(per_stripe * (1 + 1 + 4 + 4) / 9)


def test_second_column_halves_the_contacts_alone():
    one, two = (switch_array("pfet_g5v0d10v5", 40.0, 100, 0.5, columns) for columns in (1, 2))
    bare = model.Contacts(585.0, 1e-9)
    ratio = model.stripe_ohm(two, bare) / model.stripe_ohm(one, bare)

    # spread cuts fit 115 rather than 117 to a column, and narrower blocks add end stripes
    weight = {array: sum(2 + 4 * (size - 1) for size in array.blocks()) for array in (one, two)}
    assert ratio == pytest.approx(117 / 230 * weight[two] / weight[one], rel=1e-6)
    assert 0.5 < ratio < 0.52


def test_added_path_and_hot_metal_by_hand():
    found = model.added(LAYOUT, 100, 180, 1)
    contacts = [model.stripe_ohm(switch_array(*GEOMETRY[0][:1], 40.0, 100, 0.5), CONTACTS[1][0]),
                model.stripe_ohm(switch_array(*GEOMETRY[1][:1], 40.0, 180, 0.5), CONTACTS[1][1])]
    assert found.cells_ohm == pytest.approx((contacts[0] + 0.02, contacts[1] + 0.02))
    assert found.path_ohm == pytest.approx(sum(contacts) + 0.06)
    assert found.at(1.3) == pytest.approx(sum(contacts) + 1.3 * 0.06)
    assert found.switches(1.3) == pytest.approx((contacts[0] + 1.3 * 0.03, contacts[1] + 1.3 * 0.03))


def test_layout_resistance_enters_the_path():
    bare = model.losses(TRANSDUCER_A, PROCESS, 100, 180, model.Settings())
    with_layout = model.losses(TRANSDUCER_A, PROCESS, 100, 180, model.Settings(), 0.2)
    assert with_layout.r_path_ohm == pytest.approx(bare.r_path_ohm + 0.2)
    assert with_layout.layout_ohm == 0.2
    assert with_layout.efficiency_pct < bare.efficiency_pct


def test_unknown_column_count_fails():
    with pytest.raises(model.SizingError, match="3 contact column"):
        model.added(LAYOUT, 100, 180, 3)


# ---------------------------------------------------------------- candidates

OPTIONS = {"floor_pct": 95.5, "last": 4000, "layout": LAYOUT}


@dataclass(frozen=True)
class Sized:
    fingers: int
    pfet_fingers: int
    efficiency_pct: float


def curve(fingers):
    """98 - ln(n/400)^2, with the tool's pfet count."""
    return Sized(fingers, model.pfet_fingers(fingers, 1.8), 98 - math.log(fingers / 400) ** 2)


def stub_candidate(floor_pct=95.5, limit_ohm=0.15, target=96.5, path=lambda fingers: 15.0 / fingers + 0.05):
    options = OPTIONS | {"floor_pct": floor_pct,
                         "layout": dataclasses.replace(LAYOUT, limit_ohm=limit_ohm)}
    return model.candidate(curve, curve, path, 1, curve(400), target, options)


def test_path_row_just_met_and_just_missed():
    # 37.5 / n <= 0.25 from n = 150 on, exactly
    found = stub_candidate(limit_ohm=0.25, path=lambda fingers: 37.5 / fingers)
    assert found.path == 150 and found.block.fingers == 150
    assert found.added is not None and found.area_um2 > 0
    assert stub_candidate(limit_ohm=0.2499, path=lambda fingers: 37.5 / fingers).path == 151


def test_floor_just_met_and_just_missed():
    level = curve(292).efficiency_pct
    found = stub_candidate(floor_pct=level, path=lambda fingers: 0.1)
    assert found.floor == 292 and found.block.fingers == 292
    assert stub_candidate(floor_pct=level + 1e-9, path=lambda fingers: 0.1).floor == 293


def test_knee_binds_when_it_is_largest():
    found = stub_candidate(target=97.95, path=lambda fingers: 0.1)
    assert found.knee == math.ceil(400 * math.exp(-math.sqrt(0.05))) and found.block.fingers == found.knee


def test_path_row_out_of_reach_leaves_no_block():
    found = stub_candidate(path=lambda fingers: 0.1501)
    assert found.path is None and not found.meets
    assert found.least_path_ohm == pytest.approx(0.1501)


def test_floor_above_the_peak_leaves_no_block():
    found = stub_candidate(floor_pct=98.01)
    assert found.floor is None and not found.meets


@pytest.mark.parametrize("first, second", [(1000.0, 1200.0), (1200.0, 1000.0)])
def test_least_area_is_picked_in_both_orders(first, second):
    found = stub_candidate()
    one = dataclasses.replace(found, columns=1, area_um2=first)
    two = dataclasses.replace(found, columns=2, area_um2=second)
    assert model.pick({1: one, 2: two}).area_um2 == 1000.0
    assert model.pick({2: two, 1: one}).area_um2 == 1000.0
    assert model.pick({1: one, 2: dataclasses.replace(two, block=None)}) is one
    assert model.pick({1: dataclasses.replace(one, block=None)}) is None


def test_equal_areas_pick_one_column():
    found = stub_candidate()
    assert model.pick({2: dataclasses.replace(found, columns=2), 1: dataclasses.replace(found, columns=1)}).columns == 1


# ---------------------------------------------------------------- layout settings

@pytest.mark.parametrize("change, words", [
    (lambda text: text.split("[layout]")[0], "incomplete"),
    (lambda text: text.replace("columns     = [1, 2]", "columns     = [1, 3]"), "must list 1, 2 or both"),
    (lambda text: text.replace("columns     = [1, 2]", "columns     = [2, 1]"), "must list 1, 2 or both"),
    (lambda text: text.replace("limit_ohm   = 0.15", "limit_ohm   = -0.15"), "not positive"),
    (lambda text: text.replace("limit_ohm   = 0.15", 'limit_ohm   = "0.15"'), "not a number"),
    (lambda text: text.replace("ss_hot = 1.3", ""), "no 'ss_hot'"),
    (lambda text: text.replace("licon_ohm     = 185.0", ""), "no 'licon_ohm'"),
    (lambda text: _first_list(text, "metal_ohm", "[0.02]"), "one value for each"),
    (lambda text: _first_list(text, "diffusion_ohm", "0.25"), "one value for each"),
    (lambda text: text.replace("floor_pct   = 95.5", "floor_pct   = 100.5"), "between 0 and 100"),
])
def test_bad_layout_settings_fail(tmp_path, change, words):
    path = tmp_path / "sizing.toml"
    path.write_text(change(open(SETTINGS).read()))
    with pytest.raises(model.SizingError, match=words):
        model.read_settings(path)


def _first_list(text, key, value):
    start = text.index(key)
    end = text.index("\n", start)
    return text[:start] + f"{key} = {value}" + text[end:]


def test_layout_settings_of_the_block():
    layout = model.read_settings(SETTINGS)["layout"]
    assert sorted(layout.metal_ohm) == sorted(layout.contacts)
    assert layout.metal_factor["ss_hot"] > layout.metal_factor["tt"]
