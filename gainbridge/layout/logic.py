# ============================================================================
# logic.py     control cells in two device rows from their netlists
# ============================================================================
#
# The cell's xschem netlist is flattened to kit devices, and each device is
# drawn with vertical fingers, shared source and drain stripes, and a poly bar
# on the channel side with its gate contact past the diffusion. The nfets sit
# in the lower row over a p+ tap strip on VSS, the pfets in the upper row in
# n-wells with an n+ tap strip on the well's net. No two devices share an x
# range, so every stripe and gate drops a met2 stub into the channel between
# the rows, and each net that needs one gets its own met1 track there. The
# stubs of the two rows never meet, and the tracks never cross, so the wiring
# always closes.
#
# A stripe on the supply of its own row runs up or down in met1 to the rail.
# Each signal port has a met2 pin over its track in a column of its own at the
# left end, where the level above lands a via2. The rails carry met1 and met2
# over the whole strip, so the level above may drop vias onto them anywhere.
# The cells use no metal above met2.

import argparse
import math
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..tomlfile import load
from .draw import Canvas, LayoutError
from .rings import thick_oxide
from .tech import DEVICES, GRID, RULES, snap

# ---------------------------------------------------------------- fixed geometry

STRIPE      = 0.34                 # licon plus licon.11 and room on each side
LI_STRIPE   = 0.29
M1_STRIPE   = 0.40
DIFF_END    = 0.06                 # licon inside the diffusion's ends (licon.5c)
LI_END      = 0.08                 # li past the end licons (li.5)
M1_END      = 0.05
M1_LEAST    = 0.37                 # met1 stripe that holds a via1 with its enclosure
ENDCAP      = 0.13                 # poly past the diffusion (poly.8)
BAR_GAP     = 0.20                 # diffusion to the gate bar
BAR         = 0.47
GATE_COLUMN = 0.45                 # diffusion's far edge to the gate contact's centre
PAD_LI      = (0.165, 0.10)        # half sizes of the gate's li pad
PAD_M1      = 0.16                 # half size of the gate's met1 pad
NPC_ROOM    = RULES["licon.15"]
DEVICE_GAP  = 0.50                 # gate bar's end to the next diffusion
STUB        = 0.30                 # met2 stub width
VIA_ROOM    = 0.085
TRACK       = 0.30                 # met1 track height
TRACK_PITCH = 0.50
TRACK_GAP   = 0.30                 # tracks end to end on one row
CHANNEL_END = 0.20                 # gate pads to the first and last track
TAP         = 0.60                 # tap strip height
TAP_GAP     = 0.40                 # tallest diffusion to its tap strip (hvdifftap.15b)
RAIL        = 1.00                 # met1 and met2 rail height, centred on the tap strip
WELL_ROOM   = 0.40                 # nwell past p+ diffusion and n+ tap (hvdifftap.19)
WELL_GAP    = 3.00                 # rails of n-wells on different nets; the wells stand 2.2 um apart
WELL_CLEAR  = 1.20                 # nwell to the nfets' diffusion, above hvdifftap.20
STRAP       = 1.20                 # x room of a column that joins a rail to its track
SIDE        = 0.50                 # cell edge to the first and last device
PIN_PITCH   = 1.00                 # columns of the signal ports' pins at the left end
PIN_PAD     = (0.20, 0.30)         # half sizes of a pin's met2 pad, room for a via2 from above
TAP_REACH   = 13.0                 # diffusion to the tap strip, 1 um inside LU.2 and LU.3
MODELS      = {spec["model"]: name for name, spec in DEVICES.items()}


# ---------------------------------------------------------------- netlist

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str            # "n" or "p"
    model: str
    width: float         # total W in um
    length: float
    fingers: int

    @property
    def finger_width(self):
        return snap(self.width / self.fingers)


def _lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise LayoutError(f"netlist {path} cannot be read: {problem}") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise LayoutError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((f"{path}:{number}", stripped))
    return joined


