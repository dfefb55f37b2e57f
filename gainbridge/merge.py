# ============================================================================
# merge.py     merged-finger netlist of a power switch
# ============================================================================

import argparse
import math
import re
import shlex
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

# Magic's substrate node and ngspice's ground keep their names. Every other
# node must belong to a port net.
KEPT_NODES = ("untied_substrate", "0")
SIZES      = ("w", "l", "nf", "ad", "as", "pd", "ps")
AREAS      = ("ad", "as", "pd", "ps")
NUMBER     = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
SCALE      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
              "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MergeError(Exception):
    pass


# ---------------------------------------------------------------- reading

def number(text, where):
    """A SPICE number with its scale suffix."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MergeError(f"{where}: '{text}' is not a finite number")
    return value


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list          # (where, words)


def read_subcircuit(path, cell):
    """The named .subckt of a SPICE file, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MergeError(f"{path} is missing") from None
    except (IsADirectoryError, UnicodeDecodeError) as problem:
        raise MergeError(f"{path} cannot be read: {problem}") from None

    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not joined:
                raise MergeError(f"{path}:{index}: continuation line with nothing to continue")
            joined[-1][1].extend(" ".join(words)[1:].split())
            continue
        joined.append((f"{path}:{index}", words))

    found, inside, names = None, False, []
    for where, words in joined:
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise MergeError(f"{where}: .subckt inside .subckt {found.name}")
            if len(words) < 2:
                raise MergeError(f"{where}: .subckt without a name")
            names.append(words[1])
            inside = True
            if words[1].lower() == cell.lower():
                if found:
                    raise MergeError(f"{where}: .subckt {cell} is defined twice")
                found = Subcircuit(words[1], words[2:], [])
        elif keyword == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends without .subckt")
            inside = False
        elif inside and found and found.name == names[-1]:
            found.lines.append((where, words))
    if inside:
        raise MergeError(f"{path}: the last .subckt has no .ends")
    if found is None:
        held = ", ".join(names) or "none"
        raise MergeError(f"{path} holds no .subckt {cell} (subcircuits: {held})")
    return found


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    sizes: dict


def read_device(where, words):
    """A kit MOS instance: X name d g s b model key=value ..."""
    plain = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if words[1:len(plain) + 1] != plain:
        raise MergeError(f"{where}: cannot read device line '{' '.join(words)}': nodes and model must come before sizes")
    if len(plain) != 5:
        raise MergeError(f"{where}: cannot read device line '{' '.join(words)}': a MOS needs four nodes and a model")
    sizes = {"nf": 1.0}
    for setting in settings:
        key, _, value = setting.partition("=")
        key = key.lower()
        if key not in SIZES:
            raise MergeError(f"{where}: device {words[0]} has '{setting}', which the merge does not handle")
        sizes[key] = number(value, f"{where}: device {words[0]} {key}")
    for key in ("w", "l"):
        if key not in sizes:
            raise MergeError(f"{where}: device {words[0]} has no {key}")
    if sizes["nf"] != round(sizes["nf"]) or sizes["nf"] < 1:
        raise MergeError(f"{where}: device {words[0]} has nf={sizes['nf']:g}, not a whole number of fingers")
    return Device(words[0], plain[:4], plain[4], sizes)


# ---------------------------------------------------------------- nets

def net_map(ports):
    """Lower-case node name to port net, for the ports and Magic's kept nodes."""
    return {name.lower(): name for name in [*ports, *KEPT_NODES]}


def net_of(node, nets, where, cell):
    """The port net of an extracted node: PORT itself or PORT__piece."""
    head, piece, _ = node.partition("__")
    found = nets.get(head.lower() if piece else node.lower())
    if found is None or (piece and found in KEPT_NODES):
        raise MergeError(f"{where}: node {node} maps to no port of {cell}")
    return found


# ---------------------------------------------------------------- merge

@dataclass
class Merged:
    cell: str
    ports: list
    model: str
    drain: str
    gate: str
    source: str
    body: str
    length: float
    width: float = 0.0
    fingers: int = 0
    areas: dict = field(default_factory=lambda: dict.fromkeys(AREAS, 0.0))
    capacitors: dict = field(default_factory=lambda: defaultdict(float))
    shorted: int = 0
    shorted_farads: float = 0.0
    mesh: int = 0
    ties: list = field(default_factory=list)
    devices: int = 0


