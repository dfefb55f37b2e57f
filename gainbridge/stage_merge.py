# ============================================================================
# stage_merge.py     merged-finger netlist of the whole stage
# ============================================================================

import argparse
import math
import os
import re
import shlex
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .merge import AREAS, KEPT_NODES, Merged, MergeError, add_finger, number, read_device, read_subcircuit, reference
from .resistance import ResistanceError, read_figures, resistances
from .tomlfile import load

TOP        = "bridge"
DECK       = spice.ROOT / "benches" / "stage_path_resistance.sp"
LIMITS     = spice.ROOT / "signoff" / "bridge.limits.toml"
PATHS      = {"xpa": "vdd_outa_ohm", "xna": "outa_vss_ohm", "xpb": "vdd_outb_ohm", "xnb": "outb_vss_ohm"}
GATE       = re.compile(r"gate_\w+_ohm")
SHARE      = 0.5
TOLERANCE  = 1e-6


# ---------------------------------------------------------------- switches of the schematic

@dataclass
class Switch:
    instance: str
    cell: str
    gate_port: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    length: float
    width: float
    fingers: int

    @property
    def finger_width(self):
        return self.width / self.fingers

    @property
    def path(self):
        return PATHS[self.instance]

    def is_finger(self, device, nets):
        """Kit model, length and finger width of this switch, with drain and source on its own nets."""
        drain, _, source, _ = nets
        return (device.model.lower() == self.model.lower()
                and math.isclose(device.sizes["l"], self.length, rel_tol=TOLERANCE)
                and math.isclose(device.sizes["w"] / device.sizes["nf"], self.finger_width, rel_tol=TOLERANCE)
                and {drain.lower(), source.lower()} == {self.drain.lower(), self.source.lower()})


def subcircuit_names(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MergeError(f"{path} is missing") from None
    except (IsADirectoryError, UnicodeDecodeError) as problem:
        raise MergeError(f"{path} cannot be read: {problem}") from None
    return re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)


def read_switches(schematic_path, switch_paths):
    """The bridge's switch instances, with their cell's device mapped onto the bridge's nets."""
    cells = {}
    for path in switch_paths:
        for name in subcircuit_names(path):
            cell = read_subcircuit(path, name)
            cells[name.lower()] = (cell, reference(cell))
    if not cells:
        raise MergeError(f"no switch cell in {' '.join(map(str, switch_paths)) or 'the given files'}")

    bridge = read_subcircuit(schematic_path, TOP)
    switches = []
    for where, words in bridge.lines:
        plain = [word for word in words if "=" not in word]
        if words[0][0].lower() != "x" or plain[-1].lower() not in cells:
            continue
        cell, (model, terminals, length, width, fingers) = cells[plain[-1].lower()]
        nodes = plain[1:-1]
        if len(nodes) != len(cell.ports):
            raise MergeError(f"{where}: {words[0]} has {len(nodes)} nodes, cell {cell.name} has {len(cell.ports)} ports")
        if words[0].lower() not in PATHS:
            raise MergeError(f"{where}: switch {words[0]} has no path figure (known: {', '.join(PATHS)})")
        on = {port.lower(): node for port, node in zip(cell.ports, nodes)}
        drain, gate, source, body = (on[terminal.lower()] for terminal in terminals)
        switches.append(Switch(words[0].lower(), cell.name, terminals[1], model, drain, gate, source, body, length, width,
                               fingers))

    if not switches:
        raise MergeError(f"{schematic_path}: .subckt {TOP} holds no instance of {', '.join(cells)}")
    pairs = [frozenset((switch.drain.lower(), switch.source.lower())) for switch in switches]
    if len(set(pairs)) != len(pairs):
        raise MergeError(f"{schematic_path}: two switches share drain and source nets, so their fingers cannot be told apart")
    return bridge.ports, switches


def shorted_nets(switches):
    """Lower-case name to net, for every power and gate net of the switches."""
    return {net.lower(): net for switch in switches for net in (switch.drain, switch.gate, switch.source, switch.body)}


# ---------------------------------------------------------------- nodes

def net_of(node):
    """The net of an extracted node: NET itself or NET__piece. None for a malformed name."""
    head, separator, piece = node.partition("__")
    if not separator:
        return node
    return head if head and piece else None


def element_nodes(where, words):
    """Nodes and trailing words of an X line: name, nodes, model, then key=value settings."""
    plain = [word for word in words if "=" not in word]
    if words[:len(plain)] != plain or len(plain) < 4:
        raise MergeError(f"{where}: cannot read device line '{' '.join(words)}'")
    return plain[1:-1], plain[-1]


