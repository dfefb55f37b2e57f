# ============================================================================
# spice.py     ngspice runner and output parsers
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .tomlfile import load

ROOT = Path(__file__).resolve().parent.parent
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpiceError(Exception):
    pass


# ---------------------------------------------------------------- corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()


def read_corners(path):
    """{name: Corner} from the [[corner]] tables of a limits file."""
    table = load(path, "limits file", SpiceError)
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                            tuple(sorted(entry.get("params", {}).items())))
        except (KeyError, TypeError, ValueError) as problem:
            raise SpiceError(f"a [[corner]] of {path} is incomplete or garbled: {problem!r}") from None
        if corner.process not in PROCESSES:
            raise SpiceError(f"corner {corner.name} of {path} has unknown process '{corner.process}'")
        corners[corner.name] = corner
    if not corners:
        raise SpiceError(f"limits file {path} holds no [[corner]]")
    return corners


def chosen_corners(path, names):
    """The named corners of a limits file, in the given order; a name the file lacks fails."""
    corners = read_corners(path)
    missing = [name for name in names if name not in corners]
    if missing:
        raise SpiceError(f"{path} has no corner {', '.join(missing)}")
    return [corners[name] for name in names]


def header(corner, seed=None, options=""):
    """Models, options, temperature and the corner's parameters. A seed draws one mismatch sample."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = Path(pdk) / MODELS
    if not library.is_file():
        raise SpiceError(f"the kit's model library {library} is missing")
    section = corner.process + ("_mm" if seed is not None else "")
    lines = [f'.lib "{library}" {section}',
             f".option seed={seed or 1} {options}".rstrip(),
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in corner.params]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- one run

@dataclass
class Run:
    folder: Path
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    cpu_s: float = math.nan
    transient_s: float = math.nan
    equations: int = 0
    timepoints: int = 0

    @property
    def setup_s(self):
        return self.cpu_s - self.transient_s


def compose(deck, corner, cells=(), seed=None, options="", lines=()):
    """The deck as run: its title, the header, the cell netlists, the given lines, then its body.

    A deck of bench-only elements runs with corner None and loads no kit models."""
    text = Path(deck).read_text().splitlines()
    if not text or not text[0].startswith("*"):
        raise SpiceError(f"deck {deck} has no title line")
    title = text[0]

    # signoff reads $ROOT in a deck as the project's root, so the same deck runs under both
    body = [line.replace("$ROOT", str(ROOT)) for line in text[1:] if line.strip().lower() != ".end"]
    includes = []
    for path in cells:
        if not Path(path).is_file():
            raise SpiceError(f"cell netlist {path} is missing")
        includes.append(f'.include "{Path(path).resolve()}"')
    if corner is None:
        head = f".option seed={seed or 1} {options}".rstrip()
    else:
        head = header(corner, seed, options).rstrip()
    return "\n".join([title, head, *includes, *lines, *body, ".end"]) + "\n"


def run(deck, folder, corner, cells=(), seed=None, options="", lines=()):
    """Run a deck at a corner in its own folder, on one thread. Any ngspice error raises SpiceError."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(compose(deck, corner, cells, seed, options, lines))
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise SpiceError(f"ngspice exited with {code} in {folder}")
    result = parse((folder / "run.log").read_text(errors="replace"), folder)
    result.cpu_s = usage.ru_utime + usage.ru_stime
    return result


# ---------------------------------------------------------------- parsers

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
NOTE = re.compile(r"^\s*note:\s*(.*\S)")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|"
                   r"unable to open|could not find a valid modelname|undefined parameter|"
                   r"too (few|many) parameters for subcircuit|measure\s+\S+\s+failed|\bmeas\w*\b.*\bfailed\b",
                   re.I)
USAGE = {
    "transient_s": re.compile(r"^Transient analysis time = (\S+)", re.M),
    "equations": re.compile(r"^Circuit Equations = (\d+)", re.M),
    "timepoints": re.compile(r"^Transient timepoints = (\d+)", re.M),
}


def figure_value(text):
    """A printed figure as a float; a value that is no finite number raises SpiceError."""
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"'{text}' is not a finite number")
    return value


def parse(text, folder=Path(".")):
    """Figures ('name = number' lines), notes and ngspice's own usage figures from a run's log."""
    problems = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if problems:
        raise SpiceError(f"ngspice reported errors in {folder}: {'; '.join(problems[:3])}")
    result = Run(Path(folder))
    for line in text.splitlines():
        note = NOTE.match(line)
        if note:
            result.notes.append(note[1])
            continue
        match = FIGURE.match(line)
        if match:
            if match[1] in result.figures:
                raise SpiceError(f"figure {match[1]} is printed twice in {folder}")
            result.figures[match[1]] = figure_value(match[2])
    for name, pattern in USAGE.items():
        found = pattern.search(text)
        if found is None:
            raise SpiceError(f"the log in {folder} has no '{pattern.pattern[1:].split(' =')[0]}' line; "
                             "the deck must end with 'rusage all'")
        setattr(result, name, (int if name != "transient_s" else float)(found[1]))
    return result