def read_netlist(path):
    """{subcircuit: (ports, [(where, words)])} of a SPICE file."""
    found, current = {}, None
    for where, line in _lines(path):
        try:
            words = shlex.split(line)
        except ValueError as problem:
            raise LayoutError(f"{where}: cannot read '{line}': {problem}") from None
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LayoutError(f"{where}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise LayoutError(f"{where}: .subckt without a name")
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise LayoutError(f"{where}: .ends without .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise LayoutError(f"{where}: '{words[0]}' lies outside any .subckt")
        else:
            found[current][1].append((where, words))
    if current is not None:
        raise LayoutError(f"{path}: .subckt {current} has no .ends")
    return found


def _value(where, name, text):
    try:
        value = float(text)
    except ValueError:
        raise LayoutError(f"{where}: {name} of '{text}' is not a plain number") from None
    if not math.isfinite(value) or value <= 0:
        raise LayoutError(f"{where}: {name} must be positive, not {text}")
    return value


def _device(where, words, prefix, nets):
    plain = [word for word in words if "=" not in word]
    if len(plain) != 6:
        raise LayoutError(f"{where}: {words[0]} needs four nodes and a model")
    settings = {}
    for word in words[len(plain):]:
        key, _, value = word.partition("=")
        settings[key.lower()] = value
    model = plain[5]
    if model not in MODELS:
        raise LayoutError(f"{where}: {words[0]} is a {model}; the cells draw only {', '.join(sorted(MODELS))}")
    if settings.get("m", "1") != "1" or settings.get("mult", "1") != "1":
        raise LayoutError(f"{where}: {words[0]} has a multiplier; draw the devices one by one")
    for key in ("w", "l"):
        if key not in settings:
            raise LayoutError(f"{where}: {words[0]} has no {key.upper()}")
    width, length = _value(where, "W", settings["w"]), _value(where, "L", settings["l"])
    fingers = _value(where, "nf", settings.get("nf", "1"))
    if fingers != round(fingers):
        raise LayoutError(f"{where}: {words[0]} has nf={settings['nf']}, not a whole number")
    drain, gate, source, body = (nets(node) for node in plain[1:5])
    spec = DEVICES[MODELS[model]]
    return Device(prefix + words[0], drain, gate, source, body, spec["type"], model, width, length, int(fingers))


def flatten(path, cell):
    """(ports, [Device]) of a cell with every own subcircuit expanded; inner nets become INSTANCE.NET."""
    subcircuits = read_netlist(path)
    if cell not in subcircuits:
        raise LayoutError(f"{path} holds no .subckt {cell} (it holds {', '.join(subcircuits) or 'none'})")
    devices = []

    def expand(name, prefix, mapping, depth):
        if depth > 8:
            raise LayoutError(f"{path}: subcircuits nest too deep at {prefix}")
        ports, lines = subcircuits[name]

        def nets(node):
            return mapping.get(node, prefix + node)

        for where, words in lines:
            letter = words[0][0].lower()
            if letter != "x":
                raise LayoutError(f"{where}: '{words[0]}' is not a device or a subcircuit; the cells hold no ideal element")
            plain = [word for word in words if "=" not in word]
            target = plain[-1]
            if target in subcircuits:
                if len(plain) != len(words):
                    raise LayoutError(f"{where}: {words[0]} has parameters, which the layout would drop; "
                                      "place the instances one by one")
                inner_ports = subcircuits[target][0]
                if len(plain) - 2 != len(inner_ports):
                    raise LayoutError(f"{where}: {words[0]} gives {len(plain) - 2} nodes to {target}, "
                                      f"which has {len(inner_ports)} ports")
                inner = dict(zip(inner_ports, (nets(node) for node in plain[1:-1])))
                expand(target, f"{prefix}{words[0]}.", inner, depth + 1)
            else:
                devices.append(_device(where, words, prefix, nets))

    ports = subcircuits[cell][0]
    expand(cell, "", {port: port for port in ports}, 0)
    if not devices:
        raise LayoutError(f"{cell} in {path} holds no device")
    return ports, devices


# ---------------------------------------------------------------- plan

@dataclass
class Placed:
    device: Device
    left: float                          # diffusion's left edge
    stripes: list = field(default_factory=list)    # (centre x, net)
    gate_x: float = 0.0

    @property
    def right(self):
        """Right edge of everything the device draws."""
        return snap(self.gate_x + max(PAD_LI[0], PAD_M1, RULES["licon.1"] / 2 + NPC_ROOM))

    @property
    def diffusion_right(self):
        return snap(self.stripes[-1][0] + STRIPE / 2)


def _place(device, left):
    pitch = snap(device.length + STRIPE)
    stripes = []
    for index in range(device.fingers + 1):
        net = device.source if index % 2 == 0 else device.drain
        stripes.append((snap(left + STRIPE / 2 + index * pitch), net))
    placed = Placed(device, left, stripes)
    placed.gate_x = snap(placed.diffusion_right + GATE_COLUMN)
    return placed


def check_device(device):
    spec = DEVICES[MODELS[device.model]]
    for name, value, least in (("finger width", device.finger_width, spec["min_w"]), ("L", device.length, spec["min_l"])):
        if value < least - 1e-9:
            raise LayoutError(f"{device.name}: {name} {value:g} um is under the kit's {least:g} um")
    for name, value in (("W/nf", device.width / device.fingers), ("L", device.length)):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise LayoutError(f"{device.name}: {name} of {value:g} um is off the {GRID} um grid")
    if device.finger_width > TAP_REACH - TAP_GAP:
        raise LayoutError(f"{device.name}: fingers of {device.finger_width:g} um leave diffusion out of a tap's "
                          f"reach (LU.2, LU.3); use more fingers")


@dataclass
class Plan:
    cell: str
    ports: list
    devices: list
    order: list          # device names from the left
    pin_order: list = None

    def __post_init__(self):
        for device in self.devices:
            check_device(device)
            if device.kind == "n" and device.body != "VSS":
                raise LayoutError(f"{device.name}: an nfet's body must be VSS, the only substrate tie, not {device.body}")
        self.by_name = {device.name: device for device in self.devices}
        missing = sorted(set(self.by_name) - set(self.order))
        unknown = sorted(set(self.order) - set(self.by_name))
        if missing or unknown or len(self.order) != len(set(self.order)):
            raise LayoutError(f"{self.cell}: the placement must name every device once "
                              f"(missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'})")
        self._lay_out()

    # ------------------------------------------------------------ x

    def _lay_out(self):
        # Each well ends in a free column, where its rail can drop to its track.
        bodies = {device.body for device in self.devices if device.kind == "p"} | {"VSS"}
        self.signal_ports = [port for port in self.ports if port not in bodies]
        if self.pin_order is not None:
            if sorted(self.pin_order) != sorted(self.signal_ports):
                raise LayoutError(f"{self.cell}: the pins must name each signal port once: {', '.join(self.signal_ports)}")
            self.signal_ports = list(self.pin_order)
        x, self.placed, self.slots = snap(SIDE + len(self.signal_ports) * PIN_PITCH), [], []
        well_net = None
        for name in self.order:
            device = self.by_name[name]
            if device.kind == "p" and well_net is not None and device.body != well_net:
                self.slots.append(snap(x + STRAP / 2))
                x = snap(x + STRAP + WELL_GAP + 2 * WELL_ROOM)
            if device.kind == "p":
                well_net = device.body
            placed = _place(device, x)
            self.placed.append(placed)
            x = snap(placed.right + DEVICE_GAP)
        if well_net is not None:
            self.slots.append(snap(x + STRAP / 2))
            x = snap(x + STRAP)
        self.devices_right = x

        # y of the rows
        n_rows = [p for p in self.placed if p.device.kind == "n"]
        p_rows = [p for p in self.placed if p.device.kind == "p"]
        tallest_n = max((p.device.finger_width for p in n_rows), default=0.42)
        tallest_p = max((p.device.finger_width for p in p_rows), default=0.42)
        self.vss_tap = (snap((RAIL - TAP) / 2), snap((RAIL + TAP) / 2))
        self.n_top = snap(self.vss_tap[1] + TAP_GAP + tallest_n)
        self.nets = self._nets()

        # columns that join a rail to the rail net's track, and the pins
        x = self.devices_right
        self.straps = []
        for slot, segment in zip(self.slots, self.segments()):
            if segment[2] in self.track_nets:
                self.straps.append((slot, segment[2], "top", segment))
        if "VSS" in self.track_nets:
            self.straps.append((snap(x + STRAP / 2), "VSS", "bottom", None))
            x = snap(x + STRAP)
        self.right = snap(x + SIDE)
        self._extend_last_segment()
        pin_x = {port: snap(SIDE + (index + 0.5) * PIN_PITCH) for index, port in enumerate(self.signal_ports)}

        # Nets share a track where their spans leave room, from the left. No
        # stub of the upper row shares an x with one of the lower row, so any
        # order of the tracks closes.
        spans = {}
        for net in self.track_nets:
            xs = [pin[1] for pin in self.nets.get(net, []) if pin[0] == "stub"]
            xs += [strap[0] for strap in self.straps if strap[1] == net]
            if net in pin_x:
                xs.append(pin_x[net])
            spans[net] = (snap(min(xs) - STUB / 2 - 0.1), snap(max(xs) + STUB / 2 + 0.1))
        rows, self.track_of = [], {}
        for net in sorted(self.track_nets, key=lambda name: (spans[name][0], name)):
            for index, last in enumerate(rows):
                if spans[net][0] >= last + TRACK_GAP:
                    break
            else:
                index = len(rows)
                rows.append(None)
            rows[index] = spans[net][1]
            self.track_of[net] = index
        self.spans = spans

        channel_low = snap(self.n_top + BAR_GAP + BAR + CHANNEL_END)
        self.tracks = {}
        for net, index in self.track_of.items():
            low = snap(channel_low + index * TRACK_PITCH)
            self.tracks[net] = (low, snap(low + TRACK))
        channel_high = snap(channel_low + max(1, len(rows)) * TRACK_PITCH - (TRACK_PITCH - TRACK) + CHANNEL_END)
        self.track_rows = len(rows)
        self.p_bottom = snap(max(channel_high + BAR_GAP + BAR, self.n_top + WELL_CLEAR + WELL_ROOM))
        self.p_top = snap(self.p_bottom + tallest_p)
        self.vdd_tap = (snap(self.p_top + TAP_GAP), snap(self.p_top + TAP_GAP + TAP))
        self.top = snap(self.vdd_tap[1] + WELL_ROOM)
        self.pins = {port: (x, snap(sum(self.tracks[port]) / 2)) for port, x in pin_x.items()}

    def segments(self):
        """(left, right, net) of each n-well with its tap strip and rail, from the left."""
        found = []
        for placed in self.placed:
            if placed.device.kind != "p":
                continue
            left, right = snap(placed.left - WELL_ROOM), snap(placed.right + WELL_ROOM)
            if found and found[-1][2] == placed.device.body:
                found[-1] = (found[-1][0], right, found[-1][2])
            else:
                found.append((left, right, placed.device.body))
        return found

    def _extend_last_segment(self):
        """Every well's strip runs on to the next well or the cell's side, and the last over its strap columns."""
        segments = self.segments()
        stretched = []
        for index, (left, right, net) in enumerate(segments):
            start = SIDE / 2 if index == 0 else left
            end = segments[index + 1][0] - WELL_GAP if index + 1 < len(segments) else self.right - SIDE / 2
            stretched.append((snap(start), snap(max(right, end)), net))
        self.wells = stretched

    # ------------------------------------------------------------ nets

    def _nets(self):
        """{net: [pins]}; a pin is ("stub", x, row) or ("rail", segment)."""
        pins = {}

        def add(net, pin):
            pins.setdefault(net, []).append(pin)

        for placed in self.placed:
            device, row = placed.device, placed.device.kind
            rail = "VSS" if row == "n" else device.body
            for x, net in placed.stripes:
                if net != rail:
                    add(net, ("stub", x, row))
            add(device.gate, ("stub", placed.gate_x, row))

        # nets on a rail, or with pins in more than one place, get a track
        rails = {net for *_, net in self.segments()} | {"VSS"}
        groups = {net: len(found) for net, found in pins.items()}
        for left, right, net in self.segments():
            groups[net] = groups.get(net, 0) + 1
        self.track_nets = []
        for net, count in groups.items():
            signal_port = net in self.ports and net not in rails
            if count >= 2 or signal_port or (net in rails and net in pins):
                self.track_nets.append(net)
        if "VSS" in pins and "VSS" not in self.track_nets:
            self.track_nets.append("VSS")
        for port in self.ports:
            if port not in pins and port not in rails:
                raise LayoutError(f"{self.cell}: port {port} reaches no device")
        return pins

    # ------------------------------------------------------------ drawing

    def draw(self, canvas: Canvas):
        for placed in self.placed:
            self._device(canvas, placed)
        self._rails(canvas)
        self._tracks(canvas)
        half = RULES["via.1a"] / 2
        for x, y in self.pins.values():
            canvas.box("via1", x - half, y - half, x + half, y + half)
            canvas.box("met2", x - PIN_PAD[0], y - PIN_PAD[1], x + PIN_PAD[0], y + PIN_PAD[1])
        thick_oxide(canvas)
        return self._labels(canvas)

    def _device(self, canvas, placed):
        device = placed.device
        width = device.finger_width
        if device.kind == "n":
            low, high = snap(self.n_top - width), self.n_top
            bar = (snap(high + BAR_GAP), snap(high + BAR_GAP + BAR))
            rail_y = sum(self.vss_tap) / 2
        else:
            low, high = self.p_bottom, snap(self.p_bottom + width)
            bar = (snap(low - BAR_GAP - BAR), snap(low - BAR_GAP))
            rail_y = sum(self.vdd_tap) / 2
        left, right = placed.left, placed.diffusion_right
        implant = "nsdm" if device.kind == "n" else "psdm"
        enclosure = RULES["nsd/psd.5a"]
        canvas.box("diff", left, low, right, high)
        canvas.box(implant, left - enclosure, low - enclosure, right + enclosure, high + enclosure)

        # fingers and the bar that joins them to the gate contact
        gate_x = placed.gate_x
        for index in range(device.fingers):
            x0 = snap(placed.stripes[index][0] + STRIPE / 2)
            canvas.box("poly", x0, min(low - ENDCAP, bar[0]), snap(x0 + device.length), max(high + ENDCAP, bar[1]))
        first = snap(placed.stripes[0][0] + STRIPE / 2)
        contact_half = RULES["licon.1"] / 2
        canvas.box("poly", first, bar[0], snap(gate_x + contact_half + RULES["licon.8a"]), bar[1])
        middle = snap(sum(bar) / 2)
        canvas.box("licon", gate_x - contact_half, middle - contact_half, gate_x + contact_half, middle + contact_half)
        canvas.box("npc", gate_x - contact_half - NPC_ROOM, middle - contact_half - NPC_ROOM,
                   gate_x + contact_half + NPC_ROOM, middle + contact_half + NPC_ROOM)
        canvas.box("li", gate_x - PAD_LI[0], middle - PAD_LI[1], gate_x + PAD_LI[0], middle + PAD_LI[1])
        canvas.box("mcon", gate_x - contact_half, middle - contact_half, gate_x + contact_half, middle + contact_half)
        canvas.box("met1", gate_x - PAD_M1, middle - PAD_M1, gate_x + PAD_M1, middle + PAD_M1)
        self._stub(canvas, gate_x, middle, device.gate)

        # stripes, and each one's stub or its run to the rail
        rail = "VSS" if device.kind == "n" else device.body
        for x, net in placed.stripes:
            count = canvas.cuts("licon", x - contact_half, low + DIFF_END, x + contact_half, high - DIFF_END)
            rows = self._cut_rows(low + DIFF_END, high - DIFF_END, count)
            li_low, li_high = min(low + M1_END, rows[0] - LI_END), max(high - M1_END, rows[1] + LI_END)
            canvas.box("li", x - LI_STRIPE / 2, li_low, x + LI_STRIPE / 2, li_high)
            canvas.cuts("mcon", x - contact_half, low + DIFF_END + RULES["met1.4"], x + contact_half,
                        high - DIFF_END - RULES["met1.4"])
            if device.kind == "p":
                m1_low, m1_high = low + M1_END, max(high - M1_END, low + M1_LEAST)
            else:
                m1_low, m1_high = min(low + M1_END, high - M1_LEAST), high - M1_END
            if net == rail:
                m1_low, m1_high = (min(m1_low, rail_y), m1_high) if device.kind == "n" else (m1_low, max(m1_high, rail_y))
            canvas.box("met1", x - M1_STRIPE / 2, m1_low, x + M1_STRIPE / 2, m1_high)
            if net != rail:
                via_y = snap(high - M1_END - VIA_ROOM - 0.075) if device.kind == "n" else snap(low + M1_END + VIA_ROOM + 0.075)
                self._stub(canvas, x, via_y, net)

    @staticmethod
    def _cut_rows(low, high, count):
        """Bottom and top of a centred column of count licons between low and high."""
        size, space = RULES["licon.1"], RULES["licon.2"]
        span = count * size + (count - 1) * space
        bottom = low + math.floor((high - low - span) / 2 / GRID + 1e-6) * GRID
        return snap(bottom), snap(bottom + span)

    def _stub(self, canvas, x, y, net):
        """via1 at (x, y), met2 to the net's track and via1 onto it."""
        if net not in self.tracks:
            raise LayoutError(f"{self.cell}: net {net} has a single pin, so nothing drives or reads it")
        half = RULES["via.1a"] / 2
        canvas.box("via1", x - half, y - half, x + half, y + half)
        low, high = self.tracks[net]
        track_y = snap((low + high) / 2)
        canvas.box("via1", x - half, track_y - half, x + half, track_y + half)
        bottom, top = min(y, track_y) - half - VIA_ROOM, max(y, track_y) + half + VIA_ROOM
        canvas.box("met2", x - STUB / 2, snap(bottom), x + STUB / 2, snap(top))

    def _rails(self, canvas):
        # substrate strip and VSS rail over the whole cell
        self._rail(canvas, SIDE / 2, self.right - SIDE / 2, self.vss_tap, "p")
        # n-wells with their strips and rails
        for left, right, net in self.wells:
            self._rail(canvas, left, right, self.vdd_tap, "n")
            canvas.box("nwell", snap(left - WELL_ROOM), snap(self.p_bottom - WELL_ROOM), snap(right + WELL_ROOM), self.top)
        # columns from a rail to its net's track
        for x, net, side, _ in self.straps:
            low, high = self.tracks[net]
            track_y = snap((low + high) / 2)
            rail_y = snap(sum(self.vdd_tap if side == "top" else self.vss_tap) / 2)
            half = RULES["via.1a"] / 2
            canvas.box("via1", x - half, track_y - half, x + half, track_y + half)
            bottom, top = min(rail_y, track_y) - half - VIA_ROOM, max(rail_y, track_y) + half + VIA_ROOM
            canvas.box("met2", x - STUB / 2, snap(bottom), x + STUB / 2, snap(top))

    def _rail(self, canvas, left, right, tap, polarity):
        low, high = tap
        middle = snap((low + high) / 2)
        implant = "psdm" if polarity == "p" else "nsdm"
        enclosure = RULES["nsd/psd.5b"]
        canvas.box("tap", left, low, right, high)
        canvas.box(implant, left - enclosure, low - enclosure, right + enclosure, high + enclosure)
        half = RULES["licon.1"] / 2
        canvas.cuts("licon", left + 0.1, middle - half, right - 0.1, middle + half)
        canvas.box("li", left, low, right, high)
        canvas.cuts("mcon", left + 0.1, middle - half, right - 0.1, middle + half)
        canvas.box("met1", left, snap(middle - RAIL / 2), right, snap(middle + RAIL / 2))
        canvas.cuts("via1", left + 0.1, snap(middle - RAIL / 2 + VIA_ROOM), right - 0.1, snap(middle + RAIL / 2 - VIA_ROOM))
        canvas.box("met2", left, snap(middle - RAIL / 2), right, snap(middle + RAIL / 2))

    def _tracks(self, canvas):
        for net, (low, high) in self.tracks.items():
            left, right = self.spans[net]
            canvas.box("met1", left, low, right, high)

    def _labels(self, canvas):
        """{port: (metal, x, y)}; a signal port on its pin, a supply on its rail."""
        found = {}
        wells = {net: (left, right) for left, right, net in reversed(self.wells)}
        for port in self.ports:
            if port == "VSS":
                found[port] = ("met1", snap(self.right / 2), snap(sum(self.vss_tap) / 2))
            elif port in wells:
                left, right = wells[port]
                found[port] = ("met1", snap((left + right) / 2), snap(sum(self.vdd_tap) / 2))
            else:
                found[port] = ("met2", *self.pins[port])
        return found


# ---------------------------------------------------------------- parameters

def read_placement(path, devices):
    """(device order from the left, signal pins from the left or None), from the file or the netlist."""
    if path is None:
        return [device.name for device in devices], None
    if not Path(path).exists():
        raise LayoutError(f"placement file {path} is missing")
    table = load(path, "placement file", LayoutError)
    unknown = sorted(set(table) - {"order", "pins"})
    if unknown:
        raise LayoutError(f"placement file {path} has unknown keys {', '.join(unknown)}")
    order = table.get("order", [device.name for device in devices])
    pins = table.get("pins")
    for key, value in (("order", order), ("pins", pins)):
        if value is not None and (not isinstance(value, list) or not all(isinstance(name, str) for name in value)):
            raise LayoutError(f"placement file {path}: {key} must be a list of names")
    return order, pins


def plan_of(cell, netlist, placement=None):
    ports, devices = flatten(netlist, cell)
    order, pins = read_placement(placement, devices)
    return Plan(cell, ports, devices, order, pins)


def build(cell, netlist, placement=None):
    plan = plan_of(cell, netlist, placement)
    canvas = Canvas(cell)
    labels = plan.draw(canvas)
    for name, (metal, x, y) in labels.items():
        canvas.label(metal, name, x, y)
    return canvas, plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.layout.logic",
                                     description="Draw a control cell's layout from its xschem netlist.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--placement")
    parser.add_argument("--gds", required=True)
    options = parser.parse_args(argv)
    try:
        canvas, plan = build(options.cell, options.netlist, options.placement)
    except LayoutError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    canvas.write(options.gds)
    box = canvas.bbox()
    print(f"{options.cell}: {len(plan.devices)} devices, {len(plan.tracks)} tracks, "
          f"{box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
