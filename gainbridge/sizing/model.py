# ============================================================================
# model.py     loss model and finger-count optimum of the bridge
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from ..layout.switch import switch_array
from ..operating_point import NoSolution, solve
from ..tomlfile import load as read_toml


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    r_unit_ohm: float
    cg_f: float
    cd_f: float


@dataclass(frozen=True)
class Process:
    name: str
    vdd: float
    nfet: Device
    pfet: Device


@dataclass(frozen=True)
class Settings:
    chain_factor: float = 0.3
    fixed_w: float = 0.1e-3


@dataclass(frozen=True)
class Losses:
    fingers: int
    pfet_fingers: int
    f_hz: float
    duty: float
    cp_f: float
    c_switch_f: float
    r_path_ohm: float
    layout_ohm: float     # part of r_path that the layout and the routing add
    k: float
    peak_current_a: float
    load_w: float
    conduction_w: float
    gate_w: float
    chain_w: float
    fixed_w: float

    @property
    def efficiency_pct(self):
        lost = self.conduction_w + self.gate_w + self.chain_w + self.fixed_w
        return 100 * self.load_w / (self.load_w + lost)


# ---------------------------------------------------------------- loss model

def pfet_fingers(fingers, ratio):
    return max(1, round(ratio * fingers))


def switch_factor(r_path_ohm, omega, cp_f, phi):
    """k of a full bridge whose conducting path is r_path (thesis, equation 3.19 with delta = 0)."""
    return 2 * r_path_ohm * omega * cp_f * (1 + math.cos(phi)) / ((1 - math.cos(phi)) * (math.pi - phi))


def conduction_loss(r_path_ohm, rs_ohm, load_w, phi):
    """Loss in the two conducting switches of a full bridge.

    Each half period the path r_path carries I_P sin(theta - phi) from phi to pi,
    so the mean over a period is r_path I_P^2 (1 - phi/pi + sin 2phi / 2pi) / 2,
    and I_P^2 = 2 P_L / R_S."""
    return r_path_ohm / rs_ohm * load_w * (1 - phi / math.pi + math.sin(2 * phi) / (2 * math.pi))


def losses(branch, process, fingers, pfets, settings, layout_ohm=0.0):
    """Every loss of the bridge at n nfet and p pfet fingers per switch; NoSolution when C_SW leaves no class-DE point.

    layout_ohm is the resistance the layout and the routing add to the conducting path."""
    if fingers < 1 or pfets < 1:
        raise SizingError(f"finger counts must be at least 1, not {fingers} and {pfets}")
    nfet, pfet, vdd = process.nfet, process.pfet, process.vdd
    r_path = nfet.r_unit_ohm / fingers + pfet.r_unit_ohm / pfets + layout_ohm
    c_switch = (fingers * nfet.cd_f + pfets * pfet.cd_f) / 2
    chosen, _ = solve(branch, csw_f=c_switch, vdd=vdd)

    omega = 2 * math.pi * chosen.f_hz
    phi = chosen.phi_rad
    k = switch_factor(r_path, omega, chosen.cp_f, phi)
    peak = chosen.peak_current_a / (1 + k)
    load = 0.5 * branch.rs_ohm * peak ** 2

    # four switches, each gate charged and discharged once a period
    gate = 2 * chosen.f_hz * (fingers * nfet.cg_f + pfets * pfet.cg_f) * vdd ** 2
    return Losses(fingers, pfets, chosen.f_hz, chosen.duty, chosen.cp_f, c_switch, r_path, layout_ohm, k, peak, load,
                  conduction_loss(r_path, branch.rs_ohm, load, phi), gate, settings.chain_factor * gate,
                  settings.fixed_w)


# ---------------------------------------------------------------- layout resistance

@dataclass(frozen=True)
class Contacts:
    licon_ohm: float          # one diffusion contact
    diffusion_ohm: float      # one stripe's diffusion between its contacts and the channel


@dataclass(frozen=True)
class Layout:
    """What the switch cells and the top-level routing add to one conducting path."""
    contacts: dict            # {contact columns: (Contacts of the nfet, of the pfet)}
    metal_ohm: dict           # {contact columns: (switch_n, switch_p)} of the cells' metal at 27 C
    routing_ohm: float        # top-level routing of the path at 27 C
    limit_ohm: float          # the path-resistance row
    metal_factor: dict        # {corner: metal resistance over its extracted value}
    geometry: tuple = ()      # (device, finger width, length) of the nfet and of the pfet


