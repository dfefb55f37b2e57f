# ============================================================================
# bridge.py     top cell of the stage from its cells' layouts
# ============================================================================
#
# Leg A lies left of the middle and leg B is its mirror image. In each leg the
# pfet switch sits over the nfet switch, turned so that both drains face the
# OUTA or OUTB plate between them, and each driver sits at the outer end of
# the gate frame that it drives. The control cells lie below at the input
# edge: the interface in the lowest row, then the gating between the two
# interlocks. The control nets run in one channel of met3 tracks between the
# control rows and the switches, reached from every pin by a met4 riser. The
# control cells use no metal above met2, so risers and power straps may pass
# over them.
#
# met5 carries VDD over the pfet sources, VSS under the nfet sources, the
# output plates over both drains of a leg, and the VDD and VSS spines down the
# outer edges that feed the control cells. Each plate covers its switch bus
# along the bus's whole length.

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..tomlfile import load
from .draw import Canvas, LayoutError
from .logic import plan_of
from .rings import thick_oxide
from .tech import LABEL_PURPOSE, LAYERS, RULES, snap

CONTROL = ("interface", "gating", "interlock", "driver_p", "driver_n")
SWITCHES = ("switch_n", "switch_p")

# ---------------------------------------------------------------- fixed geometry

CELL_GAP     = 3.00      # between control cells, past their wells
ROW_GAP      = 3.00      # between control rows
CHANNEL_GAP  = 3.00      # control rows and switch rails to the channel
TRACK        = 0.50      # met3 channel track
TRACK_PITCH  = 1.00
RISER        = 0.40      # met4 riser
RISER_GAP    = 0.60      # least distance between risers of different nets
PAD3         = 0.25      # half size of the met3 pad of a pin's via stack
PAD4         = 0.25
GATE_ROUTE   = 1.00      # met3 from a driver to its switch's gate frame
DRIVER_GAP   = 6.00      # driver to its switch
OUTPUT_TAP   = 3.00      # switch edge to the output's riser
SPINE_GAP    = 2.00      # met5 spines and what they pass
RAIL_STRAP   = 1.00      # met3 over a control cell's rail
SPINE_FOOT   = 2.00      # spines past the lowest rail's via4
LANDING      = 4.40      # met4 pad of a rail on its spine: three via4
TIE_GAP      = 1.00      # switch cell's well edge to a tie strip
TIE          = 0.60      # tap of a tie strip

# ---------------------------------------------------------------- parameters

KEYS = {"leg_gap": float, "switch_gap": float, "vss_rail": float, "vdd_rail": float, "spine": float}


def read_floorplan(path):
    table = load(path, "floorplan file", LayoutError)
    unknown = sorted(set(table) - set(KEYS))
    missing = sorted(set(KEYS) - set(table))
    if unknown or missing:
        raise LayoutError(f"floorplan file {path}: unknown keys {', '.join(unknown) or 'none'}, "
                          f"missing {', '.join(missing) or 'none'}")
    values = {}
    for key, kind in KEYS.items():
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LayoutError(f"floorplan file {path}: {key} must be a positive length in um, not {value!r}")
        values[key] = float(value)
    if values["spine"] < RULES["m5.1"] or values["vss_rail"] < RULES["m5.1"] or values["vdd_rail"] < RULES["m5.1"]:
        raise LayoutError(f"floorplan file {path}: met5 pieces must be at least {RULES['m5.1']} um wide")
    return values


# ---------------------------------------------------------------- placing

ORIENTATIONS = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}


@dataclass
class Placed:
    name: str
    box: db.DBox          # the cell's own extent, in its coordinates
    trans: db.DTrans

    def point(self, x, y):
        moved = self.trans * db.DPoint(x, y)
        return snap(moved.x), snap(moved.y)

    def rect(self, x0, y0, x1, y1):
        moved = self.trans * db.DBox(x0, y0, x1, y1)
        return snap(moved.left), snap(moved.bottom), snap(moved.right), snap(moved.top)

    @property
    def extent(self):
        return db.DBox(*self.rect(self.box.left, self.box.bottom, self.box.right, self.box.top))


def fit(name, box, left, bottom, mirror_x=False, mirror_y=False):
    """The placement that puts the cell's box at (left, bottom) in the given orientation."""
    x = left + box.right if mirror_x else left - box.left
    y = bottom + box.top if mirror_y else bottom - box.bottom
    return Placed(name, box, db.DTrans(ORIENTATIONS[(mirror_x, mirror_y)], db.DVector(snap(x), snap(y))))


