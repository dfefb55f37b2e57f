# ============================================================================
# breakdown.py     path resistance of the switch cells by layer
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from . import spice
from .layout.switch import CELLS
from .layout.tech import LABEL_PURPOSE, LAYERS
from .resistance import DECK, FIGURES, LIMITS, ResistanceError, measure, read_figures

KIT_MAGIC = Path("sky130A/libs.tech/magic")
STEP      = 1.1           # scale of one layer's resistance
IDEAL     = 1             # mohm per square of a metal taken as ideal
RADIUS    = 5.0           # um around a port label
UNIT      = 0.005         # um per unit of Magic's extraction files

# The lines of the kit's Magic extraction style that set each layer's sheet
# or contact resistance, in mohm.
GROUPS = {
    "diffusion": (r"resist \(\*mvndiff,mvnsd\)/active", r"resist \(\*mvpdiff,\*mvpsd\)/active"),
    "licon":     (r"contact mvndc,mvnsc,mvndic", r"contact mvpdc,mvpsc,mvpdic"),
    "li":        (r"resist \(allli\)/locali",),
    "mcon":      (r"contact mcon",),
    "met1":      (r"resist \(allm1\)/metal1",),
    "via1":      (r"contact m2c",),
    "met2":      (r"resist \(allm2\)/metal2",),
    "via2":      (r"contact m3c",),
    "met3":      (r"resist \(allm3\)/metal3",),
    "via3":      (r"contact via3",),
    "met4":      (r"resist \(allm4\)/metal4",),
    "via4":      (r"contact via4",),
    "met5":      (r"resist \(allm5\)/metal5",),
}

# The commands of signoff's full rc extraction.
SCRIPT = """crashbackups stop
drc off
gds read "{gds}"
load "{top}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {top}.spice
quit -noprompt
"""


class BreakdownError(Exception):
    pass


# ---------------------------------------------------------------- technology

def scaled(text, group, factor):
    """The Magic technology text with one group's resistances times factor, and the factor as rounded.

    Magic reads these values as whole mohm, so each is rounded to an integer."""
    if group not in GROUPS:
        raise BreakdownError(f"unknown layer group {group!r}; the groups are {', '.join(GROUPS)}")
    applied = []

    def change(match):
        value = int(match[2])
        new = max(1, round(value * factor)) if factor != "ideal" else IDEAL
        applied.append(new / value)
        return f"{match[1]}{new}"

    for pattern in GROUPS[group]:
        text, count = re.subn(rf"^(\s*{pattern}\s+)(\d+)\b", change, text, flags=re.M)
        if not count:
            raise BreakdownError(f"the technology has no line '{pattern}' for {group}")
    return text, applied[0]