def reference(schematic):
    """Model, terminals and totals that every schematic device shares."""
    nets = net_map(schematic.ports)
    devices = []
    for where, words in schematic.lines:
        if words[0][0].lower() != "x":
            raise MergeError(f"{where}: the schematic holds '{words[0]}', not a kit device")
        device = read_device(where, words)
        devices.append((where, device, [net_of(node, nets, where, schematic.name) for node in device.nodes]))
    if not devices:
        raise MergeError(f"the schematic of {schematic.name} holds no device")
    _, first, terminals = devices[0]
    for where, device, others in devices[1:]:
        if (device.model.lower(), others) != (first.model.lower(), terminals) or not math.isclose(device.sizes["l"], first.sizes["l"]):
            raise MergeError(f"{where}: {device.name} differs from {first.name} in model, length or nets, "
                             "so the fingers cannot become one device")
    width = sum(device.sizes["w"] for _, device, _ in devices)
    fingers = sum(round(device.sizes["nf"]) for _, device, _ in devices)
    return first.model, terminals, first.sizes["l"], width, fingers


def merge(cell, extracted_path, schematic_path):
    """Sum the extracted fingers into one device and the capacitors per pair of nets."""
    extracted = read_subcircuit(extracted_path, cell)
    schematic = read_subcircuit(schematic_path, cell)
    if [port.lower() for port in extracted.ports] != [port.lower() for port in schematic.ports]:
        raise MergeError(f"{cell} has ports {' '.join(extracted.ports)} in {extracted_path} "
                         f"but {' '.join(schematic.ports)} in {schematic_path}")
    model, (drain, gate, source, body), length, width, fingers = reference(schematic)
    merged = Merged(cell, schematic.ports, model, drain, gate, source, body, length)
    nets = net_map(schematic.ports)

    for where, words in extracted.lines:
        letter = words[0][0].lower()
        if letter == "x":
            device = read_device(where, words)
            terminals = [net_of(node, nets, where, cell) for node in device.nodes]
            add_finger(merged, where, device, terminals)
        elif letter in "rc" and len(words) == 4:
            ends = [net_of(node, nets, where, cell) for node in words[1:3]]
            value = number(words[3], f"{where}: {words[0]}")
            if letter == "r":
                _add_resistor(merged, where, words, ends, value)
            elif ends[0] == ends[1]:
                merged.shorted += 1
                merged.shorted_farads += value
            else:
                merged.capacitors[tuple(sorted(ends, key=_order(merged.ports)))] += value
        else:
            raise MergeError(f"{where}: cannot read line '{' '.join(words)}'")

    if merged.devices == 0:
        raise MergeError(f"{extracted_path}: .subckt {cell} holds no device")
    if merged.fingers != fingers or not math.isclose(merged.width, width, rel_tol=1e-6):
        raise MergeError(f"{extracted_path} holds {merged.fingers} fingers of {merged.width:g} um in all, "
                         f"but the schematic {fingers} of {width:g} um")
    return merged


def _order(ports):
    rank = {name: index for index, name in enumerate([*ports, *KEPT_NODES])}
    return lambda net: rank[net]


def add_finger(merged, where, device, terminals):
    drain, gate, source, body = terminals
    if device.model.lower() != merged.model.lower():
        raise MergeError(f"{where}: {device.name} is a {device.model}, the schematic has {merged.model}")
    if not math.isclose(device.sizes["l"], merged.length):
        raise MergeError(f"{where}: {device.name} has l={device.sizes['l']:g}, the schematic l={merged.length:g}")
    if (gate, body) != (merged.gate, merged.body) or {drain, source} != {merged.drain, merged.source}:
        raise MergeError(f"{where}: {device.name} is on nets {' '.join(terminals)}, not on "
                         f"{merged.drain} {merged.gate} {merged.source} {merged.body}")

    # A finger drawn source first carries the drain's area in as and ps.
    flipped = drain != merged.drain
    for key in AREAS:
        side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
        merged.areas[key] += device.sizes.get(side, 0.0)
    merged.width += device.sizes["w"]
    merged.fingers += round(device.sizes["nf"])
    merged.devices += 1


