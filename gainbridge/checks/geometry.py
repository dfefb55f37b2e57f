# ============================================================================
# geometry.py     guard rings, current density, vias and centroids
# ============================================================================

import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..layout.tech import CUTS, DBU, GRID, LABEL_PURPOSE, LAYERS, METALS
from ..tomlfile import load
from ..limits import LimitsError, read_limits
from .rings import RingError, is_closed

STACK   = ("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
ENTRIES = ("met1", "met2", "met3", "met4", "met5")
SLACK   = 1e-9
KINDS   = ("gate", "capacitor")

# A net's current divides evenly among its pieces (merged polygons) on every
# metal from its entry layer down to met1. A piece below the entry layer that
# is fed from the layer above through m separate via clusters carries at most
# its share / m in any segment, while a piece on the entry layer is given no
# such credit. A piece is as wide as the short side of its equivalent
# rectangle. On every via layer the current divides evenly among the net's
# clusters and a cluster's share evenly among its cuts.
MODEL = (
    "model: a net's current divides evenly among its pieces on every metal from its entry layer down to met1",
    "model: a piece below the entry layer fed through m via clusters carries its share / m, the entry layer takes it all",
    "model: a piece's width is its equivalent rectangle's short side, P/4 - sqrt((P/4)^2 - A)",
    "model: on every via layer the current divides evenly among the net's clusters, and a cluster's among its cuts",
)


class GeometryError(Exception):
    """The check cannot read or judge something."""


# ---------------------------------------------------------------- configuration

@dataclass(frozen=True)
class Ring:
    name: str
    layers: tuple
    guards: tuple


@dataclass(frozen=True)
class Net:
    label: str
    layer: str
    average: float    # mA
    rms: float        # mA


@dataclass(frozen=True)
class Strap:
    label: str
    layer: str        # the metal of the top cell's own straps
    average: float    # mA through every strap
    rms: float
    via_average: float = None   # mA through every via group of the top cell on the net


@dataclass(frozen=True)
class Centroid:
    name: str
    kind: str         # gate or capacitor
    labels: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    gds: str
    rings: tuple
    nets: tuple
    centroids: tuple = ()
    straps: tuple = ()


@dataclass(frozen=True)
class Config:
    path: str
    limits: str
    cells: tuple


def _keys(entry, allowed, required, where):
    if not isinstance(entry, dict):
        raise GeometryError(f"{where} is not a table")
    unknown = sorted(set(entry) - set(allowed))
    if unknown:
        raise GeometryError(f"{where} has unknown keys {', '.join(unknown)}")
    missing = [key for key in required if key not in entry]
    if missing:
        raise GeometryError(f"{where} has no {', '.join(missing)}")


def _text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise GeometryError(f"{where} must be a non-empty string, not {value!r}")
    return value


def _layers(value, where):
    if not isinstance(value, list) or not value:
        raise GeometryError(f"{where} must be a list of layer names, not {value!r}")
    for name in value:
        if name not in LAYERS:
            raise GeometryError(f"{where} names unknown layer {name!r}")
    return tuple(value)


def _current(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise GeometryError(f"{where} must be a positive number of mA, not {value!r}")
    return float(value)


def read_config(path):
    """The check's configuration; a missing or garbled file raises GeometryError."""
    table = load(path, "configuration", GeometryError)
    _keys(table, ("limits", "cell"), ("limits", "cell"), f"configuration {path}")
    limits = _text(table["limits"], f"limits in {path}")
    if not isinstance(table["cell"], list) or not table["cell"]:
        raise GeometryError(f"configuration {path} lists no [[cell]]")

    cells, names = [], set()
    for number, entry in enumerate(table["cell"], 1):
        where = f"[[cell]] {number} of {path}"
        _keys(entry, ("name", "gds", "ring", "net", "centroid", "strap"), ("name", "gds"), where)
        name = _text(entry["name"], f"name of {where}")
        if name in names:
            raise GeometryError(f"cell {name} is listed twice in {path}")
        names.add(name)
        where = f"cell {name} of {path}"
        gds = _text(entry["gds"], f"gds of {where}")
        if not all(isinstance(entry.get(key, []), list) for key in ("ring", "net", "centroid", "strap")):
            raise GeometryError(f"rings, nets, centroids and straps of {where} must be arrays of tables")
        rings, nets = [], []
        for ring in entry.get("ring", []):
            _keys(ring, ("name", "layers", "guards"), ("name", "layers", "guards"), f"a ring of {where}")
            title = _text(ring["name"], f"a ring name of {where}")
            rings.append(Ring(title, _layers(ring["layers"], f"layers of ring {title} of {where}"),
                              _layers(ring["guards"], f"guards of ring {title} of {where}")))
        for net in entry.get("net", []):
            _keys(net, ("label", "layer", "average", "rms"), ("label", "layer", "average", "rms"), f"a net of {where}")
            label = _text(net["label"], f"a net label of {where}")
            if net["layer"] not in ENTRIES:
                raise GeometryError(f"net {label} of {where} enters at {net['layer']!r}, not one of {', '.join(ENTRIES)}")
            average = _current(net["average"], f"average of net {label} of {where}")
            rms = _current(net["rms"], f"rms of net {label} of {where}")
            if rms < average:
                raise GeometryError(f"net {label} of {where} has an rms current of {rms:g} mA, below its "
                                    f"average of {average:g} mA")
            nets.append(Net(label, net["layer"], average, rms))
        centroids = [_centroid(centroid, where) for centroid in entry.get("centroid", [])]
        straps = [_strap(strap, where) for strap in entry.get("strap", [])]
        if not rings and not nets and not centroids and not straps:
            raise GeometryError(f"{where} lists no ring, net, centroid or strap")
        cells.append(Cell(name, gds, tuple(rings), tuple(nets), tuple(centroids), tuple(straps)))
    return Config(str(path), limits, tuple(cells))


def _strap(entry, where):
    _keys(entry, ("label", "layer", "average", "rms", "via_average"), ("label", "layer", "average", "rms"),
          f"a strap of {where}")
    label = _text(entry["label"], f"a strap label of {where}")
    if entry["layer"] not in ENTRIES:
        raise GeometryError(f"strap {label} of {where} is on {entry['layer']!r}, not one of {', '.join(ENTRIES)}")
    average = _current(entry["average"], f"average of strap {label} of {where}")
    rms = _current(entry["rms"], f"rms of strap {label} of {where}")
    if rms < average:
        raise GeometryError(f"strap {label} of {where} has an rms current of {rms:g} mA, below its average of {average:g} mA")
    via = entry.get("via_average")
    via = None if via is None else _current(via, f"via_average of strap {label} of {where}")
    return Strap(label, entry["layer"], average, rms, via)


def _centroid(entry, where):
    _keys(entry, ("name", "kind", "labels"), ("name", "kind", "labels"), f"a centroid of {where}")
    title = _text(entry["name"], f"a centroid name of {where}")
    if entry["kind"] not in KINDS:
        raise GeometryError(f"centroid {title} of {where} has kind {entry['kind']!r}, not one of {', '.join(KINDS)}")
    labels = entry["labels"]
    if (not isinstance(labels, list) or len(labels) < 2 or len(set(map(str, labels))) != len(labels)
            or not all(isinstance(label, str) and label.strip() for label in labels)):
        raise GeometryError(f"labels of centroid {title} of {where} must be two or more different names, not {labels!r}")
    return Centroid(title, entry["kind"], tuple(labels))


# ---------------------------------------------------------------- results

@dataclass(frozen=True)
class Item:
    text: str
    status: str       # pass, FAIL or skipped


def _verdict(failed):
    return "FAIL" if failed else "pass"


# ---------------------------------------------------------------- GDS

def open_cell(path, name):
    if not Path(path).is_file():
        raise GeometryError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise GeometryError(f"GDS {path} cannot be read: {problem}") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise GeometryError(f"GDS {path} has a database unit of {layout.dbu:g} um, and the check reads {DBU:g} um only")
    cell = layout.cell(name)
    if cell is None:
        held = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "no cell"
        raise GeometryError(f"cell {name} is not in {path}, which holds {held}")
    return layout, cell


def layer_index(layout, path, name, purpose=None):
    number, datatype = LAYERS[name]
    datatype = datatype if purpose is None else purpose
    index = layout.find_layer(number, datatype)
    if index is None:
        raise GeometryError(f"layer {name} ({number}/{datatype}) is not in {path}")
    return index


def _region(layout, cell, path, names):
    found = None
    for name in names:
        region = db.Region(cell.begin_shapes_rec(layer_index(layout, path, name))).merged()
        found = region if found is None else found & region
    return found


def _where(box):
    centre = box.center()
    return f"({centre.x * DBU:.2f}, {centre.y * DBU:.2f})"


# ---------------------------------------------------------------- rings

def check_rings(cell, layout, top, path):
    items = []
    for ring in cell.rings:
        shape = _region(layout, top, path, ring.layers)
        inside = _region(layout, top, path, ring.guards)
        try:
            closed = is_closed(shape, inside)
        except RingError as problem:
            raise GeometryError(f"ring {ring.name} of cell {cell.name} in {path} cannot be judged: {problem}") from None
        text = (f"{cell.name}  ring {ring.name} ({' and '.join(ring.layers)}) around "
                f"{' and '.join(ring.guards)} {'is closed' if closed else 'is open'}")
        items.append(Item(text, _verdict(not closed)))
    return items


# ---------------------------------------------------------------- connectivity

def extract(layout, top, path, entry, lowest=None):
    """The cell's nets over li to met5; every layer from lowest (li) to the entry layer must be in the GDS."""
    highest = STACK.index(entry)
    least = STACK.index(lowest or STACK[0])
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for position, name in enumerate(STACK):
        number, datatype = LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            if least <= position <= highest:
                raise GeometryError(f"layer {name} ({number}/{datatype}) is not in {path}")
            continue
        layers[name] = l2n.make_layer(index, name)
    for lower, upper in zip(STACK, STACK[1:]):
        if lower in layers:
            l2n.connect(layers[lower])
            if upper in layers:
                l2n.connect(layers[lower], layers[upper])
    if "met5" in layers:
        l2n.connect(layers["met5"])
    l2n.extract_netlist()
    return l2n, layers


def find_net(l2n, layers, layout, top, path, cell, net):
    """{key: net} of every net that carries the label on its entry metal."""
    number = LAYERS[net.layer][0]
    index = layout.find_layer(number, LABEL_PURPOSE)
    if index is None:
        raise GeometryError(f"label {net.label} is not in cell {cell} of {path}, "
                            f"which has no {net.layer} labels ({number}/{LABEL_PURPOSE})")
    found = {}
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text_string == net.label:
            point = shape.text.transformed(shapes.trans()).position()
            probed = l2n.probe_net(layers[net.layer], point)
            if probed is None:
                raise GeometryError(f"label {net.label} of cell {cell} at ({point.x * DBU:.3f}, {point.y * DBU:.3f}) "
                                    f"in {path} is not on a {net.layer} shape")
            found[(probed.circuit().name, probed.cluster_id)] = probed
        shapes.next()
    if not found:
        raise GeometryError(f"label {net.label} is not on {net.layer} in cell {cell} of {path}")
    return found


def net_region(l2n, layers, nets, layer):
    region = db.Region()
    if layer in layers:
        for net in nets:
            region += l2n.shapes_of_net(net, layers[layer], True)
    return region.merged()


# ---------------------------------------------------------------- pieces and clusters

def width(polygon):
    """Short side in um of the rectangle with the polygon's area and perimeter."""
    area = polygon.area() * DBU * DBU
    quarter = polygon.perimeter() * DBU / 4
    # Shapes squarer than a square have no such rectangle; they are taken as a square.
    return quarter - math.sqrt(max(quarter * quarter - area, 0.0))


def clusters(cuts, via):
    """Lists of cut boxes, grouped where cuts are closer than the via spacing plus a grid step."""
    reach = round((CUTS[via]["space"] + GRID) / DBU)
    boxes = [polygon.bbox() for polygon in cuts.each()]
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def buckets(box):
        for x in range(box.left // reach, box.right // reach + 1):
            for y in range(box.bottom // reach, box.top // reach + 1):
                yield x, y

    placed = defaultdict(list)
    for index, box in enumerate(boxes):
        for key in buckets(box.enlarged(reach, reach)):
            for other in placed[key]:
                near = boxes[other]
                dx = max(0, near.left - box.right, box.left - near.right)
                dy = max(0, near.bottom - box.top, box.bottom - near.top)
                if dx * dx + dy * dy < reach * reach:
                    parent[root(other)] = root(index)
        for key in buckets(box):
            placed[key].append(index)

    groups = defaultdict(list)
    for index, box in enumerate(boxes):
        groups[root(index)].append(box)
    return list(groups.values())


def _key(box):
    return box.left, box.bottom, box.right, box.top


def feeding(piece, cuts, owner):
    """Number of clusters with a cut on the piece."""
    touching = cuts.interacting(db.Region(piece))
    return len({owner[_key(polygon.bbox())] for polygon in touching.each()})


# ---------------------------------------------------------------- nets

def check_net(cell, net, l2n, layers, found, limits):
    items = []
    entry = STACK.index(net.layer)
    vias = [name for name in STACK[1:entry] if name in CUTS]
    metals = [name for name in STACK[2:entry + 1] if name not in CUTS]
    name = f"{cell}  net {net.label}"

    grouped = {}
    for via in vias:
        cuts = net_region(l2n, layers, found.values(), via)
        grouped[via] = (cuts, clusters(cuts, via))

    for metal in reversed(metals):
        pieces = list(net_region(l2n, layers, found.values(), metal).each())
        if not pieces:
            items.append(Item(f"{name} {metal}  has no shape below its entry at {net.layer}", "FAIL"))
            continue
        limit = limits.metals[metal]
        share_average, share_rms = net.average / len(pieces), net.rms / len(pieces)
        entering = metal == net.layer
        if not entering:
            cuts, groups = grouped[STACK[STACK.index(metal) + 1]]
            owner = {_key(box): number for number, group in enumerate(groups) for box in group}
        worst = None
        for piece in pieces:
            # a piece with no cut from above is given its whole share
            fed = 1 if entering else max(1, feeding(piece, cuts, owner))
            across = width(piece)
            average = share_average / fed / across
            rms = share_rms / fed / across
            ratio = max(average / limit.average, rms / limit.rms)
            if worst is None or ratio > worst[0]:
                worst = (ratio, piece, fed, across, average, rms)
        _, piece, fed, across, average, rms = worst
        failed = average > limit.average * (1 + SLACK) or rms > limit.rms * (1 + SLACK)
        feed = "entry layer, no credit" if entering else f"fed by {fed} cluster{'s' * (fed != 1)}"
        text = (f"{name} {metal}  {len(pieces)} piece{'s' * (len(pieces) != 1)}, worst {across:.3f} um wide at "
                f"{_where(piece.bbox())}, {feed}, carries {share_average / fed:.4g} mA average and "
                f"{share_rms / fed:.4g} mA rms: {average:.4g} mA/um average (limit {limit.average:g}), "
                f"{rms:.4g} mA/um rms (limit {limit.rms:g})")
        items.append(Item(text, _verdict(failed)))

    for via in reversed(vias):
        _, groups = grouped[via]
        if not groups:
            items.append(Item(f"{name} {via}  has no cut below its entry at {net.layer}", "FAIL"))
            continue
        limit = limits.vias[via]
        group = min(groups, key=len)
        per_cut = net.average / len(groups) / len(group)
        box = db.Box()
        for cut in group:
            box += cut
        text = (f"{name} {via}  {len(groups)} cluster{'s' * (len(groups) != 1)}, worst {len(group)} "
                f"cut{'s' * (len(group) != 1)} at {_where(box)}: {per_cut:.4g} mA average per cut "
                f"(limit {limit.average:g})")
        items.append(Item(text, _verdict(per_cut > limit.average * (1 + SLACK))))
    return items


# ---------------------------------------------------------------- top-level straps

# A strap item judges only the top cell's own shapes on the labelled net,
# those drawn over and between the cells. Each strap of the net carries the
# whole current, because top-level straps are in series with the cells' buses,
# and each via group of the net carries via_average.

def check_straps(cell, layout, top, path, limits):
    items = []
    if not cell.straps:
        return items
    highest = max(cell.straps, key=lambda strap: STACK.index(strap.layer)).layer
    l2n, layers = extract(layout, top, path, highest, lowest=highest)
    for strap in cell.straps:
        found = find_net(l2n, layers, layout, top, path, cell.name, Net(strap.label, strap.layer, strap.average, strap.rms))
        name = f"{cell.name}  strap {strap.label}"
        for layer in [strap.layer] + ([via for via in STACK if via in CUTS and via != "licon"]
                                      if strap.via_average is not None else []):
            index = layout.find_layer(*LAYERS[layer])
            own = db.Region() if index is None else db.Region(top.shapes(index)).merged()
            mine = own & net_region(l2n, layers, found.values(), layer) if layer in layers else db.Region()
            if layer == strap.layer:
                pieces = list(mine.merged().each())
                if not pieces:
                    items.append(Item(f"{name} {layer}  the top cell has no {layer} on the net", "FAIL"))
                    continue
                limit = limits.metals[layer]
                worst = min(pieces, key=width)
                across = width(worst)
                average, rms = strap.average / across, strap.rms / across
                failed = average > limit.average * (1 + SLACK) or rms > limit.rms * (1 + SLACK)
                items.append(Item(f"{name} {layer}  {len(pieces)} top-level piece{'s' * (len(pieces) != 1)}, narrowest "
                                  f"{across:.3f} um wide at {_where(worst.bbox())}, carries {strap.average:.4g} mA average "
                                  f"and {strap.rms:.4g} mA rms: {average:.4g} mA/um average (limit {limit.average:g}), "
                                  f"{rms:.4g} mA/um rms (limit {limit.rms:g})", _verdict(failed)))
                continue
            groups = clusters(mine, layer)
            if not groups:
                continue
            limit = limits.vias[layer]
            group = min(groups, key=len)
            per_cut = strap.via_average / len(group)
            box = db.Box()
            for cut in group:
                box += cut
            items.append(Item(f"{name} {layer}  {len(groups)} top-level group{'s' * (len(groups) != 1)}, worst "
                              f"{len(group)} cut{'s' * (len(group) != 1)} at {_where(box)}: {per_cut:.4g} mA average "
                              f"per cut (limit {limit.average:g})", _verdict(per_cut > limit.average * (1 + SLACK))))
    return items


# ---------------------------------------------------------------- centroids

# A gate (poly over diff) belongs to a label when the diffusion on either side
# of it is on the label's net, so a finger is found by its drain and a dummy,
# with neither side on a listed net, is left out. A capacitor (capm) belongs
# to the net of its top plate, traced through via3 inside capm to met4.
# Labels may sit on any metal from li to met5.

def _optional(l2n, layout, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    return None if index is None else l2n.make_layer(index, name)


def _needed(l2n, layout, path, name):
    layer = _optional(l2n, layout, name)
    if layer is None:
        number, datatype = LAYERS[name]
        raise GeometryError(f"layer {name} ({number}/{datatype}) is not in {path}")
    return layer


def device_nets(layout, top, path, kind):
    """(l2n, {metal: layer}, layer whose net shapes are the devices, the devices as a flat region)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: _optional(l2n, layout, name) for name in STACK}
    joins = list(zip(STACK, STACK[1:]))

    if kind == "gate":
        diff, poly = _needed(l2n, layout, path, "diff"), _needed(l2n, layout, path, "poly")
        sides = diff - poly
        l2n.register(sides, "source_drain")
        licon = _optional(l2n, layout, "licon")
        layers["source_drain"], layers["licon"] = sides, licon
        joins = [("source_drain", "licon"), ("licon", "li")] + joins
        flat = [db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[name]))) for name in ("diff", "poly")]
        devices, owner = (flat[0] & flat[1]).merged(), sides
    else:
        capm, via3 = _needed(l2n, layout, path, "capm"), layers["via3"]
        if via3 is None:
            raise GeometryError(f"layer via3 ({LAYERS['via3'][0]}/{LAYERS['via3'][1]}) is not in {path}")
        # via3 on capm reaches the top plate, elsewhere it joins met4 to met3
        into_plate, beside = via3 & capm, via3 - capm
        l2n.register(into_plate, "via3_capm")
        l2n.register(beside, "via3_met3")
        layers.update({"capm": capm, "via3": beside, "via3_capm": into_plate})
        joins += [("capm", "via3_capm"), ("via3_capm", "met4")]
        devices, owner = None, capm

    for name, layer in layers.items():
        if layer is not None:
            l2n.connect(layer)
    for lower, upper in joins:
        if layers.get(lower) is not None and layers.get(upper) is not None:
            l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers, owner, devices


def label_nets(l2n, layers, layout, top, path, cell, label):
    """The nets that carry the label on any metal."""
    found = {}
    for metal in METALS:
        index = layout.find_layer(LAYERS[metal][0], LABEL_PURPOSE)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == label:
                point = shape.text.transformed(shapes.trans()).position()
                probed = None if layers.get(metal) is None else l2n.probe_net(layers[metal], point)
                if probed is None:
                    raise GeometryError(f"label {label} of cell {cell} at ({point.x * DBU:.3f}, {point.y * DBU:.3f}) "
                                        f"in {path} is not on a {metal} shape")
                found[(probed.circuit().name, probed.cluster_id)] = probed
            shapes.next()
    if not found:
        raise GeometryError(f"label {label} is not in cell {cell} of {path}")
    return list(found.values())


def moments(region):
    """(area, x, y) in um^2 and um: the area and its centroid."""
    area = first_x = first_y = 0
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for points in contours:
            for here, there in zip(points, points[1:] + points[:1]):
                cross = here.x * there.y - there.x * here.y
                area += cross
                first_x += (here.x + there.x) * cross
                first_y += (here.y + there.y) * cross
    if area == 0:
        return 0.0, math.nan, math.nan
    return abs(area) / 2 * DBU * DBU, first_x / (3 * area) * DBU, first_y / (3 * area) * DBU


def check_centroids(cell, layout, top, path):
    items = []
    for centroid in cell.centroids:
        l2n, layers, owner, devices = device_nets(layout, top, path, centroid.kind)
        found = {}
        for label in centroid.labels:
            shapes = db.Region()
            for net in label_nets(l2n, layers, layout, top, path, cell.name, label):
                shapes += l2n.shapes_of_net(net, owner, True)
            region = devices.interacting(shapes) if centroid.kind == "gate" else shapes.merged()
            if region.is_empty():
                raise GeometryError(f"label {label} of cell {cell.name} in {path} has no {centroid.kind} on its net")
            found[label] = region
        for position, first in enumerate(centroid.labels):
            for second in centroid.labels[position + 1:]:
                shared = found[first] & found[second]
                if not shared.is_empty():
                    raise GeometryError(f"a {centroid.kind} at {_where(shared.bbox())} of cell {cell.name} in {path} "
                                        f"belongs to both {first} and {second}")

        centres = {label: moments(region) for label, region in found.items()}
        worst = (0.0, centroid.labels[0], centroid.labels[1])
        for position, first in enumerate(centroid.labels):
            for second in centroid.labels[position + 1:]:
                offset = math.dist(centres[first][1:], centres[second][1:])
                if offset > worst[0]:
                    worst = (offset, first, second)
        offset, first, second = worst
        where = ", ".join(f"{label} {len(list(found[label].each()))} of {area:.4g} um2 at ({x:.4f}, {y:.4f})"
                          for label, (area, x, y) in centres.items())
        text = (f"{cell.name}  centroid {centroid.name}  {centroid.kind}s {where}: largest offset {offset:.4f} um, "
                f"{first} to {second} (limit {GRID:g} um)")
        items.append(Item(text, _verdict(offset > GRID * (1 + SLACK))))
    return items


# ---------------------------------------------------------------- cells

def check_cell(cell, limits, gds=None):
    """The items of one cell, read from gds or the configured GDS; an unreadable input raises GeometryError."""
    path = gds or cell.gds
    layout, top = open_cell(path, cell.name)
    items = check_rings(cell, layout, top, path)
    items += check_centroids(cell, layout, top, path)
    items += check_straps(cell, layout, top, path, limits)
    unstated = " and ".join(limits.unstated)
    items.append(Item(f"{cell.name}  {unstated} not checked, {limits.path} states no limit for them", "skipped"))
    if not cell.nets:
        return items

    highest = max(cell.nets, key=lambda net: STACK.index(net.layer)).layer
    l2n, layers = extract(layout, top, path, highest)
    found = {net.label: find_net(l2n, layers, layout, top, path, cell.name, net) for net in cell.nets}
    labels = list(found)
    for position, first in enumerate(labels):
        for second in labels[position + 1:]:
            if set(found[first]) & set(found[second]):
                items.append(Item(f"{cell.name}  net {first} and net {second} are one net", "FAIL"))
    for net in cell.nets:
        items += check_net(cell.name, net, l2n, layers, found[net.label], limits)
    return items


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.checks.geometry",
                                     description="Check guard-ring closure, metal current density, via counts and "
                                                 "common centroids of built cells from their GDS.")
    parser.add_argument("config", help="cells, rings and net currents (cells/geometry.toml)")
    parser.add_argument("--cell", help="check only this cell of the configuration")
    parser.add_argument("--gds", help="read the cell from this GDS instead of the configured one")
    options = parser.parse_args(argv)
    try:
        if options.gds and not options.cell:
            raise GeometryError("--gds needs --cell, to say which cell of the configuration it holds")
        config = read_config(options.config)
        try:
            limits = read_limits(config.limits)
        except LimitsError as problem:
            raise GeometryError(str(problem)) from None
        cells = config.cells
        if options.cell:
            cells = [cell for cell in cells if cell.name == options.cell]
            if not cells:
                raise GeometryError(f"cell {options.cell} is not in {config.path}")
        items = []
        for cell in cells:
            items += check_cell(cell, limits, options.gds)
    except GeometryError as problem:
        print(f"geometry: {problem}", file=sys.stderr)
        return 2
    except RuntimeError as problem:
        print(f"geometry: klayout could not finish: {problem}", file=sys.stderr)
        return 2

    # nothing is printed before every cell has been read
    for line in MODEL:
        print(line)
    print(f"limits: {limits.path} at {limits.temperature:g} C")
    for item in items:
        print(item.text if item.status == "skipped" else f"{item.text}  {item.status}")
    judged = [item for item in items if item.status != "skipped"]
    failures = sum(item.status == "FAIL" for item in judged)
    print(f"failures: {failures} of {len(judged)} items")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