# ---------------------------------------------------------------- merge

@dataclass
class Stage:
    ports: list
    switches: list
    merged: dict
    lines: list = field(default_factory=list)
    mesh: dict = field(default_factory=lambda: defaultdict(int))
    ties: int = 0
    devices: int = 0
    resistors: int = 0
    capacitors: int = 0
    shorted: int = 0
    shorted_farads: float = 0.0
    extracted_farads: float = 0.0
    kept_farads: float = 0.0
    nodes: set = field(default_factory=set)
    names: set = field(default_factory=set)
    short_control: bool = False
    parallel: dict = field(default_factory=dict)


def every_net(lines):
    """Lower-case name to net, for every net of the extracted lines but Magic's kept nodes."""
    found = {}
    for where, words in lines:
        letter = words[0][0].lower()
        if letter == "x":
            nodes, _ = element_nodes(where, words)
        elif letter in "rc" and len(words) == 4:
            nodes = words[1:3]
        else:
            continue
        for node in nodes:
            net = net_of(node)
            if net is not None and net not in KEPT_NODES:
                found.setdefault(net.lower(), net)
    return found


def merge(extracted_path, schematic_path, switch_paths, short_control=False):
    """The flat rc bridge with each switch's fingers summed and the power and gate meshes shorted.

    With short_control every other net's mesh is shorted as well, so the control
    path keeps its wiring capacitance and loses only its wiring resistance."""
    ports, switches = read_switches(schematic_path, switch_paths)
    extracted = read_subcircuit(extracted_path, TOP)
    if [port.lower() for port in extracted.ports] != [port.lower() for port in ports]:
        raise MergeError(f".subckt {TOP} has ports {' '.join(extracted.ports)} in {extracted_path} "
                         f"but {' '.join(ports)} in {schematic_path}")
    merged = {switch.instance: Merged(switch.instance, ports, switch.model, switch.drain, switch.gate, switch.source,
                                      switch.body, switch.length) for switch in switches}
    stage = Stage(ports, switches, merged)
    shorted = shorted_nets(switches)
    stage.short_control = short_control
    if short_control:
        shorted = {**every_net(extracted.lines), **shorted}

    def mapped(nodes, where):
        """Net of each node, and the node as written out: a shorted net's piece becomes the net."""
        nets, written = [], []
        for node in nodes:
            net = net_of(node)
            if net is None:
                raise MergeError(f"{where}: node {node} maps to no net")
            nets.append(shorted.get(net.lower(), net))
            written.append(shorted.get(net.lower(), node))
        return nets, written

    for where, words in extracted.lines:
        letter = words[0][0].lower()
        stage.names.add(words[0].lower())
        if letter == "x":
            nodes, _ = element_nodes(where, words)
            stage.nodes.update(node.lower() for node in nodes)
            _add_device(stage, where, words, *mapped(nodes, where))
        elif letter in "rc" and len(words) == 4:
            stage.nodes.update(node.lower() for node in words[1:3])
            nets, ends = mapped(words[1:3], where)
            value = number(words[3], f"{where}: {words[0]}")
            if letter == "r":
                _add_resistor(stage, where, words, nets, ends, shorted)
            else:
                _add_capacitor(stage, words, ends, value, shorted)
        else:
            raise MergeError(f"{where}: cannot read line '{' '.join(words)}'")

    for switch in switches:
        one = merged[switch.instance]
        if one.fingers != switch.fingers or not math.isclose(one.width, switch.width, rel_tol=TOLERANCE):
            raise MergeError(f"{extracted_path}: {switch.instance} holds {one.fingers} fingers of {one.width:g} um in all, "
                             f"but the schematic's {switch.cell} {switch.fingers} of {switch.width:g} um")
    if stage.kept_farads < stage.extracted_farads / 2:
        raise MergeError(f"the merged netlist keeps {stage.kept_farads * 1e15:.6g} fF, under half of the "
                         f"{stage.extracted_farads * 1e15:.6g} fF of {extracted_path}")
    return stage


