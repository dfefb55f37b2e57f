# ============================================================================
# mos.py     multi-finger 5 V MOS array with tap columns and straps
# ============================================================================
#
# Fingers run vertically, finger_width tall, and share source and drain
# stripes. Every block of at most block_fingers fingers sits between two tap
# columns, because the kit's latch-up rules (LU.2, LU.3) want every diffusion
# within 15 um of a contacted tap and a 40 um finger is longer than that. The
# outer tap columns are the enclosing ring, which the caller draws around
# core() with tap_ring().
#
# Each stripe holds one or two columns of diffusion contacts. The second
# column halves the contact resistance, which dominates a wide switch's added
# path resistance, at the cost of a wider stripe and twice its junction area.
#
# Stack: li and met1 along every stripe; met2 straps across the fingers,
# alternating source and drain; met3 columns alternating source and drain;
# met4 source bus over the lower half and drain bus over the upper half, and
# optionally met5 buses over those. The gate is a poly bar at both finger
# ends, strapped in li and met1, and a met2 gate bus above and below the array
# joined by met2 spines over the ring.
#
# Given a design current, the straps, columns and buses are sized to the
# project's limits with the current model of gainbridge.checks.geometry. An
# array drawn without one gets the narrowest pieces the rules allow, or with
# fill the widest the finger leaves room for.

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ..limits import LimitsError, read_limits
from .draw import Canvas, LayoutError
from .tech import CUTS, DEVICES, GRID, RULES, snap, snap_up

LIMITS = Path(__file__).resolve().parents[2] / "cells" / "current_limits.toml"

# ---------------------------------------------------------------- fixed geometry

GATE_TO_LICON = 0.085                                  # licon.11 plus room for li
STRIPE        = RULES["licon.1"] + 2 * GATE_TO_LICON   # source or drain stripe width, one contact column
LI_STRIPE     = 0.29
M1_STRIPE     = 0.40
CONTACT_COLUMNS = (1, 2)
SPREAD        = ("licon", "mcon", "via1", "via2", "via3", "via4")
STRIPE_END    = 0.05                                   # li and met1 stripe ends inside the diffusion
CONTACT_END   = 0.15                                   # licon and mcon rows inside the diffusion (li.5)
TAP_WIDTH     = 0.60                                   # tap columns and ring
TAP_GAP       = 0.40                                   # hvdifftap.15b, difftap.3
TAP_REACH     = 14.0                                   # diffusion to a tap contact, 1 um inside LU.2 and LU.3

BAR_GAP       = 0.20                                   # diffusion end to the poly bar (poly.4)
BAR_HEIGHT    = 0.47
BAR_LICON     = 0.15                                   # poly bar to its licons (licon.8a); licon.14 holds
BAR_LI        = 0.07                                   # poly bar edge to its li bar
BAR_M1        = 0.10
GATE_BUS      = 1.00                                   # met2 gate bus height
RING_GAP      = 0.90                                   # diffusion end to the ring's inner edge

STRAP_GAP     = 0.50                                   # met2 straps, above m2.3b for wide straps
M3_WIDTH      = 1.50
M3_GAP        = 0.50                                   # m3.3d
M4_GAP        = 0.50                                   # m4.5b
M5_GAP        = RULES["m5.2"]
VIA_ROOM      = 0.085                                  # largest one-side via enclosure (via.5a, m2.5, via2.5)
VIA3_ROOM     = RULES["via3.5"]
VIA4_ROOM     = RULES["m5.3"]                          # met5's enclosure of via4, above met4's via4.4
TOPS          = ("met4", "met5")

# narrowest pieces: a strap holds a via1 row and a via2 row, a column a via3
# row, a bus a via3 row or with met5 the met5 width
LEAST_STRAP   = snap_up(max(RULES["via.1a"] + 2 * VIA_ROOM + STRIPE_END, RULES["via2.1a"] + 2 * VIA_ROOM))
LEAST_COLUMN  = snap_up(max(RULES["via2.1a"] + 2 * VIA_ROOM, RULES["via3.1"] + 2 * VIA3_ROOM))
LEAST_BUS     = {"met4": snap_up(RULES["via3.1"] + 2 * VIA3_ROOM), "met5": RULES["m5.1"]}