@dataclass(frozen=True)
class Added:
    """Layout resistance of one conducting path at 27 C, in ohm."""
    contacts_ohm: tuple       # contacts and diffusion of switch_n and of switch_p
    metal_ohm: tuple          # the cells' metal
    routing_ohm: float

    @property
    def cells_ohm(self):
        return tuple(contacts + metal for contacts, metal in zip(self.contacts_ohm, self.metal_ohm))

    @property
    def path_ohm(self):
        return sum(self.cells_ohm) + self.routing_ohm

    def switches(self, factor=1.0):
        """Each switch's share with the metal scaled by factor, half the routing on each."""
        return tuple(contacts + factor * (metal + self.routing_ohm / 2)
                     for contacts, metal in zip(self.contacts_ohm, self.metal_ohm))

    def at(self, factor):
        """The path's layout resistance with the metal scaled by factor."""
        return sum(self.switches(factor))


def stripe_ohm(array, contacts):
    """Contacts and diffusion of a switch's source and drain stripes, every finger carrying the same current.

    A stripe inside a block carries two fingers' current and a block's end
    stripe one, so each adds in proportion to the square of its share."""
    per_stripe = contacts.licon_ohm / array.contacts_per_stripe() + contacts.diffusion_ohm
    weight = sum(2 + 4 * (size - 1) for size in array.blocks())
    return per_stripe * weight / array.fingers ** 2


def added(layout, fingers, pfets, columns):
    """Added of the cells at n and p fingers with the given contact columns."""
    if columns not in layout.metal_ohm:
        raise SizingError(f"the layout settings hold no metal resistance for {columns} contact column(s)")
    found = []
    for (device, width, length), count, contacts in zip(layout.geometry, (fingers, pfets), layout.contacts[columns]):
        found.append(stripe_ohm(switch_array(device, width, count, length, columns), contacts))
    return Added(tuple(found), layout.metal_ohm[columns], layout.routing_ohm)


def area_um2(layout, fingers, pfets, columns):
    """Area inside the rings of both switch arrays."""
    total = 0.0
    for (device, width, length), count in zip(layout.geometry, (fingers, pfets)):
        core = switch_array(device, width, count, length, columns).core()
        total += core.width() * core.height()
    return total


# ---------------------------------------------------------------- optimum

def best(points):
    """Index of the highest efficiency among (n, efficiency) points; a tie goes to the smaller n."""
    if not points:
        raise SizingError("no finger count has a class-DE operating point")
    return max(range(len(points)), key=lambda index: (points[index][1], -points[index][0]))


def grid(first, last, count):
    return sorted({int(round(value)) for value in np.geomspace(first, last, count)})


@dataclass(frozen=True)
class Sweep:
    points: list
    optimum: Losses
    lost_above: int = 0


def sweep(evaluate, first, last, count):
    """Efficiency over a geometric grid of n, then every n between the best point's neighbours.

    evaluate(n) returns Losses or raises NoSolution. An optimum on the grid's edge
    is refused, because the true one may lie outside."""
    points, found, lost_above = [], {}, 0
    for fingers in grid(first, last, count):
        try:
            found[fingers] = evaluate(fingers)
        except NoSolution:
            lost_above = lost_above or fingers
            continue
        points.append((fingers, found[fingers].efficiency_pct))
    index = best(points)
    if index == len(points) - 1:
        where = f"the class-DE point is lost above n = {lost_above}" if lost_above else f"the grid ends at n = {last}"
        raise SizingError(f"the best efficiency lies on the sweep's edge at n = {points[index][0]}, and {where}")
    if index == 0 and points[0][0] > 1:
        raise SizingError(f"the best efficiency lies on the sweep's first point n = {points[0][0]}")

    low = points[index - 1][0] if index else 1
    high = points[index + 1][0]
    for fingers in range(low + 1, high):
        if fingers not in found:
            found[fingers] = evaluate(fingers)
    refined = sorted((fingers, each.efficiency_pct) for fingers, each in found.items())
    chosen = refined[best(refined)][0]
    return Sweep(points, found[chosen], lost_above)


def first_at(holds, high):
    """Smallest n from 1 to high for which holds(n) is true, by bisection; holds(high) must be true."""
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def knee(evaluate, optimum, points_below):
    """Smallest n whose efficiency lies within points_below of the optimum's, by bisection below it."""
    target = optimum.efficiency_pct - points_below
    return evaluate(first_at(lambda fingers: evaluate(fingers).efficiency_pct >= target, optimum.fingers))


# ---------------------------------------------------------------- settings

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} is {value!r}, not a number")
    return float(value)