def _add_device(stage, where, words, nets, written):
    # fingers
    if len(nets) == 4:
        for switch in stage.switches:
            if words[len(nets) + 1].lower() != switch.model.lower():
                continue
            device = read_device(where, words)
            if not switch.is_finger(device, nets):
                continue
            drain, gate, source, body = nets
            if gate != switch.gate:
                raise MergeError(f"{where}: {device.name} is a finger of {switch.instance} on {drain} and {source}, "
                                 f"but its gate is on {gate}, not {switch.gate}")
            if body != switch.body:
                raise MergeError(f"{where}: {device.name} is a finger of {switch.instance}, "
                                 f"but its body is on {body}, not {switch.body}")
            add_finger(stage.merged[switch.instance], where, device, nets)
            return

    # control devices; with every mesh shorted, fingers on the same four nets are one device
    stage.devices += 1
    if stage.short_control and len(nets) == 4:
        device = read_device(where, words)
        drain, gate, source, body = written
        flipped = source.lower() < drain.lower()
        key = (device.model.lower(), gate, body, *sorted((drain, source), key=str.lower), round(device.sizes["l"], 6))
        group = stage.parallel.get(key)
        if group is None:
            group = stage.parallel[key] = {"name": words[0], "model": device.model, "nodes": written if not flipped else
                                           [source, gate, drain, body], "w": 0.0, "nf": 0, "count": 0,
                                           "l": device.sizes["l"], **dict.fromkeys(AREAS, 0.0)}
            stage.lines.append(group)
        same = [drain, source] == [group["nodes"][0], group["nodes"][2]]
        for area in AREAS:
            side = area if same else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area]
            group[area] += device.sizes.get(side, 0.0)
        group["w"] += device.sizes["w"]
        group["nf"] += round(device.sizes["nf"])
        group["count"] += 1
        return
    stage.lines.append(" ".join([words[0], *written, *words[len(written) + 1:]]))


def _add_resistor(stage, where, words, nets, ends, shorted):
    on_mesh = [net for net in nets if net.lower() in shorted]
    if not on_mesh:
        stage.lines.append(" ".join(words))
        stage.resistors += 1
    elif nets[0] == nets[1]:
        stage.mesh[nets[0]] += 1
    elif len(on_mesh) == 1 and all(net in on_mesh or net in KEPT_NODES for net in nets):
        stage.lines.append(" ".join([words[0], *ends, words[3]]))
        stage.ties += 1
    else:
        mesh = on_mesh[0]
        node, other = (words[1], words[2]) if nets[0] == mesh else (words[2], words[1])
        raise MergeError(f"{where}: {words[0]} ties {node} of the {mesh} mesh to {other}, which maps to no node of {mesh}")


def _add_capacitor(stage, words, ends, farads, shorted):
    if words[1] != words[2]:
        stage.extracted_farads += farads
    if ends[0] == ends[1] and ends[0].lower() in shorted:
        stage.shorted += 1
        stage.shorted_farads += farads
        return
    if ends[0] != ends[1]:
        stage.kept_farads += farads
    stage.lines.append(" ".join([words[0], *ends, words[3]]))
    stage.capacitors += 1


# ---------------------------------------------------------------- series resistors

@dataclass
class Series:
    drain: float
    source: float
    gate: float
    cell_gate: float = math.nan
    route: float = math.nan


def read_table(path, names, what):
    table = load(path, what, MergeError)
    figures = {}
    for name in names:
        value = table.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MergeError(f"{what} {path} has no valid {name}")
        figures[name] = float(value)
    return figures


def series(switches, schematic_paths, rc_paths, gates):
    """Drain, source and gate resistors of each switch from the three figure tables."""
    names = [switch.path for switch in switches]
    schematic = read_table(schematic_paths, names, "path table")
    extracted = read_table(rc_paths, names, "path table")
    gate_names = [f"gate_{switch.instance}_ohm" for switch in switches]
    gate = read_table(gates, gate_names, "gate table")
    parts = load(gates, "gate table", MergeError)
    found = {}
    for switch, gate_name in zip(switches, gate_names):
        extra = extracted[switch.path] - schematic[switch.path]
        if extra <= 0:
            raise MergeError(f"{switch.instance}: the full rc path {switch.path} = {extracted[switch.path]:g} ohm "
                             f"is not above the schematic's {schematic[switch.path]:g} ohm")
        if gate[gate_name] <= 0:
            raise MergeError(f"{gates}: {gate_name} = {gate[gate_name]:g} is not a resistance")
        found[switch.instance] = Series(SHARE * extra, (1 - SHARE) * extra, gate[gate_name],
                                        float(parts.get(f"cell_gate_{switch.instance}_ohm", math.nan)),
                                        float(parts.get(f"route_{switch.instance}_ohm", math.nan)))
    return found


# ---------------------------------------------------------------- writing

def inner_nodes(instance):
    return {"drain": f"{instance}_merged_d", "gate": f"{instance}_merged_g", "source": f"{instance}_merged_s"}