def shadow_kit(folder, text):
    """A PDK_ROOT whose Magic files are the kit's, but for the technology text given."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BreakdownError("PDK_ROOT is not set")
    source = Path(kit) / KIT_MAGIC
    if not (source / "sky130A.tech").is_file():
        raise BreakdownError(f"the kit's Magic technology {source / 'sky130A.tech'} is missing")
    folder = Path(folder).resolve()
    target = folder / "kit" / KIT_MAGIC
    target.mkdir(parents=True, exist_ok=True)
    for item in source.iterdir():
        if item.name != "sky130A.tech" and not (target / item.name).exists():
            (target / item.name).symlink_to(item)
    (target / "sky130A.tech").write_text(text)
    return folder / "kit"


def kit_tech():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BreakdownError("PDK_ROOT is not set")
    path = Path(kit) / KIT_MAGIC / "sky130A.tech"
    if not path.is_file():
        raise BreakdownError(f"the kit's Magic technology {path} is missing")
    return path.read_text()


# ---------------------------------------------------------------- extraction

def labels(gds, cell):
    """{name: (x, y, metal)} of the port labels in the cell's own GDS, in um."""
    if not Path(gds).is_file():
        raise BreakdownError(f"GDS {gds} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise BreakdownError(f"cell {cell} is not in {gds}")
    found = {}
    for name in ("met1", "met2", "met3", "met4", "met5"):
        index = layout.find_layer(LAYERS[name][0], LABEL_PURPOSE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y, name)
    missing = [port for port in CELLS[cell]["ports"] if port not in found]
    if missing:
        raise BreakdownError(f"{gds} has no label for {', '.join(missing)}")
    return found


def ports(ext):
    """{name: (x, y, metal)} of the ports in a Magic .ext file, at the middle of each port's box in um."""
    found = {}
    for line in Path(ext).read_text().splitlines():
        if line.startswith("port "):
            words = line.split()
            left, bottom, right, top = (int(word) * UNIT for word in words[3:7])
            metal = re.sub(r"^m(\d)$", r"met\1", words[7])
            found[words[1].strip('"')] = ((left + right) / 2, (bottom + top) / 2, metal)
    return found


def extract(flat, cell, own, folder, kit):
    """Magic's full rc netlist of a flat GDS, wrapped as the cell with its own port names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = db.Layout()
    top.read(str(flat))
    name = top.top_cell().name
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=Path(flat).resolve(), top=name))
    rcfile = kit / KIT_MAGIC / "sky130A.magicrc"
    with open(folder / "extract.log", "w") as log:
        status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=folder,
                                env=os.environ | {"PDK_ROOT": str(kit)}, stdout=log, stderr=subprocess.STDOUT)
    netlist = folder / f"{name}.spice"
    if status.returncode != 0 or not netlist.is_file():
        raise BreakdownError(f"Magic did not extract {flat}; see {folder / 'extract.log'}")

    # the flat GDS may name its labels anew, so ports are matched by metal and place
    names = {}
    for port, (x, y, metal) in ports(folder / f"{name}.ext").items():
        same = [label for label in own if own[label][2] == metal and math.dist(own[label][:2], (x, y)) < 0.01]
        if len(same) != 1:
            raise BreakdownError(f"port {port} of {flat} at ({x:.3f}, {y:.3f}) on {metal} is on no label of {cell}")
        names[port] = same[0]
    text = netlist.read_text()
    header = re.search(rf"^\.subckt {re.escape(name)} (.*)$", text, re.M)
    if header is None:
        raise BreakdownError(f"{netlist} holds no .subckt {name}")
    order = header[1].split()
    if sorted(names[port] for port in order) != sorted(CELLS[cell]["ports"]):
        raise BreakdownError(f"the ports of {netlist} are {', '.join(order)}, not those of {cell}")
    text = text.replace(header[0], f".subckt magic_{cell} {' '.join(order)}", 1)
    text += (f"\n.subckt {cell} {' '.join(CELLS[cell]['ports'])}\n"
             f"x1 {' '.join(names[port] for port in order)} magic_{cell}\n.ends\n")
    wrapped = folder / f"{cell}.spice"
    wrapped.write_text(text)
    return wrapped, {names[port]: port for port in order}


def path_resistance(flats, own, folder, text, corner):
    """{figure: ohm} of the deck on Magic's rc netlists of both cells, with the technology text given."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    kit = shadow_kit(folder, text)
    netlists = [extract(flats[cell], cell, own[cell], folder / cell, kit)[0] for cell in CELLS]
    try:
        return measure(netlists, corner, folder / "run")
    except ResistanceError as problem:
        raise BreakdownError(str(problem)) from None


# ---------------------------------------------------------------- shares

def shares(base, scaled_figures, factors):
    """{group: {figure: ohm}}: each layer's share, the change of the figure over the change of its resistance."""
    found = {}
    for group, figures in scaled_figures.items():
        step = factors[group] - 1
        if step <= 0:
            raise BreakdownError(f"the resistance of {group} was not raised (factor {factors[group]:g})")
        found[group] = {name: (figures[name] - base[name]) / step for name in base}
    return found


# ---------------------------------------------------------------- near the labels

def near_labels(folder, flats, own, corner, radius=RADIUS):
    """{figure: ohm} dissipated within radius of the D and S labels, over the port current squared."""
    folder = Path(folder)
    deck = folder / "deck.sp"
    text = DECK.read_text().replace("rusage all", "set filetype=ascii\nwrite voltages.raw all\nrusage all")
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    netlists = {cell: folder / cell / f"{cell}.spice" for cell in CELLS}
    try:
        corners = spice.read_corners(LIMITS)
        result = spice.run(deck, folder / "run", corners[corner], cells=list(netlists.values()), options="klu")
    except (spice.SpiceError, KeyError) as problem:
        raise BreakdownError(f"the deck with node voltages did not run: {problem}") from None
    volts = read_raw(folder / "run" / "voltages.raw")
    instance = {"switch_n": "xn", "switch_p": "xp"}
    drive = {"switch_n": {"D": "dn", "S": "0"}, "switch_p": {"D": "dp", "S": "vdd"}}
    found = {}
    for cell, figure in FIGURES.items():
        current = 0.1 / result.figures[figure]
        text = netlists[cell].read_text()
        magic = re.search(rf"^\.subckt magic_{cell} (.*)$", text, re.M)[1].split()
        mine = re.search(rf"^x1 (.*) magic_{cell}$", text, re.M)[1].split()
        inside = dict(zip(mine, magic))
        flat = next(Path(folder / cell).glob("*.res.ext"))
        places = {}
        for line in flat.read_text().splitlines():
            if line.startswith("rnode"):
                words = line.split()
                places[words[1].strip('"')] = (int(words[4]) * UNIT, int(words[5]) * UNIT)
        total = 0.0
        for port in ("D", "S"):
            centre, name = own[cell][port][:2], inside[port]

            def voltage(end):
                if end == name:
                    return 0.0 if drive[cell][port] == "0" else volts[f"v({drive[cell][port]})"]
                return volts[f"v({instance[cell]}.x1.{end})".lower()]

            for line in text.splitlines():
                words = line.split()
                if not line.startswith("R") or len(words) < 4:
                    continue
                first, second = words[1], words[2]
                if first.split(".")[0] != name or second.split(".")[0] != name:
                    continue
                if first not in places or second not in places:
                    continue
                if max(math.dist(places[end], centre) for end in (first, second)) <= radius:
                    total += (voltage(first) - voltage(second)) ** 2 / float(words[3])
        found[figure] = total / current ** 2
    return found


def read_raw(path):
    """{name: value} of an ascii ngspice raw file of one point."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except ValueError:
        raise BreakdownError(f"{path} is not an ascii raw file") from None
    names = [line.split()[1] for line in lines[start:stop]]
    values = " ".join(lines[stop + 1:]).split()[1:]
    if len(values) != len(names):
        raise BreakdownError(f"{path} holds {len(values)} values for {len(names)} variables")
    return dict(zip(names, map(float, values)))


# ---------------------------------------------------------------- command line

def write_table(path, rows, command):
    lines = [f"# generated by {command}", "# ohm of the added path resistance"]
    for section, figures in rows:
        lines.append(f"\n[{section}]")
        lines += [f"{name:<17} = {value:.6g}" for name, value in figures.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.breakdown",
                                     description="Share of each layer and of the port labels in the switch cells' "
                                                 "added path resistance.")
    parser.add_argument("--signoff", default="build/signoff/full_rc/cells",
                        help="signoff's full rc folder, which holds CELL/rc/flat.gds")
    parser.add_argument("--gds", default="build/gds", help="the cells' own GDS, for the port names")
    parser.add_argument("--schematic", default="build/merged/schematic_on.toml",
                        help="figure table of the schematic netlists")
    parser.add_argument("--folder", default="build/breakdown", help="run folder, emptied first")
    parser.add_argument("--out", default="build/breakdown/path.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--groups", nargs="+", choices=list(GROUPS), default=list(GROUPS),
                        help="layer groups to raise (default: all); the sum of the shares covers only these")
    options = parser.parse_args(argv)
    command = "python -m gainbridge.breakdown " + " ".join(argv if argv is not None else sys.argv[1:])
    folder = Path(options.folder)
    try:
        schematic = read_figures(options.schematic)
        flats, own = {}, {}
        for cell in CELLS:
            flats[cell] = Path(options.signoff) / cell / "rc" / "flat.gds"
            if not flats[cell].is_file():
                raise BreakdownError(f"{flats[cell]} is missing; run make first")
            own[cell] = labels(Path(options.gds) / f"{cell}.gds", cell)
        if folder.exists():
            shutil.rmtree(folder)
        text = kit_tech()

        groups = [group for group in GROUPS if group in options.groups]
        runs = {"base": (text, 1.0)}
        for group in groups:
            runs[group] = scaled(text, group, STEP)
        tops = {own[cell]["D"][2] for cell in CELLS} | {own[cell]["S"][2] for cell in CELLS}
        if len(tops) != 1:
            raise BreakdownError(f"the D and S labels of the cells lie on {', '.join(sorted(tops))}, not on one metal")
        top_metal = tops.pop()
        runs["ideal"] = scaled(text, top_metal, "ideal")
        with ThreadPoolExecutor(max(1, options.jobs)) as pool:
            futures = {name: pool.submit(path_resistance, flats, own, folder / name, tech, options.corner)
                       for name, (tech, _) in runs.items()}
            figures = {name: future.result() for name, future in futures.items()}
        near = near_labels(folder / "base", flats, own, options.corner)
    except (BreakdownError, ResistanceError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    base = figures["base"]
    added = {name: base[name] - schematic[name] for name in base}
    layers = shares(base, {group: figures[group] for group in groups}, {group: runs[group][1] for group in groups})
    top = {name: base[name] - figures["ideal"][name] for name in base}
    total = {name: sum(layers[group][name] for group in groups) for name in base}
    along = {name: figures["ideal"][name] - schematic[name] for name in base}
    rows = [("added", added)] + [(f"layer.{group}", layers[group]) for group in groups]
    rows += [("layer_sum", total), (f"{top_metal}_ideal", top), (f"added_{top_metal}_ideal", along),
             (f"within_{RADIUS:g}_um_of_labels", near)]
    write_table(options.out, rows, command)

    print(f"{'mohm':<24}" + "".join(f"{cell:>10}" for cell in FIGURES))
    for section, values in rows:
        print(f"{section:<24}" + "".join(f"{1e3 * values[figure]:>10.2f}" for figure in FIGURES.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
