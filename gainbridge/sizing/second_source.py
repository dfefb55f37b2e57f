# ============================================================================
# second_source.py     on-resistance and conduction loss against ngspice
# ============================================================================

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import loads, spice
from . import conduction, extract
from .inputs import LIMITS, PARAMS, UNITS

RON_DECK = spice.ROOT / "benches/sizing/ron_array.sp"
RON_FINGERS = 25


def on_resistance(corner, units, folder, params=PARAMS):
    """{kind: (simulated, model)} on-resistance of 25 repeated unit fingers at V_GS = vdd and 50 mV."""
    fingers = extract.read_fingers(params)
    lines = [fingers["nfet"].param_line("nfet"), fingers["pfet"].param_line("pfet")]
    figures = spice.run(RON_DECK, folder, corner, lines=lines).figures
    found = {}
    for kind in ("nfet", "pfet"):
        if f"{kind}_ron_ohm" not in figures:
            raise spice.SpiceError(f"the on-resistance run in {folder} printed no {kind}_ron_ohm")
        found[kind] = (figures[f"{kind}_ron_ohm"], getattr(units[corner.name], kind).r_unit_ohm / RON_FINGERS)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.sizing.second_source",
                                     description="On-resistance and conduction loss of the model against ngspice.")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--load", default="A")
    parser.add_argument("--fingers", type=int, nargs="+", default=[25])
    parser.add_argument("--folder", default="build/sizing/second_source")
    arguments = parser.parse_args(argv)
    if any(count < 1 for count in arguments.fingers):
        parser.error("finger counts must be at least 1")

    folder = Path(arguments.folder)
    try:
        corners = spice.read_corners(LIMITS)
        unknown = [name for name in arguments.corners if name not in corners]
        if unknown:
            raise spice.SpiceError(f"no corner {', '.join(unknown)} in {LIMITS}")
        units = extract.read_units(UNITS, arguments.corners)
        with ProcessPoolExecutor() as pool:
            resistances = {name: pool.submit(on_resistance, corners[name], units, folder / f"ron_{name}")
                           for name in arguments.corners}
            losses = {(name, count): pool.submit(conduction.compare, arguments.load, corners[name], count,
                                                 folder / f"conduction_{name}_{count}")
                      for name in arguments.corners for count in arguments.fingers}
            resistances = {key: future.result() for key, future in resistances.items()}
            losses = {key: future.result() for key, future in losses.items()}
    except (spice.SpiceError, extract.ExtractError, loads.LoadError) as problem:
        print(f"second_source: {problem}", file=sys.stderr)
        return 2

    for name, found in resistances.items():
        for kind, (simulated, model) in found.items():
            print(f"ron_{kind}_{name}_simulated_ohm = {simulated:.5g}")
            print(f"ron_{kind}_{name}_model_ohm = {model:.5g}")
            print(f"ron_{kind}_{name}_error_pct = {100 * (model / simulated - 1):.3f}")
    for (name, count), found in losses.items():
        stem = f"conduction_{name}_{count}"
        print(f"{stem}_pfet_fingers = {found.pfet_fingers}")
        print(f"{stem}_simulated_mw = {1e3 * found.simulated_w:.5g}")
        print(f"{stem}_model_mw = {1e3 * found.model_w:.5g}")
        print(f"{stem}_error_pct = {found.error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