def read_layout(table, path, corners):
    """Layout from the [layout] table of sizing.toml; every value must be a positive number."""
    where = f"[layout] of {path}"
    try:
        columns = table["columns"]
        if not isinstance(columns, list) or not columns or sorted(set(columns)) != columns or \
                any(column not in (1, 2) for column in columns):
            raise SizingError(f"columns in {where} must list 1, 2 or both, in order, not {columns!r}")
        contacts, metal = {column: [] for column in columns}, {column: [] for column in columns}
        for kind in ("nfet", "pfet"):
            entry = table[kind]
            licon = number(entry["licon_ohm"], f"{kind}.licon_ohm in {where}")
            for name, found in (("diffusion_ohm", contacts), ("metal_ohm", metal)):
                values = entry[name]
                if not isinstance(values, list) or len(values) != len(columns):
                    raise SizingError(f"{kind}.{name} in {where} needs one value for each of columns {columns}")
                for column, value in zip(columns, values):
                    found[column].append(number(value, f"{kind}.{name} in {where}"))
            for column in columns:
                contacts[column][-1] = Contacts(licon, contacts[column][-1])
        factors = table["metal_factor"]
        layout = Layout({column: tuple(pair) for column, pair in contacts.items()},
                        {column: tuple(pair) for column, pair in metal.items()},
                        number(table["routing_ohm"], f"routing_ohm in {where}"),
                        number(table["limit_ohm"], f"limit_ohm in {where}"),
                        {corner: number(factors[corner], f"metal_factor.{corner} in {where}") for corner in corners})
    except KeyError as problem:
        raise SizingError(f"{where} has no {problem}") from None
    except TypeError as problem:
        raise SizingError(f"{where} is garbled: {problem}") from None
    values = [value for pair in layout.contacts.values() for each in pair
              for value in (each.licon_ohm, each.diffusion_ohm)]
    values += [value for pair in layout.metal_ohm.values() for value in pair]
    values += [layout.limit_ohm, *layout.metal_factor.values()]
    if min(values) <= 0 or layout.routing_ohm < 0:
        raise SizingError(f"{where} holds a resistance, limit or factor that is not positive")
    return layout


def read_settings(path):
    """Settings, the ratio choice, the sizing corner, the knee, the sweep and the layout from sizing.toml."""
    table = read_toml(path, "sizing settings", SizingError)
    try:
        losses_table, choice, grid_table = table["losses"], table["choice"], table["sweep"]
        settings = Settings(float(losses_table["chain_factor"]), float(losses_table["fixed_w"]))
        found = {
            "settings": settings,
            "ratio": str(choice["pfet_ratio"]),
            "ratio_corner": str(choice["ratio_corner"]),
            "corner": str(choice["corner"]),
            "knee_points": float(choice["knee_points"]),
            "floor_pct": float(choice["floor_pct"]),
            "first": int(grid_table["first"]),
            "last": int(grid_table["last"]),
            "points": int(grid_table["points"]),
            "corners": [str(name) for name in grid_table["corners"]],
        }
        layout = table["layout"]
    except (KeyError, TypeError, ValueError) as problem:
        raise SizingError(f"sizing settings {path} are incomplete or garbled: {problem!r}") from None
    if not isinstance(layout, dict):
        raise SizingError(f"sizing settings {path} have no [layout] table")
    if found["ratio"] not in RATIOS:
        raise SizingError(f"pfet_ratio in {path} must be one of {', '.join(RATIOS)}, not '{found['ratio']}'")
    if not (settings.chain_factor >= 0 and settings.fixed_w >= 0 and found["knee_points"] > 0):
        raise SizingError(f"sizing settings {path} hold a negative loss or a knee that is not positive")
    if not (1 <= found["first"] < found["last"] and found["points"] >= 9):
        raise SizingError(f"the sweep in {path} needs 1 <= first < last and at least 9 points")
    if found["corner"] not in found["corners"]:
        raise SizingError(f"the sizing corner {found['corner']} is not among the swept corners in {path}")
    if not 0 < found["floor_pct"] < 100:
        raise SizingError(f"floor_pct in {path} must lie between 0 and 100, not {found['floor_pct']:g}")
    found["layout"] = read_layout(layout, path, found["corners"])
    return found


RATIOS = ("least_loss", "equal_resistance")


# ---------------------------------------------------------------- the tool

@dataclass(frozen=True)
class Candidate:
    """The smallest size of one contact-column count that meets every row, or why there is none."""
    columns: int
    optimum: Losses           # highest efficiency at the sizing corner
    knee: int                 # smallest n within knee_points of the maximum over all columns, or None
    floor: int                # smallest n at or above floor_pct, or None
    path: int                 # smallest n whose path meets the row, or None
    least_path_ohm: float     # the path at the sweep's last count
    block: Losses             # at the sizing corner, the smallest n meeting all three, or None
    typical: Losses           # the same n at tt, or None
    added: Added              # the same n, or None
    area_um2: float

    @property
    def meets(self):
        return self.block is not None