def netlist(stage, resistors, command, sources):
    """The merged stage as SPICE text."""
    header = [
        f"* {TOP}, merged stage: generated by {command}",
        "* This file is generated. Do not edit.",
        f"* Sources: {sources[0]} (Magic's flat extraction), {sources[1]} (schematic), {' '.join(map(str, sources[2]))} "
        "(switch cells),",
        f"* {sources[3]} and {sources[4]} (path figures of the schematic and the full rc stage), {sources[5]} (gate figures).",
        "*",
        "* The fingers of each switch are one device. The meshes of its power and gate nets are shorted",
        "* into one node each, and the resistance they added is put back in series with the merged device.",
        "* The path figures cannot tell the top route from the cell's buses, so half of each path's added",
        "* resistance is placed at the output end and half at the rail end. The gate resistor holds the switch",
        "* cell's own gate deck figure plus the DC route from the driver to the cell's gate entry.",
        "* The gate net's wiring capacitors stay on the gate net's node, outside the gate resistor.",
        *(["* Every control net's mesh is shorted as well, with all its capacitors kept, so the control",
           "* path keeps its wiring capacitance and loses only its wiring resistance."] if stage.short_control else []),
        "*",
        "* switch  fingers  width/um    drain/ohm    source/ohm   gate/ohm     cell gate/ohm  route/ohm",
    ]
    for switch in stage.switches:
        one, put = stage.merged[switch.instance], resistors[switch.instance]
        parts = [f"{value:.6g}" if math.isfinite(value) else "n/a" for value in (put.cell_gate, put.route)]
        header.append(f"* {switch.instance:<8} {one.fingers:<8} {one.width:<11.6g} {put.drain:<12.6g} {put.source:<12.6g} "
                      f"{put.gate:<12.6g} {parts[0]:<14} {parts[1]}")
    header += [
        "*",
        "* net      dropped mesh resistors",
        *(f"* {net:<8} {count}" for net, count in sorted(stage.mesh.items())),
        "*",
        "* kept as extracted       count",
        f"* devices                 {stage.devices}"
        + (f", written as {len(stage.parallel)} with the fingers of each device joined" if stage.short_control else ""),
        f"* resistors               {stage.resistors}",
        f"* substrate ties          {stage.ties}",
        f"* capacitors              {stage.capacitors}",
        "*",
        f"* Capacitors with both ends on one shorted net are dropped: {stage.shorted} "
        f"({stage.shorted_farads * 1e15:.6g} fF).",
        f"* Capacitance kept: {stage.kept_farads * 1e15:.6g} fF of the {stage.extracted_farads * 1e15:.6g} fF extracted.",
    ]

    body = [f".subckt {TOP} {' '.join(stage.ports)}"]
    for switch in stage.switches:
        one, put, inner = stage.merged[switch.instance], resistors[switch.instance], inner_nodes(switch.instance)
        areas = " ".join(f"{key}={one.areas[key]:.8g}" for key in AREAS)
        body += [
            f"Xmerged_{switch.instance} {inner['drain']} {inner['gate']} {inner['source']} {switch.body} {switch.model} "
            f"w={one.width:.8g} l={one.length:g} nf={one.fingers} {areas}",
            f"Rmerged_{switch.instance}_d {switch.drain} {inner['drain']} {put.drain:.6g}",
            f"Rmerged_{switch.instance}_s {switch.source} {inner['source']} {put.source:.6g}",
            f"Rmerged_{switch.instance}_g {switch.gate} {inner['gate']} {put.gate:.6g}",
        ]
    body += [line if isinstance(line, str) else parallel_line(line) for line in stage.lines]
    body.append(f".ends {TOP}")
    return "\n".join(header + body) + "\n"


def parallel_line(group):
    """One control device for a group of fingers on the same nets."""
    areas = " ".join(f"{key}={group[key]:.8g}" for key in AREAS)
    return (f"{group['name']} {' '.join(group['nodes'])} {group['model']} w={group['w']:.8g} l={group['l']:g} "
            f"nf={group['nf']} {areas}")


def clashes(stage):
    """New names that an extracted element or node already holds."""
    taken = []
    for switch in stage.switches:
        names = [f"xmerged_{switch.instance}", *(f"rmerged_{switch.instance}_{end}" for end in "dsg")]
        taken += [name for name in names if name in stage.names]
        taken += [node for node in inner_nodes(switch.instance).values() if node.lower() in stage.nodes]
    return taken


# ---------------------------------------------------------------- path measurement