@lru_cache(maxsize=8)
def current_limits(path):
    try:
        return read_limits(path)
    except LimitsError as problem:
        raise LayoutError(str(problem)) from None


def fit(cut, length, space=None):
    """Cuts of a kind in a row of the given length, as Canvas.cuts places them."""
    size, space = CUTS[cut]["size"], space or CUTS[cut]["space"]
    return max(0, int(math.floor((length + space) / (size + space) + 1e-6)))


def slots(low, high, count, gap, width=None):
    """(start, end) of count pieces filling low to high with gaps between, or width wide in the middle of each."""
    room = (high - low - (count - 1) * gap) / count
    found = []
    for index in range(count):
        start = snap(low + index * (room + gap))
        end = snap(high) if index == count - 1 else snap(start + room)
        if width is not None and width < end - start:
            start = snap((start + end - width) / 2)
            end = snap(start + width)
        found.append((start, end))
    return found


@dataclass(frozen=True)
class Sizes:
    straps: int           # met2 straps, both nets
    strap: float          # strap height in um, None where the straps fill their room
    columns: int          # met3 columns, both nets
    column: float         # column width in um, or None
    bus: float            # met4 and met5 bus height in um, or None


@dataclass(frozen=True)
class Load:
    layer: str
    net: str
    pieces: int           # pieces or via clusters of the net on the layer
    size: float           # worst piece's width in um, or worst cluster's cuts
    average: float        # mA in the worst piece's worst segment, or per cut
    rms: float            # mA, metals only
    limit: object         # MetalLimit or ViaLimit

    @property
    def ratio(self):
        if self.layer.startswith("met"):
            return max(self.average / self.size / self.limit.average, self.rms / self.size / self.limit.rms)
        return self.average / self.limit.average

    def least(self):
        """Width in um that the worst metal piece needs."""
        return max(self.average / self.limit.average, self.rms / self.limit.rms)

    def need(self):
        return snap_up(self.least())


