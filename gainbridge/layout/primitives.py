# ============================================================================
# primitives.py     test cells of the MOS array and the rings
# ============================================================================

import sys

from .draw import Canvas, LayoutError
from .mos import MosArray
from .rings import collector_ring, tap_ring, well
from .views import Generator, entry_values, finish, read_table, ring_label

CELLS = {
    "ring_p":         {"polarity": "n", "rings": "p",         "ports": ["D", "G", "S", "VSS"]},
    "ring_n":         {"polarity": "p", "rings": "n",         "ports": ["D", "G", "S", "VDD"]},
    "ring_collector": {"polarity": "n", "rings": "collector", "ports": ["D", "G", "S", "VSS", "VDD"]},
    "mos_n":          {"polarity": "n", "rings": "p",         "ports": ["D", "G", "S", "VSS"]},
    "mos_p":          {"polarity": "p", "rings": "n",         "ports": ["D", "G", "S", "VDD"]},
}
KEYS = {"device": str, "finger_width": float, "fingers": int, "length": float}
OPTIONAL = {"block_fingers": int, "average_ma": float, "rms_ma": float}


# ---------------------------------------------------------------- parameters

def read_params(path):
    """{cell: MosArray} from the parameter file; any fault in it raises LayoutError."""
    table = read_table(path, CELLS)
    return {cell: _array(path, cell, table.get(cell)) for cell in CELLS}


def _array(path, cell, entry):
    sizes = entry_values(path, cell, entry, KEYS, OPTIONAL)
    array = MosArray(**sizes)
    want = CELLS[cell]["polarity"]
    try:
        array.check()
    except LayoutError as problem:
        raise LayoutError(f"[{cell}] in {path}: {problem}") from None
    if array.kind != want:
        raise LayoutError(f"[{cell}] in {path} names {array.device}, which is not an {want}fet")
    return array


# ---------------------------------------------------------------- layout

def build(cell, array):
    """The cell's layout on a fresh canvas."""
    canvas = Canvas(cell)
    ports = array.draw(canvas)
    core = array.core()

    rings = CELLS[cell]["rings"]
    if rings == "n":
        ring = tap_ring(canvas, core, "n")
        well(canvas, ring)
        supplies = {"VDD": ring_label(ring)}
    else:
        ring = tap_ring(canvas, core, "p")
        supplies = {"VSS": ring_label(ring)}
        if rings == "collector":
            _, collector = collector_ring(canvas, ring)
            supplies["VDD"] = ring_label(collector)

    return finish(canvas, {**ports, **supplies})


# ---------------------------------------------------------------- views and command line

GENERATOR = Generator("gainbridge.layout.primitives", "Write a primitive test cell's GDS and SPICE schematic.",
                      CELLS, "cells/primitives/params.toml", read_params, build)
schematic, main = GENERATOR.schematic, GENERATOR.main


if __name__ == "__main__":
    sys.exit(main())