# ---------------------------------------------------------------- the stage

class Stage:
    def __init__(self, gds_folder, netlists, placements, floorplan):
        self.floor = read_floorplan(floorplan)
        self.canvas = Canvas("bridge")
        self.layout = self.canvas.layout
        self.plans = {}
        for cell in CONTROL:
            placement = Path(placements) / cell / "layout.toml"
            self.plans[cell] = plan_of(cell, Path(netlists) / f"{cell}.spice", placement if placement.exists() else None)
        self.switch = {}
        for cell in (*CONTROL, *SWITCHES):
            path = Path(gds_folder) / f"{cell}.gds"
            if not path.exists():
                raise LayoutError(f"{path} is missing; build the cells first")
            self.layout.read(str(path))
            if not self.layout.has_cell(cell):
                raise LayoutError(f"{path} holds no cell {cell}")
        for cell in SWITCHES:
            self.switch[cell] = self._switch_geometry(cell)
        self.top = self.canvas.cell
        self.labels = {}
        self.risers = []           # (net, x, y_from)

    # ------------------------------------------------------------ switch geometry

    def _switch_geometry(self, cell):
        """Box, met5 source and drain buses and the gate frame's left side, in the cell's coordinates."""
        source = self.layout.cell(cell)
        found = {"box": source.dbbox()}
        texts = {}
        for metal in ("met2", "met5"):
            layer = self.layout.layer(*LAYERS[metal][:1], LABEL_PURPOSE)
            for shape in source.shapes(layer).each():
                if shape.is_text():
                    texts[shape.text.string] = (metal, shape.text.x * self.layout.dbu, shape.text.y * self.layout.dbu)
        for port in ("S", "D", "G"):
            if port not in texts:
                raise LayoutError(f"{cell} has no {port} label")
        region = {metal: db.Region(source.begin_shapes_rec(self.layout.layer(*LAYERS[metal]))).merged()
                  for metal in ("met2", "met5")}
        for port in ("S", "D"):
            _, x, y = texts[port]
            hit = [piece.bbox().to_dtype(self.layout.dbu) for piece in region["met5"].each()
                   if piece.bbox().to_dtype(self.layout.dbu).contains(db.DPoint(x, y))]
            if len(hit) != 1:
                raise LayoutError(f"{cell}: the {port} label lies on no single met5 bus")
            found[port] = hit[0]
        frames = [piece for piece in region["met2"].each() if piece.holes()]
        if len(frames) != 1:
            raise LayoutError(f"{cell}: no single met2 gate frame")
        outer = frames[0].bbox().to_dtype(self.layout.dbu)
        inner = db.DPolygon(frames[0].to_dtype(self.layout.dbu)).bbox()
        hole = [point for point in frames[0].to_dtype(self.layout.dbu).each_point_hole(0)]
        inner_left = min(point.x for point in hole)
        inner_low, inner_high = min(point.y for point in hole), max(point.y for point in hole)
        found["frame"] = db.DBox(outer.left, inner_low, inner_left, inner_high)
        return found

    # ------------------------------------------------------------ floorplan

    def place(self):
        plans, floor = self.plans, self.floor
        width = {cell: plan.right for cell, plan in plans.items()}
        height = {cell: plan.top for cell, plan in plans.items()}

        def own(cell):
            return db.DBox(0, 0, width[cell], height[cell])

        middle_gap = floor["leg_gap"] / 2
        n_box, p_box = self.switch["switch_n"]["box"], self.switch["switch_p"]["box"]
        self.cells = {}

        # control rows
        self.cells["xif"] = fit("interface", own("interface"), snap(-width["interface"] / 2), 0.0)
        row = snap(height["interface"] + ROW_GAP)
        self.cells["xgate"] = fit("gating", own("gating"), snap(-width["gating"] / 2), row)
        inner = snap(width["gating"] / 2 + CELL_GAP)
        self.cells["xila"] = fit("interlock", own("interlock"), snap(-inner - width["interlock"]), row, mirror_x=True)
        self.cells["xilb"] = fit("interlock", own("interlock"), inner, row)
        control_top = snap(row + max(height["gating"], height["interlock"]))

        # channel, VSS rail and the switches
        self.channel_low = snap(control_top + CHANNEL_GAP)
        self.nets = self._channel_nets()
        channel_high = snap(self.channel_low + len(self.nets) * TRACK_PITCH)
        self.vss_low = snap(channel_high + CHANNEL_GAP)
        n_source = self.switch["switch_n"]["S"]
        n_bottom = snap(self.vss_low + floor["vss_rail"] - (n_source.bottom - n_box.bottom))
        self.cells["xna"] = fit("switch_n", n_box, snap(-middle_gap - n_box.width()), n_bottom)
        self.cells["xnb"] = fit("switch_n", n_box, middle_gap, n_bottom, mirror_x=True)
        p_bottom = snap(n_bottom + n_box.height() + floor["switch_gap"])
        self.cells["xpa"] = fit("switch_p", p_box, snap(-middle_gap - p_box.width()), p_bottom, mirror_y=True)
        self.cells["xpb"] = fit("switch_p", p_box, middle_gap, p_bottom, mirror_x=True, mirror_y=True)

        # drivers at the outer ends of the gate frames
        for leg, mirror in (("a", True), ("b", False)):
            for kind, switch in (("n", "xn"), ("p", "xp")):
                driver = f"driver_{kind}"
                frame = self.cells[switch + leg].extent
                pin_y = plans[driver].pins["G" + kind.upper()][1]
                bottom = snap(frame.center().y - pin_y)
                if leg == "a":
                    left = snap(frame.left - DRIVER_GAP - width[driver])
                else:
                    left = snap(frame.right + DRIVER_GAP)
                self.cells[f"xd{kind}{leg}"] = fit(driver, own(driver), left, bottom, mirror_x=mirror)

        for name, placed in self.cells.items():
            self.top.insert(db.DCellInstArray(self.layout.cell(placed.name).cell_index(), placed.trans))
        self.outer = max(-min(placed.extent.left for placed in self.cells.values()),
                         max(placed.extent.right for placed in self.cells.values()))

    def _channel_nets(self):
        return ["EN_H", "ENB_H", "PHA_H", "PHB_H", "VLOGIC_OK", "REQ_HA", "REQ_LA", "REQ_HB", "REQ_LB",
                "ON_HA", "ON_LA", "ON_HB", "ON_LB", "GPA", "GNA", "GPB", "GNB", "OUTA", "OUTB"]

    # ------------------------------------------------------------ drawing helpers

    def box(self, metal, x0, y0, x1, y1):
        self.canvas.box(metal, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))

    def via(self, cut, x, y, count=1):
        size = {"via2": RULES["via2.1a"], "via3": RULES["via3.1"], "via4": RULES["via4.1"]}[cut]
        half = size / 2
        self.canvas.box(cut, snap(x - half), snap(y - half), snap(x + half), snap(y + half))

    def label(self, metal, text, x, y):
        self.canvas.label(metal, text, snap(x), snap(y))

    # ------------------------------------------------------------ control nets

    def route(self):
        connections = {
            "xif": {"EN_H": "EN_H", "ENB_H": "ENB_H", "PHA_H": "PHA_H", "PHB_H": "PHB_H", "VLOGIC_OK": "VLOGIC_OK"},
            "xgate": {"EN_H": "EN_H", "ENB_H": "ENB_H", "OK": "VLOGIC_OK", "PHA_H": "PHA_H", "PHB_H": "PHB_H",
                      "OUTA": "OUTA", "OUTB": "OUTB", "REQ_HA": "REQ_HA", "REQ_LA": "REQ_LA",
                      "REQ_HB": "REQ_HB", "REQ_LB": "REQ_LB"},
        }
        for leg in ("a", "b"):
            upper = leg.upper()
            connections[f"xil{leg}"] = {"REQ_H": f"REQ_H{upper}", "REQ_L": f"REQ_L{upper}", "GP": f"GP{upper}",
                                        "GN": f"GN{upper}", "ON_H": f"ON_H{upper}", "ON_L": f"ON_L{upper}"}
            connections[f"xdp{leg}"] = {"ON": f"ON_H{upper}", "GP": f"GP{upper}"}
            connections[f"xdn{leg}"] = {"ON": f"ON_L{upper}", "GN": f"GN{upper}"}

        track = {net: snap(self.channel_low + (index + 0.5) * TRACK_PITCH) for index, net in enumerate(self.nets)}
        ends = {net: [] for net in self.nets}
        for instance, pins in connections.items():
            placed = self.cells[instance]
            plan = self.plans[placed.name]
            for port, net in pins.items():
                x, y = placed.point(*plan.pins[port])
                self._stack(x, y)
                self._riser(net, x, y, track[net])
                ends[net].append(x)

        # gate routes from each driver to its frame
        for leg in ("a", "b"):
            for kind in ("n", "p"):
                driver = self.cells[f"xd{kind}{leg}"]
                switch = self.cells[f"x{kind}{leg}"]
                net = f"G{kind.upper()}{leg.upper()}"
                x, y = driver.point(*self.plans[driver.name].pins[f"G{kind.upper()}"])
                frame = self.switch[switch.name]["frame"]
                x0, y0, x1, y1 = switch.rect(frame.left, frame.bottom, frame.right, frame.top)
                far = x1 if leg == "a" else x0
                self.box("met3", x - PAD3 if leg == "a" else x + PAD3, y - GATE_ROUTE / 2, far, y + GATE_ROUTE / 2)
                # The via2 column runs along the frame's whole side, so the
                # gate current splits between the frame's top and bottom.
                if not y0 + GATE_ROUTE / 2 <= y <= y1 - GATE_ROUTE / 2:
                    raise LayoutError(f"{net}: the driver's pin lies off its switch's gate frame")
                low, high = snap(y0 + 0.1), snap(y1 - 0.1)
                self.box("met3", x0, low, x1, high)
                self.canvas.cuts("via2", x0 + 0.1, low + 0.1, x1 - 0.1, high - 0.1)
                self.labels[net] = ("met3", snap((x + far) / 2), y)

        # outputs from their plates down to the channel
        for leg in ("a", "b"):
            net = f"OUT{leg.upper()}"
            n_cell = self.cells[f"xn{leg}"].extent
            p_cell = self.cells[f"xp{leg}"].extent
            x = snap(n_cell.left - OUTPUT_TAP) if leg == "a" else snap(n_cell.right + OUTPUT_TAP)
            y = snap((n_cell.top + p_cell.bottom) / 2)
            self.box("met4", x - 1.4, y - 1.4, x + 1.4, y + 1.4)
            self.canvas.cuts("via4", x - 1.2, y - 1.2, x + 1.2, y + 1.2)
            self._riser(net, x, y, track[net])
            ends[net].append(x)

        for net, xs in ends.items():
            low = track[net] - TRACK / 2
            self.box("met3", min(xs) - PAD3, low, max(xs) + PAD3, low + TRACK)
        self._check_risers()

    def _stack(self, x, y):
        """via2 on a cell's met2 pin, met3 pad, via3 and a met4 pad."""
        self.via("via2", x, y)
        self.box("met3", x - PAD3, y - PAD3, x + PAD3, y + PAD3)
        self.via("via3", x, y)
        self.box("met4", x - PAD4, y - PAD4, x + PAD4, y + PAD4)

    def _riser(self, net, x, y, track_y):
        self.box("met4", x - RISER / 2, min(y, track_y) - PAD4, x + RISER / 2, max(y, track_y) + PAD4)
        self.via("via3", x, track_y)
        self.risers.append((net, x, min(y, track_y), max(y, track_y)))

    def _check_risers(self):
        for index, (net, x, low, high) in enumerate(self.risers):
            for other, x2, low2, high2 in self.risers[index + 1:]:
                if other != net and abs(x - x2) < RISER + RISER_GAP and low < high2 + 1 and low2 < high + 1:
                    raise LayoutError(f"the risers of {net} and {other} meet near x = {x:.2f} um")

    # ------------------------------------------------------------ power

    def power(self):
        floor = self.floor
        spine = floor["spine"]
        vss_spine = (snap(self.outer + SPINE_GAP), snap(self.outer + SPINE_GAP + spine))
        vdd_spine = (snap(vss_spine[1] + SPINE_GAP), snap(vss_spine[1] + SPINE_GAP + spine))
        self.edge = snap(vdd_spine[1] + 1.0)

        # VSS rail under the nfet sources, covering each bus along its length
        vss_high = snap(self.vss_low + floor["vss_rail"])
        self.box("met5", -vss_spine[1], self.vss_low, vss_spine[1], vss_high)
        for leg in ("a", "b"):
            placed = self.cells[f"xn{leg}"]
            bus = self.switch["switch_n"]["S"]
            x0, y0, x1, y1 = placed.rect(bus.left, bus.bottom, bus.right, bus.top)
            self.box("met5", x0, self.vss_low, x1, y1)

        # VDD rail over the pfet sources
        tops = []
        for leg in ("a", "b"):
            placed = self.cells[f"xp{leg}"]
            bus = self.switch["switch_p"]["S"]
            x0, y0, x1, y1 = placed.rect(bus.left, bus.bottom, bus.right, bus.top)
            tops.append((x0, y0, x1, y1))
        vdd_low = min(y0 for _, y0, _, _ in tops)
        self.vdd_high = snap(max(y1 for *_, y1 in tops) + floor["vdd_rail"])
        self.box("met5", -vdd_spine[1], vdd_low, vdd_spine[1], self.vdd_high)

        # output plates over both drain buses of a leg
        for leg in ("a", "b"):
            n_cell, p_cell = self.cells[f"xn{leg}"], self.cells[f"xp{leg}"]
            n_bus = n_cell.rect(*self._corners(self.switch["switch_n"]["D"]))
            p_bus = p_cell.rect(*self._corners(self.switch["switch_p"]["D"]))
            self.box("met5", n_bus[0], n_bus[1], n_bus[2], p_bus[3])
            self.box("met5", p_bus[0], n_cell.extent.top, p_bus[2], p_bus[3])
            net = f"OUT{leg.upper()}"
            self.labels[net] = ("met5", snap((n_bus[0] + n_bus[2]) / 2), snap((n_bus[1] + p_bus[3]) / 2))

        # spines down the outer edges
        for sign in (-1, 1):
            self._spine(sign, vss_spine, -SPINE_FOOT, snap(vdd_low - SPINE_GAP))
            self._spine(sign, vdd_spine, -SPINE_FOOT, self.vdd_high)
        self.labels["VDD"] = ("met5", 0.0, snap((vdd_low + self.vdd_high) / 2))
        self.labels["VSS"] = ("met5", 0.0, snap((self.vss_low + vss_high) / 2))
        self.spines = {"VSS": vss_spine, "VDD": vdd_spine}

        self._ties()

        # control cells' rails
        for name, placed in self.cells.items():
            if placed.name in SWITCHES:
                continue
            self._rails(name, placed)

    def _ties(self):
        """Body ties of the switches from outside their cells.

        Each pfet switch's n-well gets an n+ strip in a well joined to it over
        the source side, and each nfet switch a p+ strip under its source side;
        both go up to their met5 rail. The gap between the switches of a leg is
        filled with n-well, so the nfet's collector ring shares the pfet's well
        and its ties."""
        for leg in ("a", "b"):
            p_cell, n_cell = self.cells[f"xp{leg}"], self.cells[f"xn{leg}"]
            p_well, n_well = self._well_box(p_cell), self._well_box(n_cell)

            # n+ strip over the pfet's source side
            low = snap(p_well.top + TIE_GAP)
            self.box("nwell", p_well.left, p_well.top - 0.5, p_well.right, low + TIE + 0.5)
            self._tie(p_well.left + 1.0, p_well.right - 1.0, low, "n")

            # p+ strip under the nfet's source side
            high = snap(n_well.bottom - TIE_GAP)
            self._tie(n_well.left + 1.0, n_well.right - 1.0, high - TIE, "p")

            # well across the gap between the switches
            self.box("nwell", max(p_well.left, n_well.left), n_well.top - 0.5,
                     min(p_well.right, n_well.right), p_well.bottom + 0.5)

    def _well_box(self, placed):
        cell = self.layout.cell(placed.name)
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS["nwell"]))).merged()
        box = region.bbox().to_dtype(self.layout.dbu)
        return db.DBox(*placed.rect(box.left, box.bottom, box.right, box.top))

    def _tie(self, left, right, low, polarity):
        """A contacted tap strip, with every metal up to met5 above it."""
        high = snap(low + TIE)
        middle = snap((low + high) / 2)
        half = RULES["licon.1"] / 2
        implant = "nsdm" if polarity == "n" else "psdm"
        enclosure = RULES["nsd/psd.5b"]
        self.box("tap", left, low, right, high)
        self.box(implant, left - enclosure, low - enclosure, right + enclosure, high + enclosure)
        self.canvas.cuts("licon", left + 0.1, middle - half, right - 0.1, middle + half)
        self.box("li", left, low, right, high)
        self.canvas.cuts("mcon", left + 0.1, middle - half, right - 0.1, middle + half)
        band = (snap(middle - 0.8), snap(middle + 0.8))
        for metal in ("met1", "met2", "met3", "met4"):
            self.box(metal, left, band[0], right, band[1])
        for cut in ("via1", "via2", "via3"):
            self.canvas.cuts(cut, left + 0.2, band[0] + 0.2, right - 0.2, band[1] - 0.2)
        self.canvas.cuts("via4", left + 0.4, middle - 0.4, right - 0.4, middle + 0.4)

    @staticmethod
    def _corners(box):
        return box.left, box.bottom, box.right, box.top

    def _spine(self, sign, span, low, high):
        x0, x1 = sorted((sign * span[0], sign * span[1]))
        self.box("met5", x0, low, x1, high)

    def _rails(self, name, placed):
        """met3 along each rail of a control cell, out to the spine of its net or up into the VDD rail."""
        plan = self.plans[placed.name]
        rails = [("VSS", 0.0, plan.right, sum(plan.vss_tap) / 2)]
        for left, right, net in plan.wells:
            if net == "VDD":
                rails.append(("VDD", left, right, sum(plan.vdd_tap) / 2))
        for net, left, right, y in rails:
            x0, y0, x1, y1 = placed.rect(left + 0.2, y - RAIL_STRAP / 2, right - 0.2, y + RAIL_STRAP / 2)
            self.box("met3", x0, y0, x1, y1)
            self.canvas.cuts("via2", x0 + 0.3, y0 + 0.1, x1 - 0.3, y1 - 0.1)
            middle_y = snap((y0 + y1) / 2)
            side = -1 if (x0 + x1) / 2 < 0 else 1
            spine = self.spines[net]
            target = side * (spine[0] + spine[1]) / 2
            start = x0 if side < 0 else x1
            self.box("met3", start, y0, target + side * LANDING / 2, y1)
            self.box("met4", target - LANDING / 2, middle_y - 1.0, target + LANDING / 2, middle_y + 1.0)
            self.canvas.cuts("via3", target - LANDING / 2 + 0.1, y0 + 0.05, target + LANDING / 2 - 0.1, y1 - 0.05)
            self.canvas.cuts("via4", target - LANDING / 2 + 0.2, middle_y - 0.6, target + LANDING / 2 - 0.2, middle_y + 0.6)

    # ------------------------------------------------------------ labels

    def pins(self):
        interface = self.cells["xif"]
        plan = self.plans["interface"]
        for port in ("EN", "PHA", "PHB", "PHA_H", "PHB_H", "EN_H", "VLOGIC_OK"):
            self.labels[port] = ("met2", *interface.point(*plan.pins[port]))
        for left, right, net in plan.wells:
            if net == "VLOGIC":
                self.labels["VLOGIC"] = ("met1", *interface.point((left + right) / 2, sum(plan.vdd_tap) / 2))
                break
        gating = self.cells["xgate"]
        for port in ("RUN", "ARM"):
            self.labels[port] = ("met2", *gating.point(*self.plans["gating"].pins[port]))
        for inner in ("en_s", "xls_en.n", "xls_en.nb", "xls_pha.n", "xls_pha.nb", "xls_phb.n", "xls_phb.nb"):
            low, high = plan.tracks[inner]
            left, _ = plan.spans[inner]
            text = "xif/" + inner.replace(".", "/")
            self.labels[text] = ("met1", *interface.point(left + 0.2, (low + high) / 2))
        for text, (metal, x, y) in self.labels.items():
            self.label(metal, text, x, y)

    def build(self):
        self.place()
        self.route()
        self.power()
        self.pins()
        thick_oxide(self.canvas)
        return self.canvas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.layout.bridge",
                                     description="Draw the stage's top cell from its cells' layouts.")
    parser.add_argument("--cells", default="build/gds", help="folder of the cells' GDS")
    parser.add_argument("--netlists", default="build/spice")
    parser.add_argument("--placements", default="cells")
    parser.add_argument("--floorplan", default="cells/bridge/floorplan.toml")
    parser.add_argument("--gds", required=True)
    options = parser.parse_args(argv)
    try:
        canvas = Stage(options.cells, options.netlists, options.placements, options.floorplan).build()
    except LayoutError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    canvas.write(options.gds)
    box = canvas.bbox()
    print(f"bridge: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
