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
# Stack: li and met1 along every stripe; met2 straps across the fingers,
# alternating source and drain; met3 columns alternating source and drain;
# met4 source bus over the lower half and drain bus over the upper half. The
# gate is a poly bar at both finger ends, strapped in li and met1, and a met2
# gate bus above and below the array joined by met2 spines over the ring.

import math
from dataclasses import dataclass

import klayout.db as db

from .draw import Canvas, LayoutError
from .tech import DEVICES, GRID, RULES, snap, snap_up

# ---------------------------------------------------------------- fixed geometry

GATE_TO_LICON = 0.085                                  # licon.11 plus room for li
STRIPE        = RULES["licon.1"] + 2 * GATE_TO_LICON   # source or drain stripe width
LI_STRIPE     = 0.29
M1_STRIPE     = 0.40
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
VIA_ROOM      = 0.085                                  # largest one-side via enclosure (via.5a, m2.5, via2.5)


@dataclass(frozen=True)
class MosArray:
    device: str
    finger_width: float
    fingers: int
    length: float = 0.5
    block_fingers: int = 24
    strap_pitch: float = 5.0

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
        reach = (self.block_fingers * self.pitch + STRIPE) / 2 + TAP_GAP + TAP_WIDTH / 2
        if reach > TAP_REACH:
            raise LayoutError(f"blocks of {self.block_fingers} fingers leave diffusion {reach:.2f} um from a tap contact, "
                              f"over the {TAP_REACH} um allowed here (LU.2, LU.3)")
        least = self.least_width()
        if self.finger_width < least - 1e-9:
            raise LayoutError(f"finger width {self.finger_width} um leaves no room for a source and a drain strap; "
                              f"this array style needs at least {least:.2f} um")
        self.columns()
        return self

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
    def pitch(self):
        return snap(self.length + STRIPE)

    def blocks(self):
        count = math.ceil(self.fingers / self.block_fingers)
        base, extra = divmod(self.fingers, count)
        return [base + 1] * extra + [base] * (count - extra)

    def block_origins(self):
        """Left edge of each block's diffusion, with the ring's inner edge at x = 0."""
        x, origins = TAP_GAP, []
        for size in self.blocks():
            origins.append(x)
            x += size * self.pitch + STRIPE + TAP_GAP + TAP_WIDTH + TAP_GAP
        return origins

    def core(self):
        """The box that the enclosing tap ring surrounds."""
        sizes, origins = self.blocks(), self.block_origins()
        right = origins[-1] + sizes[-1] * self.pitch + STRIPE + TAP_GAP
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
                    area = STRIPE * self.finger_width / (2 if shared else 1)
                    perimeter = (self.finger_width + STRIPE) * (1 if shared else 2)
                    sides[net] = (round(area, 6), round(perimeter, 6))
                found.append((sides["D"][0], sides["S"][0], sides["D"][1], sides["S"][1]))
        return found

    def straps(self):
        """(bottom, top, net) of the met2 straps over the diffusion, alternating from the source."""
        width = self.finger_width
        count = max(2, 2 * round(width / (2 * self.strap_pitch)))
        height = (width - (count - 1) * STRAP_GAP) / count
        found = []
        for index in range(count):
            bottom = snap(index * (height + STRAP_GAP))
            top = snap(width) if index == count - 1 else snap(bottom + height)
            found.append((bottom, top, "S" if index % 2 == 0 else "D"))
        return found

    def columns(self):
        """(left, right, net) of the met3 columns, alternating from the source."""
        stripes = self.stripes()
        left = stripes[0][0] + (STRIPE - M1_STRIPE) / 2
        right = stripes[-1][0] + (STRIPE + M1_STRIPE) / 2
        count = max(2, int(math.floor((right - left + M3_GAP) / (M3_WIDTH + M3_GAP) + 1e-9)))
        width = (right - left - (count - 1) * M3_GAP) / count
        if width < RULES["via3.1"] + 2 * RULES["via3.5"]:
            raise LayoutError(f"{self.fingers} finger(s) leave no room for a source and a drain met3 column with via3")
        found = []
        for index in range(count):
            x0 = snap(left + index * (width + M3_GAP))
            x1 = snap(right) if index == count - 1 else snap(x0 + width)
            found.append((x0, x1, "S" if index % 2 == 0 else "D"))
        return found

    def buses(self):
        """(bottom, top, net) of the met4 buses: source below, drain above."""
        middle = self.finger_width / 2
        return [(0.0, snap(middle - M4_GAP / 2), "S"), (snap(middle + M4_GAP / 2), snap(self.finger_width), "D")]

    # ------------------------------------------------------------ drawing

    def draw(self, canvas: Canvas):
        """Draw the array into canvas; returns {port: (metal, x, y)} for labels."""
        self.check()
        width, core = self.finger_width, self.core()
        implant, tap_implant = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        enclosure = RULES["nsd/psd.5a"]

        # diffusion, implant and poly of each block
        for size, x in zip(self.blocks(), self.block_origins()):
            right = x + size * self.pitch + STRIPE
            canvas.box("diff", x, 0, right, width)
            canvas.box(implant, x - enclosure, -enclosure, right + enclosure, width + enclosure)
            first_gate = x + STRIPE
            last_gate = first_gate + (size - 1) * self.pitch + self.length
            for index in range(size):
                gate = first_gate + index * self.pitch
                canvas.box("poly", gate, -BAR_GAP, gate + self.length, width + BAR_GAP)
            for side in (1, -1):
                self._gate_bar(canvas, first_gate, last_gate, size, side)

        # tap columns between blocks
        for size, x in list(zip(self.blocks(), self.block_origins()))[:-1]:
            left = x + size * self.pitch + STRIPE + TAP_GAP
            self._tap_column(canvas, left, core, tap_implant)

        # stripes: licon, li, mcon, met1
        licon_half = RULES["licon.1"] / 2
        for x, _net in self.stripes():
            middle = x + STRIPE / 2
            canvas.cuts("licon", middle - licon_half, CONTACT_END, middle + licon_half, width - CONTACT_END)
            canvas.box("li", middle - LI_STRIPE / 2, STRIPE_END, middle + LI_STRIPE / 2, width - STRIPE_END)
            canvas.cuts("mcon", middle - licon_half, CONTACT_END, middle + licon_half, width - CONTACT_END)
            canvas.box("met1", middle - M1_STRIPE / 2, STRIPE_END, middle + M1_STRIPE / 2, width - STRIPE_END)

        # met2 straps and via1 into the stripes of the strap's net
        stripes = self.stripes()
        strap_left = stripes[0][0] + (STRIPE - M1_STRIPE) / 2
        strap_right = stripes[-1][0] + (STRIPE + M1_STRIPE) / 2
        via_half = RULES["via.1a"] / 2 + RULES["via.4a"]
        for bottom, top, net in self.straps():
            canvas.box("met2", strap_left, bottom, strap_right, top)
            for x, stripe_net in stripes:
                if stripe_net == net:
                    middle = x + STRIPE / 2
                    low = max(bottom, STRIPE_END) + VIA_ROOM
                    high = min(top, width - STRIPE_END) - VIA_ROOM
                    canvas.cuts("via1", middle - via_half, low, middle + via_half, high)

        # met3 columns and via2 where a column crosses a strap of its net
        for x0, x1, net in self.columns():
            canvas.box("met3", x0, 0, x1, width)
            for bottom, top, strap_net in self.straps():
                if strap_net == net:
                    canvas.cuts("via2", x0 + VIA_ROOM, bottom + VIA_ROOM, x1 - VIA_ROOM, top - VIA_ROOM)

        # met4 buses and via3 where a column of the bus's net passes under it
        columns = self.columns()
        ports = {}
        for bottom, top, net in self.buses():
            canvas.box("met4", columns[0][0], bottom, columns[-1][1], top)
            for x0, x1, column_net in columns:
                if column_net == net:
                    room = RULES["via3.5"]
                    canvas.cuts("via3", x0 + room, bottom + room, x1 - room, top - room)
            ports[net] = ("met4", snap((columns[0][0] + columns[-1][1]) / 2), snap((bottom + top) / 2))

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