@dataclass(frozen=True)
class Sizing:
    load: str
    ratio: float
    maximum_pct: float        # highest efficiency at the sizing corner over every column count
    candidates: dict          # {columns: Candidate}
    chosen: Candidate         # the one of least area that meets every row, or None
    optima: dict              # {corner: Losses} at the chosen (or first) column count
    curves: dict
    block: Losses
    half: Losses


def evaluator(branch, process, ratio, options, columns, corner):
    """n -> Losses at one corner with the layout of the given contact columns."""
    layout = options["layout"]

    def evaluate(fingers):
        pfets = pfet_fingers(fingers, ratio)
        extra = added(layout, fingers, pfets, columns).at(layout.metal_factor[corner])
        return losses(branch, process, fingers, pfets, options["settings"], extra)
    return evaluate


def candidate(evaluate, typical, path_at, columns, optimum, target, options):
    """Candidate of one column count; evaluate works at the sizing corner, typical at tt."""
    layout = options["layout"]

    def rising_to(level):
        if optimum.efficiency_pct < level:
            return None
        return first_at(lambda fingers: evaluate(fingers).efficiency_pct >= level, optimum.fingers)

    knee_fingers, floor_fingers = rising_to(target), rising_to(options["floor_pct"])
    last = options["last"]
    least = path_at(last)
    path_fingers = first_at(lambda fingers: path_at(fingers) <= layout.limit_ohm, last) \
        if least <= layout.limit_ohm else None

    block = chosen_typical = chosen_added = None
    area = math.nan
    if None not in (knee_fingers, floor_fingers, path_fingers):
        fingers = max(knee_fingers, floor_fingers, path_fingers)
        found = evaluate(fingers)
        if found.efficiency_pct >= max(target, options["floor_pct"]):
            block, chosen_typical = found, typical(fingers)
            chosen_added = added(layout, fingers, found.pfet_fingers, columns)
            area = area_um2(layout, fingers, found.pfet_fingers, columns)
    return Candidate(columns, optimum, knee_fingers, floor_fingers, path_fingers, least, block, chosen_typical,
                     chosen_added, area)


def pick(candidates):
    """The Candidate of least area among those that meet every row; a tie goes to fewer columns."""
    meeting = [found for found in candidates.values() if found.meets]
    return min(meeting, key=lambda found: (found.area_um2, found.columns)) if meeting else None


def size(branch, name, processes, ratio, options):
    """The block's size and contact columns, with the optimum per corner and the efficiency at half the size.

    processes maps each contact-column count to {corner: Process}. For each
    count the smallest n that lies within knee_points of the highest
    efficiency at the sizing corner (over every count), reaches floor_pct
    there and meets the path row is found, and the count of least area wins."""
    layout, corner = options["layout"], options["corner"]
    for columns in layout.metal_ohm:
        missing = [each for each in options["corners"] if each not in processes.get(columns, {})]
        if missing:
            raise SizingError(f"no unit-finger parameters for corner {', '.join(missing)} "
                              f"with {columns} contact column(s)")

    sweeps, evaluators = {}, {}
    for columns in layout.metal_ohm:
        for each in options["corners"]:
            evaluators[columns, each] = evaluator(branch, processes[columns][each], ratio, options, columns, each)
            sweeps[columns, each] = sweep(evaluators[columns, each], options["first"], options["last"],
                                          options["points"])
    maximum = max(sweeps[columns, corner].optimum.efficiency_pct for columns in layout.metal_ohm)
    target = maximum - options["knee_points"]

    candidates = {}
    for columns in layout.metal_ohm:
        def path_at(fingers, columns=columns):
            return added(layout, fingers, pfet_fingers(fingers, ratio), columns).path_ohm
        typical = evaluators[columns, "tt"] if "tt" in options["corners"] else evaluators[columns, corner]
        candidates[columns] = candidate(evaluators[columns, corner], typical, path_at, columns,
                                        sweeps[columns, corner].optimum, target, options)

    chosen = pick(candidates)
    columns = chosen.columns if chosen else next(iter(layout.metal_ohm))
    block = chosen.block if chosen else None
    half = evaluators[columns, corner](max(1, block.fingers // 2)) if block else None
    return Sizing(name, ratio, maximum, candidates, chosen,
                  {each: sweeps[columns, each].optimum for each in options["corners"]},
                  {each: sweeps[columns, each].points for each in options["corners"]}, block, half)