def measure(netlists, corner, folder, limits=LIMITS):
    """{path figure: ohms} of the four conducting paths of a bridge netlist."""
    if not netlists:
        raise ResistanceError("no bridge netlist given")
    return resistances(DECK, PATHS.values(), netlists, corner, folder, limits)


# ---------------------------------------------------------------- path row

# A conducting loop of the bridge runs through one high side and the other
# leg's low side, so the row's figure is the larger of the two loops' added
# resistance. The switch cells' own share is that of their full rc netlists at
# their one-point labels, measured at tt by make, and the rest is the top
# routing's.
LOOPS = {"PA and NB": ("vdd_outa_ohm", "outb_vss_ohm"), "PB and NA": ("vdd_outb_ohm", "outa_vss_ohm")}
CELL_SHARES = {"vdd_outa_ohm": "switch_p_ron_ohm", "vdd_outb_ohm": "switch_p_ron_ohm",
               "outa_vss_ohm": "switch_n_ron_ohm", "outb_vss_ohm": "switch_n_ron_ohm"}


def path_row(extracted, schematic_netlists, corner, folder, cell_schematic, cell_rc):
    """Figures of the path row: each loop's added resistance, the larger, and the cells' and routing's shares."""
    folder = Path(folder)
    stage = measure([extracted], corner, folder / "extracted")
    reference = measure(schematic_netlists, corner, folder / "schematic")
    cells = [read_table(path, set(CELL_SHARES.values()), "figure table") for path in (cell_schematic, cell_rc)]
    figures, loops = {}, {}
    for loop, (high, low) in LOOPS.items():
        added = stage[high] - reference[high] + stage[low] - reference[low]
        share = sum(cells[1][CELL_SHARES[name]] - cells[0][CELL_SHARES[name]] for name in (high, low))
        loops[loop] = (added, share)
    worst = max(loops, key=lambda loop: loops[loop][0])
    added, share = loops[worst]
    figures["added_ohm"] = added
    figures["cells_ohm"] = share
    figures["routing_ohm"] = added - share
    for loop, (value, _) in loops.items():
        figures[f"loop_{loop.replace(' and ', '_').lower()}_ohm"] = value
    return figures, worst


# ---------------------------------------------------------------- gate route

class Wires:
    """Resistor components of a netlist: nodes joined by wire resistors are one net."""

    def __init__(self):
        self.parent = {}
        self.nodes = set()
        self.resistors = []

    def find(self, node):
        node = node.lower()
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second, ohms):
        self.resistors.append((first.lower(), second.lower(), ohms))
        self.nodes.update((first.lower(), second.lower()))
        self.parent[self.find(first)] = self.find(second)

    def among(self, nodes):
        roots = {self.find(node) for node in nodes}
        return [resistor for resistor in self.resistors if self.find(resistor[0]) in roots]


def read_wired(path, cell):
    """Devices (where, words, nodes, model) and the resistor components of a netlist; capacitors are left out."""
    circuit = read_subcircuit(path, cell)
    devices, wires = [], Wires()
    for where, words in circuit.lines:
        letter = words[0][0].lower()
        if letter == "x":
            nodes, model = element_nodes(where, words)
            devices.append((where, words, nodes, model))
        elif letter == "r" and len(words) == 4:
            wires.join(words[1], words[2], number(words[3], f"{where}: {words[0]}"))
        elif letter != "c" or len(words) != 4:
            raise MergeError(f"{where}: cannot read line '{' '.join(words)}'")
    return circuit, devices, wires


def component_nets(wires, shorted):
    """Root of each resistor component to the one shorted net it holds."""
    nets = defaultdict(set)
    for node in wires.nodes:
        net = net_of(node)
        if net is not None and net.lower() in shorted:
            nets[wires.find(node)].add(shorted[net.lower()])
    for root, found in nets.items():
        if len(found) > 1:
            raise MergeError(f"wire resistors join nets {' and '.join(sorted(found))}")
    return {root: found.pop() for root, found in nets.items()}


@dataclass
class Network:
    name: str
    resistors: list
    drive: set
    ground: set