@dataclass(frozen=True)
class MosArray:
    device: str
    finger_width: float
    fingers: int
    length: float = 0.5
    block_fingers: int = 24
    strap_pitch: float = 5.0
    average_ma: float = None     # design drain current, average and RMS
    rms_ma: float = None
    fill: bool = False           # widest pieces the finger leaves room for
    top: str = "met4"            # met5 adds a bus over each met4 bus
    bus_reach: float = 0.0       # filled buses reach this far past the finger ends
    spread: tuple = ()           # cut layers drawn a grid step above their least spacing
    contact_columns: int = 1     # licon, mcon and via1 columns along each stripe
    limits: str = str(LIMITS)

    # ------------------------------------------------------------ checks

    def check(self):
        if self.device not in DEVICES:
            raise LayoutError(f"unknown device '{self.device}'; the generator draws {', '.join(sorted(DEVICES))}")
        kit = DEVICES[self.device]
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise LayoutError(f"finger count must be a whole number of at least 1, not {self.fingers!r}")
        for name, value, least in (("finger width", self.finger_width, kit["min_w"]), ("gate length", self.length, kit["min_l"])):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise LayoutError(f"{name} must be a number of um, not {value!r}")
            if value < least - 1e-9:
                raise LayoutError(f"{name} {value} um is below the kit's minimum of {least} um for {self.device}")
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise LayoutError(f"{name} {value} um is off the {GRID} um grid")
        if not isinstance(self.block_fingers, int) or self.block_fingers < 1:
            raise LayoutError(f"block_fingers must be at least 1, not {self.block_fingers!r}")
        if isinstance(self.contact_columns, bool) or self.contact_columns not in CONTACT_COLUMNS:
            raise LayoutError(f"contact_columns must be one of {', '.join(map(str, CONTACT_COLUMNS))}, "
                              f"not {self.contact_columns!r}")
        reach = (self.block_fingers * self.pitch + self.stripe) / 2 + TAP_GAP + TAP_WIDTH / 2
        if reach > TAP_REACH:
            raise LayoutError(f"blocks of {self.block_fingers} fingers leave diffusion {reach:.2f} um from a tap contact, "
                              f"over the {TAP_REACH} um allowed here (LU.2, LU.3)")
        least = self.least_width()
        if self.finger_width < least - 1e-9:
            raise LayoutError(f"finger width {self.finger_width} um leaves no room for a source and a drain strap; "
                              f"this array style needs at least {least:.2f} um")
        self._check_options()
        self.sizes()
        return self

    def _check_options(self):
        currents = (self.average_ma, self.rms_ma)
        if currents.count(None) == 1:
            raise LayoutError("a design current needs both its average and its RMS value")
        if currents[0] is not None:
            for name, value in zip(("average", "RMS"), currents):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise LayoutError(f"the {name} drain current must be a positive number of mA, not {value!r}")
            if self.rms_ma < self.average_ma:
                raise LayoutError(f"the RMS drain current {self.rms_ma:g} mA is below the average {self.average_ma:g} mA")
        if not isinstance(self.fill, bool):
            raise LayoutError(f"fill must be true or false, not {self.fill!r}")
        if self.top not in TOPS:
            raise LayoutError(f"the top metal must be one of {', '.join(TOPS)}, not {self.top!r}")
        reach = self.bus_reach
        if isinstance(reach, bool) or not isinstance(reach, (int, float)) or not math.isfinite(reach) or reach < 0:
            raise LayoutError(f"bus_reach must be a length of at least 0 um, not {reach!r}")
        if abs(reach / GRID - round(reach / GRID)) > 1e-6:
            raise LayoutError(f"bus_reach {reach} um is off the {GRID} um grid")
        unknown = sorted(set(self.spread) - set(SPREAD))
        if not isinstance(self.spread, tuple) or unknown:
            raise LayoutError(f"spread must be a tuple of {', '.join(SPREAD)}, not {self.spread!r}")
        least = 2 * LEAST_BUS[self.top] + (M5_GAP if self.top == "met5" else M4_GAP)
        if self.finger_width < least - 1e-9:
            raise LayoutError(f"finger width {self.finger_width} um leaves no room for two {self.top} buses; "
                              f"they need at least {least:.2f} um")

    @staticmethod
    def least_width():
        """Narrowest finger that still takes a source and a drain strap, via2 into each, and both met4 buses."""
        strap = RULES["via.1a"] + 2 * VIA_ROOM + STRIPE_END
        via2 = RULES["via2.1a"] + 2 * VIA_ROOM
        bus = RULES["via3.1"] + 2 * RULES["via3.5"]
        return snap_up(max(2 * max(strap, via2) + STRAP_GAP, 2 * bus + M4_GAP))

    # ------------------------------------------------------------ plan

    @property
    def kind(self):
        return DEVICES[self.device]["type"]

    @property
    def model(self):
        return DEVICES[self.device]["model"]

    @property
    def stripe(self):
        """Source or drain stripe width."""
        return snap(self.row("licon") + 2 * GATE_TO_LICON)

    @property
    def li_stripe(self):
        return snap(LI_STRIPE + self.stripe - STRIPE)

    @property
    def m1_stripe(self):
        return snap(M1_STRIPE + self.stripe - STRIPE)

    @property
    def pitch(self):
        return snap(self.length + self.stripe)

    def widest_block(self):
        """Most fingers a block can hold with its diffusion within reach of a tap contact (LU.2, LU.3)."""
        room = 2 * (TAP_REACH - TAP_GAP - TAP_WIDTH / 2) - self.stripe
        return max(1, int(math.floor(room / self.pitch + 1e-9)))

    def contacts_per_stripe(self):
        """Diffusion contacts along one source or drain stripe."""
        return self.contact_columns * fit("licon", self.finger_width - 2 * CONTACT_END, self.space("licon"))

    def row(self, cut):
        """Width of the cut columns of a stripe, licon, mcon or via1."""
        size, space = CUTS[cut]["size"], self.space(cut)
        return snap(self.contact_columns * size + (self.contact_columns - 1) * space)

    def blocks(self):
        count = math.ceil(self.fingers / self.block_fingers)
        base, extra = divmod(self.fingers, count)
        return [base + 1] * extra + [base] * (count - extra)

    def block_origins(self):
        """Left edge of each block's diffusion, with the ring's inner edge at x = 0."""
        x, origins = TAP_GAP, []
        for size in self.blocks():
            origins.append(x)
            x += size * self.pitch + self.stripe + TAP_GAP + TAP_WIDTH + TAP_GAP
        return origins

    def core(self):
        """The box that the enclosing tap ring surrounds."""
        sizes, origins = self.blocks(), self.block_origins()
        right = origins[-1] + sizes[-1] * self.pitch + self.stripe + TAP_GAP
        return db.DBox(0, -RING_GAP, snap(right), snap(self.finger_width + RING_GAP))

    def stripes(self):
        """(x of the stripe's left edge, net) for every source and drain stripe."""
        found = []
        for size, x in zip(self.blocks(), self.block_origins()):
            for index in range(size + 1):
                found.append((snap(x + index * self.pitch), "S" if index % 2 == 0 else "D"))
        return found

    def junctions(self):
        """(ad, as, pd, ps) of every finger in um2 and um, as the extraction shares the stripes.

        A stripe between two fingers gives each half its area and its length plus
        one stripe width; a stripe at a block's end belongs to its one finger."""
        found = []
        for size in self.blocks():
            for index in range(size):
                sides = {}
                for stripe in (index, index + 1):
                    net = "S" if stripe % 2 == 0 else "D"
                    shared = 0 < stripe < size
                    area = self.stripe * self.finger_width / (2 if shared else 1)
                    perimeter = (self.finger_width + self.stripe) * (1 if shared else 2)
                    sides[net] = (round(area, 6), round(perimeter, 6))
                found.append((sides["D"][0], sides["S"][0], sides["D"][1], sides["S"][1]))
        return found

    def span(self):
        """Left and right edge of the met1 stripes, which the straps, columns and buses cover."""
        stripes = self.stripes()
        return stripes[0][0] + (self.stripe - self.m1_stripe) / 2, stripes[-1][0] + (self.stripe + self.m1_stripe) / 2

    def straps(self, sizes=None):
        """(bottom, top, net) of the met2 straps over the diffusion, alternating from the source."""
        sizes = sizes or self.sizes()
        pieces = slots(0.0, self.finger_width, sizes.straps, STRAP_GAP, sizes.strap)
        return [(bottom, top, "S" if index % 2 == 0 else "D") for index, (bottom, top) in enumerate(pieces)]

    def columns(self, sizes=None):
        """(left, right, net) of the met3 columns, alternating from the source."""
        sizes = sizes or self.sizes()
        left, right = self.span()
        pieces = slots(left, right, sizes.columns, M3_GAP, sizes.column)
        return [(x0, x1, "S" if index % 2 == 0 else "D") for index, (x0, x1) in enumerate(pieces)]

    def buses(self, sizes=None, metal="met4"):
        """(bottom, top, net) of the buses on met4 or met5: source below, drain above."""
        sizes = sizes or self.sizes()
        width = self.finger_width
        if sizes.bus is None:
            gap = M4_GAP if metal == "met4" else M5_GAP
            return [(snap(-self.bus_reach), snap(width / 2 - gap / 2), "S"),
                    (snap(width / 2 + gap / 2), snap(width + self.bus_reach), "D")]
        return [(0.0, snap(sizes.bus), "S"), (snap(width - sizes.bus), snap(width), "D")]

    def space(self, cut):
        """Spacing of a cut layer's cuts; a spread layer's cuts stand apart as clusters of one."""
        return CUTS[cut]["space"] + (GRID if cut in self.spread else 0.0)

    def _strap_count(self):
        return max(2, 2 * round(self.finger_width / (2 * self.strap_pitch)))

    def _column_count(self):
        left, right = self.span()
        count = max(2, int(math.floor((right - left + M3_GAP) / (M3_WIDTH + M3_GAP) + 1e-9)))
        if (right - left - (count - 1) * M3_GAP) / count < LEAST_COLUMN - 1e-9:
            raise LayoutError(f"{self.fingers} finger(s) leave no room for a source and a drain met3 column with via3")
        return count

    # ------------------------------------------------------------ current sizing

    def note(self):
        """A line for the layout's reader when the array was drawn without a design current."""
        if self.average_ma is not None:
            return None
        if self.fill:
            return "no design current given; the filled straps, columns and buses are not checked against the current limits"
        return "no design current given; the straps, columns and buses are the narrowest the rules allow"

    def sizes(self):
        """Strap, column and bus sizes that carry the design current within the project's limits."""
        return _sized(self)

    def _size(self):
        self._check_options()
        sizes = Sizes(self._strap_count(), None, self._column_count(), None, None)
        if not self.fill:
            sizes = Sizes(sizes.straps, LEAST_STRAP, sizes.columns, LEAST_COLUMN, LEAST_BUS[self.top])
        if self.average_ma is None:
            return sizes

        # Widen the worst piece a step at a time; every step grows a width or
        # a count, so the loop ends at a fit or at a piece with no room left.
        for _ in range(10000):
            over = [load for load in self.loads(sizes) if load.ratio > 1 + 1e-9]
            if not over:
                return sizes
            sizes = self._widen(sizes, max(over, key=lambda load: load.ratio))
        raise LayoutError("the current sizing did not settle")

    def _rooms(self, sizes):
        """Tallest strap, widest column and tallest bus at the given counts."""
        width = self.finger_width
        left, right = self.span()
        gap = M5_GAP if self.top == "met5" else M4_GAP
        return ((width - (sizes.straps - 1) * STRAP_GAP) / sizes.straps,
                (right - left - (sizes.columns - 1) * M3_GAP) / sizes.columns,
                (width - gap) / 2)

    def _widen(self, sizes, load):
        strap_room, column_room, bus_room = self._rooms(sizes)
        strap, column, bus = sizes.strap, sizes.column, sizes.bus
        more_straps = Sizes(sizes.straps + 2, strap, sizes.columns, column, bus)
        straps_fit = self._rooms(more_straps)[0] >= (strap or LEAST_STRAP) - 1e-9
        fewer_columns = Sizes(sizes.straps, strap, sizes.columns - 1, column, bus)
        step = {"via1": RULES["via.1a"] + RULES["via.2"], "via2": RULES["via2.1a"] + RULES["via2.2"],
                "via3": RULES["via3.1"] + RULES["via3.2"], "via4": RULES["via4.1"] + RULES["via4.2"]}

        if load.layer == "met1" and straps_fit:
            return more_straps
        if load.layer in ("met2", "via1", "via2") and strap is not None and strap < strap_room - 1e-9:
            grown = load.need() if load.layer == "met2" else strap + step.get(load.layer, GRID)
            return Sizes(sizes.straps, min(snap_up(strap_room), max(grown, strap + GRID)), sizes.columns, column, bus)
        if load.layer == "via1" and straps_fit:
            return more_straps
        if load.layer in ("met3", "via2", "via3") and column is not None and column < column_room - 1e-9:
            grown = load.need() if load.layer == "met3" else column + step.get(load.layer, GRID)
            return Sizes(sizes.straps, strap, sizes.columns, min(snap_up(column_room), max(grown, column + GRID)), bus)
        if load.layer in ("met3", "via3") and sizes.columns > 2:
            return fewer_columns
        if load.layer in ("met4", "met5", "via3", "via4") and bus is not None and bus < bus_room - 1e-9:
            grown = load.need() if load.layer.startswith("met") else bus + step[load.layer]
            return Sizes(sizes.straps, strap, sizes.columns, column, min(snap_up(bus_room), max(grown, bus + GRID)))
        raise LayoutError(self._refusal(load, sizes))

    def _refusal(self, load, sizes):
        current = f"{self.average_ma:g} mA average and {self.rms_ma:g} mA RMS"
        if load.layer.startswith("met"):
            piece = {"met1": "stripes", "met2": "straps", "met3": "columns", "met4": "buses", "met5": "buses"}[load.layer]
            return (f"{current} need {load.layer} {piece} at least {load.least():.3f} um wide "
                    f"({load.pieces} per net), but this array has room for {load.size:.3f} um")
        need = math.ceil(load.average * load.size / load.limit.average - 1e-9)
        return (f"{current} need {need} {load.layer} cuts in each of {load.pieces} clusters per net, "
                f"but this array has room for {load.size:g}")

    def loads(self, sizes=None):
        """The worst Load of each net on every metal and via layer, with the geometry check's current model.

        A net's current divides evenly among its pieces on a metal. A piece
        below the top metal carries its share divided by the via clusters
        that feed it from above; the top metal takes its whole share. A via
        cluster carries the current over the clusters of its layer, spread
        over its cuts."""
        sizes = sizes or self.sizes()
        limits = current_limits(self.limits)
        width = self.finger_width
        left, right = self.span()
        straps, columns = self.straps(sizes), self.columns(sizes)
        buses = {metal: self.buses(sizes, metal) for metal in ("met4", "met5")}
        average, rms = self.average_ma, self.rms_ma
        found = []
        for net in ("S", "D"):
            stripes = sum(1 for _, stripe_net in self.stripes() if stripe_net == net)
            net_straps = [(bottom, top) for bottom, top, strap_net in straps if strap_net == net]
            net_columns = [(x0, x1) for x0, x1, column_net in columns if column_net == net]
            bus = {metal: next((bottom, top) for bottom, top, bus_net in buses[metal] if bus_net == net)
                   for metal in buses}

            def metal(layer, pieces, size, fed):
                found.append(Load(layer, net, pieces, size, average / pieces / fed, rms / pieces / fed,
                                  limits.metals[layer]))

            def via(layer, clusters, each):
                """Adds the via layer's load; returns the clusters that one crossing makes."""
                if layer in self.spread:
                    # every cut is a cluster of its own
                    found.append(Load(layer, net, clusters * each, 1, average / clusters / each, 0.0,
                                      limits.vias[layer]))
                    return each
                found.append(Load(layer, net, clusters, each, average / clusters / each, 0.0, limits.vias[layer]))
                return 1

            def cuts(layer, length):
                return fit(layer, length, self.space(layer))

            via("mcon", stripes, cuts("mcon", self.row("mcon")) * cuts("mcon", width - 2 * CONTACT_END))
            each = via("via1", stripes * len(net_straps),
                       cuts("via1", self.row("via1"))
                       * min(cuts("via1", min(top, width - STRIPE_END) - max(bottom, STRIPE_END) - 2 * VIA_ROOM)
                             for bottom, top in net_straps))
            metal("met1", stripes, self.m1_stripe, len(net_straps) * each)
            each = via("via2", len(net_straps) * len(net_columns),
                       min(cuts("via2", x1 - x0 - 2 * VIA_ROOM) for x0, x1 in net_columns)
                       * min(cuts("via2", top - bottom - 2 * VIA_ROOM) for bottom, top in net_straps))
            metal("met2", len(net_straps), min(min(top - bottom for bottom, top in net_straps), right - left),
                  len(net_columns) * each)
            low, high = bus["met4"]
            each = via("via3", len(net_columns), min(cuts("via3", x1 - x0 - 2 * VIA3_ROOM) for x0, x1 in net_columns)
                       * cuts("via3", min(high, width) - max(low, 0.0) - 2 * VIA3_ROOM))
            metal("met3", len(net_columns), min(min(x1 - x0 for x0, x1 in net_columns), width), each)
            if self.top == "met5":
                low, high = bus["met5"]
                each = via("via4", 1, cuts("via4", right - left - 2 * VIA4_ROOM) * cuts("via4", high - low - 2 * VIA4_ROOM))
                metal("met4", 1, min(bus["met4"][1] - bus["met4"][0], right - left), each)
                metal("met5", 1, min(high - low, right - left), 1)
            else:
                metal("met4", 1, min(high - low, right - left), 1)
        return found

    # ------------------------------------------------------------ drawing

    def draw(self, canvas: Canvas):
        """Draw the array into canvas; returns {port: (metal, x, y)} for labels."""
        self.check()
        width, core = self.finger_width, self.core()
        implant, tap_implant = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        enclosure = RULES["nsd/psd.5a"]

        # diffusion, implant and poly of each block
        for size, x in zip(self.blocks(), self.block_origins()):
            right = x + size * self.pitch + self.stripe
            canvas.box("diff", x, 0, right, width)
            canvas.box(implant, x - enclosure, -enclosure, right + enclosure, width + enclosure)
            first_gate = x + self.stripe
            last_gate = first_gate + (size - 1) * self.pitch + self.length
            for index in range(size):
                gate = first_gate + index * self.pitch
                canvas.box("poly", gate, -BAR_GAP, gate + self.length, width + BAR_GAP)
            for side in (1, -1):
                self._gate_bar(canvas, first_gate, last_gate, size, side)

        # tap columns between blocks
        for size, x in list(zip(self.blocks(), self.block_origins()))[:-1]:
            left = x + size * self.pitch + self.stripe + TAP_GAP
            self._tap_column(canvas, left, core, tap_implant)

        # stripes: licon, li, mcon, met1
        licon_half, mcon_half = self.row("licon") / 2, self.row("mcon") / 2
        li_half, m1_half = self.li_stripe / 2, self.m1_stripe / 2
        for x, _net in self.stripes():
            middle = x + self.stripe / 2
            canvas.cuts("licon", middle - licon_half, CONTACT_END, middle + licon_half, width - CONTACT_END,
                        self.space("licon"))
            canvas.box("li", middle - li_half, STRIPE_END, middle + li_half, width - STRIPE_END)
            canvas.cuts("mcon", middle - mcon_half, CONTACT_END, middle + mcon_half, width - CONTACT_END,
                        self.space("mcon"))
            canvas.box("met1", middle - m1_half, STRIPE_END, middle + m1_half, width - STRIPE_END)

        # met2 straps and via1 into the stripes of the strap's net
        sizes = self.sizes()
        stripes = self.stripes()
        straps, columns = self.straps(sizes), self.columns(sizes)
        left, right = (snap(edge) for edge in self.span())
        via_half = self.row("via1") / 2 + RULES["via.4a"]
        for bottom, top, net in straps:
            canvas.box("met2", left, bottom, right, top)
            for x, stripe_net in stripes:
                if stripe_net == net:
                    middle = x + self.stripe / 2
                    low = max(bottom, STRIPE_END) + VIA_ROOM
                    high = min(top, width - STRIPE_END) - VIA_ROOM
                    canvas.cuts("via1", middle - via_half, low, middle + via_half, high, self.space("via1"))

        # met3 columns and via2 where a column crosses a strap of its net
        for x0, x1, net in columns:
            canvas.box("met3", x0, 0, x1, width)
            for bottom, top, strap_net in straps:
                if strap_net == net:
                    canvas.cuts("via2", x0 + VIA_ROOM, bottom + VIA_ROOM, x1 - VIA_ROOM, top - VIA_ROOM,
                                self.space("via2"))

        # met4 buses and via3 where a column of the bus's net passes under it
        ports = {}
        for bottom, top, net in self.buses(sizes):
            canvas.box("met4", left, bottom, right, top)
            low, high = max(bottom, 0.0) + VIA3_ROOM, min(top, width) - VIA3_ROOM
            for x0, x1, column_net in columns:
                if column_net == net:
                    canvas.cuts("via3", x0 + VIA3_ROOM, low, x1 - VIA3_ROOM, high, self.space("via3"))
            ports[net] = ("met4", snap((left + right) / 2), snap((bottom + top) / 2))

        # met5 buses over the met4 buses, joined by one via4 array each
        if self.top == "met5":
            for bottom, top, net in self.buses(sizes, "met5"):
                canvas.box("met5", left, bottom, right, top)
                canvas.cuts("via4", left + VIA4_ROOM, bottom + VIA4_ROOM, right - VIA4_ROOM, top - VIA4_ROOM,
                            self.space("via4"))
                ports[net] = ("met5", snap((left + right) / 2), snap((bottom + top) / 2))

        # gate buses above and below, joined by spines over the ring's sides
        spine = TAP_WIDTH
        for side in (1, -1):
            near = width + BAR_GAP + BAR_M1 if side > 0 else -(BAR_GAP + BAR_M1)
            far = near + side * GATE_BUS
            canvas.box("met2", -spine, min(near, far), core.right + spine, max(near, far))
        top_bus = width + BAR_GAP + BAR_M1 + GATE_BUS
        bottom_bus = -(BAR_GAP + BAR_M1 + GATE_BUS)
        canvas.box("met2", -spine, bottom_bus, 0, top_bus)
        canvas.box("met2", core.right, bottom_bus, core.right + spine, top_bus)
        ports["G"] = ("met2", snap(core.right / 2), snap(width + BAR_GAP + BAR_M1 + GATE_BUS / 2))
        return ports

    def _gate_bar(self, canvas, x0, x1, size, side):
        """Poly bar joining the finger ends on one side, contacted at every finger, strapped up to the met2 bus."""
        width = self.finger_width

        def span(low, high):
            return (width + low, width + high) if side > 0 else (-high, -low)

        licon, via, npc = RULES["licon.1"], RULES["via.1a"], RULES["licon.15"]
        poly_low, poly_high = span(BAR_GAP, BAR_GAP + BAR_HEIGHT)
        canvas.box("poly", x0, poly_low, x1, poly_high)
        contact_low, contact_high = span(BAR_GAP + BAR_LICON, BAR_GAP + BAR_LICON + licon)
        first = x0 + self.length / 2 - licon / 2
        last = x0 + (size - 1) * self.pitch + self.length / 2 + licon / 2
        canvas.box("npc", first - npc, contact_low - npc, last + npc, contact_high + npc)
        li_low, li_high = span(BAR_GAP + BAR_LI, BAR_GAP + BAR_HEIGHT - BAR_LI)
        canvas.box("li", x0, li_low, x1, li_high)
        m1_low, m1_high = span(BAR_GAP + BAR_M1, BAR_GAP + BAR_HEIGHT - BAR_M1)
        canvas.box("met1", x0, m1_low, x1, m1_high)
        via_low = snap((m1_low + m1_high - via) / 2)
        for index in range(size):
            left = snap(x0 + index * self.pitch + self.length / 2 - licon / 2)
            canvas.box("licon", left, contact_low, left + licon, contact_high)
            canvas.box("mcon", left, contact_low, left + licon, contact_high)
            via_left = snap(x0 + index * self.pitch + self.length / 2 - via / 2)
            canvas.box("via1", via_left, via_low, via_left + via, via_low + via)

    def _tap_column(self, canvas, left, core, implant):
        right = left + TAP_WIDTH
        canvas.box("tap", left, core.bottom, right, core.top)
        enclosure = RULES["nsd/psd.5b"]
        canvas.box(implant, left - enclosure, core.bottom, right + enclosure, core.top)
        middle, half = (left + right) / 2, RULES["licon.1"] / 2
        canvas.cuts("licon", middle - half, core.bottom, middle + half, core.top)
        canvas.box("li", left, core.bottom, right, core.top)
        canvas.cuts("mcon", middle - half, core.bottom, middle + half, core.top)
        canvas.box("met1", left, core.bottom, right, core.top)


@lru_cache(maxsize=64)
def _sized(array):
    return array._size()