def _add_resistor(merged, where, words, ends, ohms):
    if ends[0] == ends[1] and ends[0] not in KEPT_NODES:
        merged.mesh += 1
    elif set(ends) & set(KEPT_NODES):
        merged.ties.append((words[0], words[1] if ends[0] in KEPT_NODES else ends[0],
                            words[2] if ends[1] in KEPT_NODES else ends[1], ohms))
    else:
        raise MergeError(f"{where}: {words[0]} joins ports {ends[0]} and {ends[1]}, "
                         "which a merged netlist cannot keep apart")


# ---------------------------------------------------------------- writing

def netlist(merged, drain_ohm, source_ohm, command, sources, gate_ohm=None):
    """The merged subcircuit as SPICE text."""
    total = drain_ohm + source_ohm
    inner_drain, inner_source = "drain_inner", "source_inner"
    inner_gate = merged.gate if gate_ohm is None else "gate_inner"
    gate_words = ["* The gate and body meshes are shorted too, with no resistor in their place, so gate edges",
                  "* are faster than in the full rc netlist."]
    if gate_ohm is not None:
        gate_words = [f"* Rgate puts back the {gate_ohm:.6g} ohm series resistance of the gate mesh and fingers,",
                      "* measured on the full rc netlist, with the gate net's capacitors inside it. The body",
                      "* mesh is shorted."]
    header = [
        f"* {merged.cell}, merged fingers: generated by {command}",
        f"* Sources are {sources[0]} (extracted) and {sources[1]} (schematic). Do not edit.",
        f"* The {merged.fingers} fingers are one device, so the metal between them is shorted.",
        f"* Rdrain and Rsource put back the {total:.6g} ohm that the full rc netlist adds to the",
        f"* on-resistance, split as {drain_ohm:.6g} ohm at the drain and {source_ohm:.6g} ohm at the source.",
        *gate_words,
        f"* {merged.mesh} wiring resistors were dropped.",
        f"* {merged.shorted} capacitors had both ends on one net and are shorted here "
        f"({merged.shorted_farads * 1e15:.6g} fF).",
    ]
    areas = " ".join(f"{key}={merged.areas[key]:.8g}" for key in AREAS)
    body = [
        f".subckt {merged.cell} {' '.join(merged.ports)}",
        f"Xmerged {inner_drain} {inner_gate} {inner_source} {merged.body} {merged.model} "
        f"w={merged.width:.8g} l={merged.length:g} nf={merged.fingers} {areas}",
        f"Rdrain  {merged.drain} {inner_drain} {drain_ohm:.6g}",
        f"Rsource {merged.source} {inner_source} {source_ohm:.6g}",
    ]
    if gate_ohm is not None:
        body.append(f"Rgate   {merged.gate} {inner_gate} {gate_ohm:.6g}")
    # The gate net's wiring capacitance goes inside Rgate, as most of the mesh is.
    node = {merged.gate: inner_gate}
    for index, ((first, second), farads) in enumerate(merged.capacitors.items()):
        body.append(f"Cw{index} {node.get(first, first)} {node.get(second, second)} {farads:.6g}")
    for name, first, second, ohms in merged.ties:
        body.append(f"{name} {first} {second} {ohms:.6g}")
    body.append(f".ends {merged.cell}")
    return "\n".join(header + body) + "\n"


# ---------------------------------------------------------------- command line

def resistance(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number of ohms")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m gainbridge.merge",
                                     description="Write a switch cell's netlist with its fingers merged into one device.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--extracted", required=True, help="Magic's rc netlist of the cell")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--drain-ohm", type=resistance, required=True, help="added resistance placed at the drain")
    parser.add_argument("--source-ohm", type=resistance, required=True, help="added resistance placed at the source")
    parser.add_argument("--gate-ohm", type=resistance, help="gate resistance placed in series with the gate")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    out = Path(options.out)
    out.unlink(missing_ok=True)
    try:
        merged = merge(options.cell, options.extracted, options.schematic)
    except MergeError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    command = shlex.join(["python", "-m", "gainbridge.merge", *argv])
    text = netlist(merged, options.drain_ohm, options.source_ohm, command, (options.extracted, options.schematic),
                   options.gate_ohm)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