def route_deck(networks, path):
    """A DC deck that drives 1 A into each network's tied drive nodes, with its ground nodes at 0 V."""
    lines = ["* gate route resistance, 1 A into the tied drive nodes",
             "* The resistor meshes are copied from the netlist under test, devices and capacitors removed."]
    echoes = []
    for index, network in enumerate(networks):
        number_of = {}

        def node(name):
            return number_of.setdefault(name, f"n{index}_{len(number_of)}")

        for count, (first, second, ohms) in enumerate(network.resistors):
            lines.append(f"r{index}_{count} {node(first)} {node(second)} {ohms:.9g}")
        for count, name in enumerate(sorted(network.drive)):
            lines.append(f"vdrive{index}_{count} drive{index} {node(name)} 0")
        for count, name in enumerate(sorted(network.ground)):
            lines.append(f"vground{index}_{count} {node(name)} 0 0")
        lines.append(f"idrive{index} 0 drive{index} 1")
        echoes += [f"let {network.name} = v(drive{index})", f"print {network.name}"]
    lines += [".control", "set numdgt=12", "op", *echoes, "rusage all", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def solve(networks, folder):
    """{network name: ohms} from one ngspice run; a network whose ends touch reads 0."""
    figures = {network.name: 0.0 for network in networks if network.drive & network.ground}
    wanted = [network for network in networks if not network.drive & network.ground]
    if not wanted:
        return figures
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    route_deck(wanted, folder / "route.sp")
    try:
        result = spice.run(folder / "route.sp", folder / "run", None, options="klu")
    except spice.SpiceError as problem:
        raise MergeError(str(problem)) from None
    for network in wanted:
        if network.name not in result.figures:
            raise MergeError(f"the run in {folder} printed no {network.name}")
        figures[network.name] = result.figures[network.name]
    return figures


def gate_network(name, devices, wires, nets, switch, shorted, entry=None):
    """Mesh of one switch's gate net, from the driver's output nodes to the fingers' gates or the given entry.

    The switch counts as merged when its one device is this tool's own Xmerged_<switch>."""
    def net(node):
        root = wires.find(node)
        return nets.get(root) or shorted.get((net_of(node) or node).lower(), net_of(node) or node)

    gates, drive, fingers, own = set(), set(), 0, False
    for where, words, nodes, model in devices:
        terminals = [net(node) for node in nodes]
        if len(nodes) == 4 and model.lower() == switch.model.lower():
            device = read_device(where, words)
            if switch.is_finger(device, terminals):
                if terminals[1] != switch.gate:
                    raise MergeError(f"{where}: {device.name} is a finger of {switch.instance}, "
                                     f"but its gate is on {terminals[1]}, not {switch.gate}")
                gates.add(nodes[1].lower())
                fingers += round(device.sizes["nf"])
                own = device.name.lower() == f"xmerged_{switch.instance}"
                continue
        # The driver's output fingers are tied into one drive node, so the figure is the route from the
        # driver as a whole. Devices with only their gate on the net (the interlock) carry no DC current.
        drive.update(node.lower() for index, node in enumerate(nodes)
                     if terminals[index] == switch.gate and index in (0, 2))

    if fingers != switch.fingers:
        raise MergeError(f"{switch.instance} has {fingers} fingers in the netlist, the schematic's {switch.cell} {switch.fingers}")
    if not drive:
        raise MergeError(f"no device has its drain or source on {switch.gate}, so the driver of {switch.instance} is missing")
    ground = gates
    if entry is not None and not own:
        if entry.lower() not in wires.nodes:
            raise MergeError(f"entry node {entry} of {switch.instance} is on no resistor")
        ground = {entry.lower()}
    roots = {wires.find(node) for node in drive | ground}
    if len(roots) > 1:
        raise MergeError(f"the gate of {switch.instance} is not joined to its driver by resistors")
    merged = own and len(gates) == 1
    return Network(name, wires.among(drive | ground), drive, ground), merged


def cell_network(name, path, switch):
    """Mesh of the switch cell's own extraction, from its gate port to its fingers' gates."""
    circuit, devices, wires = read_wired(path, switch.cell)
    schematic_gate = next((port for port in circuit.ports if port.lower() == switch.gate_port.lower()), None)
    if schematic_gate is None:
        raise MergeError(f"{path}: .subckt {switch.cell} has no port {switch.gate_port}")
    if schematic_gate.lower() not in wires.nodes:
        raise MergeError(f"{path}: port {schematic_gate} of {switch.cell} is on no resistor")
    gates = {nodes[1].lower() for _, _, nodes, _ in devices}
    if not gates:
        raise MergeError(f"{path}: .subckt {switch.cell} holds no device")
    if len({wires.find(node) for node in gates | {schematic_gate}}) > 1:
        raise MergeError(f"{path}: the fingers' gates of {switch.cell} are not joined to {schematic_gate} by resistors")
    return Network(name, wires.among(gates), {schematic_gate.lower()}, gates)


def gate_figures(netlist_path, schematic_path, switch_paths, folder, cell_paths=(), cell_gates=None, entries=None):
    """{figure: ohms}: gate_<switch>_ohm and, for a netlist with unmerged fingers, its route and cell parts."""
    entries = entries or {}
    _, switches = read_switches(schematic_path, switch_paths)
    unknown = set(entries) - {switch.instance for switch in switches}
    if unknown:
        raise MergeError(f"--entry names {', '.join(sorted(unknown))}, which is no switch of the schematic")
    shorted = shorted_nets(switches)
    _, devices, wires = read_wired(netlist_path, TOP)
    nets = component_nets(wires, shorted)

    networks, merged = [], {}
    for switch in switches:
        network, merged[switch.instance] = gate_network(f"dc_{switch.instance}_ohm", devices, wires, nets, switch,
                                                        shorted, entries.get(switch.instance))
        networks.append(network)

    unmerged = [switch for switch in switches if not merged[switch.instance]]
    cells, gates = {}, {}
    if unmerged:
        if cell_gates is None:
            raise MergeError(f"{netlist_path} holds unmerged fingers, so the switch cells' gate figures are needed")
        try:
            gates = read_figures(cell_gates, kind="gate")
        except ResistanceError as problem:
            raise MergeError(str(problem)) from None
        for path in cell_paths:
            for name in subcircuit_names(path):
                cells.setdefault(name.lower(), path)
        for switch in unmerged:
            if switch.instance in entries:
                continue
            if switch.cell.lower() not in cells:
                raise MergeError(f"no rc netlist of {switch.cell} given, so the route of {switch.instance} cannot be split off")
            networks.append(cell_network(f"cell_{switch.cell}_ohm", cells[switch.cell.lower()], switch))

    unique = {network.name: network for network in networks}
    read = solve(list(unique.values()), folder)
    figures = {}
    for switch in switches:
        dc = read[f"dc_{switch.instance}_ohm"]
        if merged[switch.instance]:
            figures[f"gate_{switch.instance}_ohm"] = dc
            continue
        # Without a labelled entry the route is the driver-to-fingers reading less the cell's own
        # port-to-fingers reading. That is exact when the top route meets the cell's mesh at its gate port only.
        route = dc if switch.instance in entries else dc - read[f"cell_{switch.cell}_ohm"]
        if route < 0:
            raise MergeError(f"the route of {switch.instance} reads {route:g} ohm, so the top layout joins the gate mesh "
                             "at more than the cell's gate port; label the entry and give it with --entry")
        cell = gates[f"{switch.cell}_gate_ohm"]
        figures |= {f"gate_{switch.instance}_ohm": cell + route, f"route_{switch.instance}_ohm": route,
                    f"cell_gate_{switch.instance}_ohm": cell}
    return figures


# ---------------------------------------------------------------- figure tables

def write_figures(path, figures, source):
    lines = [f"# {source}"] + [f"{name} = {value:.6g}" for name, value in figures.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def figure_names(table, kind, path):
    names = list(PATHS.values()) if kind == "path" else [name for name in table if GATE.fullmatch(name)]
    if not names:
        raise MergeError(f"{path} has no {kind} figure")
    return names


def differences(reference, measured, within_pct):
    """(lines, worst line) for every figure off its reference by more than within_pct."""
    lines, worst = [], (-1.0, "")
    for name, value in reference.items():
        error = 100 * (measured[name] / value - 1)
        line = f"{name} is {measured[name]:g} ohm, {error:+.2f}% off {value:g} ohm"
        if abs(error) > within_pct:
            lines.append(line)
        worst = max(worst, (abs(error), line))
    return lines, worst[1]


# ---------------------------------------------------------------- command line

def entry(text):
    name, separator, node = text.partition("=")
    if not separator or not name or not node:
        raise argparse.ArgumentTypeError(f"{text} is not SWITCH=NODE")
    return name.lower(), node


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m gainbridge.stage_merge",
                                     description="Merge the switch fingers of the flat rc bridge and check the result.")
    commands = parser.add_subparsers(dest="command", required=True)

    def switch_options(command):
        command.add_argument("--schematic", required=True, help="schematic netlist holding .subckt bridge")
        command.add_argument("--switch", nargs="+", required=True, help="schematic netlists of the switch cells")

    combine = commands.add_parser("merge", help="write the merged stage netlist")
    combine.add_argument("--extracted", required=True, help="Magic's flat rc netlist of the bridge")
    switch_options(combine)
    combine.add_argument("--schematic-paths", required=True, help="path figures of the schematic")
    combine.add_argument("--rc-paths", required=True, help="path figures of the full rc stage")
    combine.add_argument("--gates", required=True, help="gate figures of the full rc stage")
    combine.add_argument("--short-control", action="store_true",
                         help="short every control net's mesh too, keeping its capacitors")
    combine.add_argument("--out", required=True)

    paths = commands.add_parser("measure", help="run the DC path deck on a bridge netlist")
    paths.add_argument("netlists", nargs="+")
    paths.add_argument("--corner", default="tt")
    paths.add_argument("--folder", required=True, help="run folder, emptied first")
    paths.add_argument("--out", required=True, help="figure table to write")
    paths.add_argument("--limits", default=LIMITS)

    route = commands.add_parser("route", help="measure each switch's gate resistance from its driver")
    route.add_argument("netlist", help="flat rc or merged bridge netlist")
    switch_options(route)
    route.add_argument("--cell-rc", nargs="+", default=[], help="rc netlists of the switch cells")
    route.add_argument("--cell-gate", help="gate figures of the switch cells' rc netlists")
    route.add_argument("--entry", type=entry, action="append", default=[],
                       help="SWITCH=NODE, a labelled node where the route meets the switch cell")
    route.add_argument("--folder", required=True, help="run folder")
    route.add_argument("--out", required=True, help="figure table to write")

    row = commands.add_parser("row", help="print the path row's figures for signoff at its corner")
    row.add_argument("--schematic-netlists", nargs="+",
                     default=["build/spice/bridge.spice", "build/spice/switch_n.spice", "build/spice/switch_p.spice"])
    row.add_argument("--cell-schematic", default="build/merged/schematic_on.toml")
    row.add_argument("--cell-rc", default="build/merged/rc_on.toml")

    compare = commands.add_parser("compare", help="fail when a merged figure is off its full rc figure")
    compare.add_argument("reference", help="figures of the full rc stage")
    compare.add_argument("measured", help="figures of the merged stage")
    compare.add_argument("--kind", choices=("path", "gate"), default="path")
    compare.add_argument("--within", type=float, default=1.0, help="allowed error in percent")

    options = parser.parse_args(argv)
    try:
        if options.command == "merge":
            return run_merge(options, argv)
        if options.command == "measure":
            Path(options.out).unlink(missing_ok=True)
            figures = measure(options.netlists, options.corner, options.folder, options.limits)
            write_figures(options.out, figures, f"path resistance at {options.corner} from {' '.join(options.netlists)}")
        elif options.command == "row":
            missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR") if not os.environ.get(name)]
            if missing:
                raise MergeError(f"the row runs under signoff, which sets {', '.join(missing)}")
            figures, worst = path_row(os.environ["SIGNOFF_NETLIST"], options.schematic_netlists,
                                      os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]) / "path",
                                      options.cell_schematic, options.cell_rc)
            print(f"note: the larger loop is {worst}; cells_ohm is the switch cells' share at tt")
        elif options.command == "route":
            Path(options.out).unlink(missing_ok=True)
            figures = gate_figures(options.netlist, options.schematic, options.switch, options.folder,
                                   options.cell_rc, options.cell_gate, dict(options.entry))
            write_figures(options.out, figures, f"gate resistance from {options.netlist}")
        else:
            return run_compare(options)
    except (MergeError, ResistanceError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run_merge(options, argv):
    out = Path(options.out)
    out.unlink(missing_ok=True)
    stage = merge(options.extracted, options.schematic, options.switch, options.short_control)
    taken = clashes(stage)
    if taken:
        raise MergeError(f"{options.extracted} already holds {', '.join(taken)}, which the merged netlist needs")
    resistors = series(stage.switches, options.schematic_paths, options.rc_paths, options.gates)
    command = shlex.join(["python", "-m", "gainbridge.stage_merge", *argv])
    sources = (options.extracted, options.schematic, options.switch, options.schematic_paths, options.rc_paths, options.gates)
    text = netlist(stage, resistors, command, sources)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


def run_compare(options):
    tables = [load(path, "figure table", MergeError) for path in (options.reference, options.measured)]
    names = figure_names(tables[0], options.kind, options.reference)
    figures = []
    for path, table in zip((options.reference, options.measured), tables):
        figures.append(read_table(path, names, "figure table"))
        for name, value in figures[-1].items():
            if value <= 0:
                raise MergeError(f"{path}: {name} = {value:g} is not a resistance")
    lines, worst = differences(*figures, options.within)
    reference, measured = figures
    for name in names:
        print(f"{name} = {measured[name]:.6g} ({100 * (measured[name] / reference[name] - 1):+.2f}%)")
    print(f"worst: {worst}")
    for line in lines:
        print(f"error: {line}", file=sys.stderr)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
