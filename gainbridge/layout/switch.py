# ============================================================================
# switch.py     power switch cells, layout and schematic from one file
# ============================================================================

import math
import sys
from dataclasses import replace

from .draw import Canvas, LayoutError
from .mos import MosArray
from .rings import collector_ring, tap_ring, well
from .tech import GRID
from .views import Generator, entry_values, finish, read_table, ring_label

CELLS = {
    "switch_n": {"polarity": "n", "ports": ["D", "G", "S", "VSS", "VDD"]},
    "switch_p": {"polarity": "p", "ports": ["D", "G", "S", "VDD"]},
}
KEYS = {"device": str, "finger_width": float, "fingers": int, "length": float}
OPTIONAL = {"average_ma": float, "rms_ma": float, "contact_columns": int}


# ---------------------------------------------------------------- parameters

def read_params(path):
    """{cell: MosArray} from the parameter file; any fault in it raises LayoutError."""
    table = read_table(path, CELLS)
    arrays = {}
    for cell in CELLS:
        entry = entry_values(path, cell, table.get(cell), KEYS, OPTIONAL)
        options = {key: entry[key] for key in OPTIONAL if key in entry}
        try:
            array = switch_array(entry["device"], entry["finger_width"], entry["fingers"], entry["length"], **options)
            array.check()
        except LayoutError as problem:
            raise LayoutError(f"[{cell}] in {path}: {problem}") from None
        want = CELLS[cell]["polarity"]
        if array.kind != want:
            raise LayoutError(f"[{cell}] in {path} names {array.device}, which is not an {want}fet")
        arrays[cell] = array
    return arrays


def switch_array(device, finger_width, fingers, length, contact_columns=1, **currents):
    """The MosArray of a switch cell, as its layout draws it.

    The switches fill their finger with metal and add met5, because their
    path resistance counts; the currents only have to fit. Their bus-wide
    via3 and via4 arrays are spread a grid step apart, because Magic reads a
    denser array as one contact joined at one point and so overstates the
    resistance of the buses. Two contact columns spread the stripe's licon,
    mcon and via1 arrays for the same reason. Blocks hold 24 fingers, or
    fewer where wider stripes would leave diffusion out of a tap's reach."""
    spread = ("via3", "via4") + (("licon", "mcon", "via1") if contact_columns == 2 else ())
    array = MosArray(device, finger_width, fingers, length, fill=True, top="met5", spread=spread,
                     contact_columns=contact_columns, **currents)
    return replace(array, block_fingers=min(array.block_fingers, array.widest_block()))


# ---------------------------------------------------------------- layout

def build(cell, array):
    """The cell's layout on a fresh canvas."""
    canvas = Canvas(cell)
    core = array.core()
    if CELLS[cell]["polarity"] == "n":
        ring = tap_ring(canvas, core, "p")
        outer, collector = collector_ring(canvas, ring)
        supplies = {"VSS": ring_label(ring), "VDD": ring_label(collector)}
    else:
        ring = tap_ring(canvas, core, "n")
        outer = well(canvas, ring)
        supplies = {"VDD": ring_label(ring)}

    # buses over the rings, out to the wells' edge, so the cell keeps its size
    reach = min(outer.top - array.finger_width, -outer.bottom)
    ports = replace(array, bus_reach=round(math.floor(reach / GRID + 1e-6) * GRID, 3)).draw(canvas)
    return finish(canvas, {**ports, **supplies})


# ---------------------------------------------------------------- views and command line

GENERATOR = Generator("gainbridge.layout.switch", "Write a power switch cell's GDS and SPICE schematic.",
                      CELLS, "cells/switches/params.toml", read_params, build)
schematic, main = GENERATOR.schematic, GENERATOR.main


if __name__ == "__main__":
    sys.exit(main())
