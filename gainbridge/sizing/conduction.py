# ============================================================================
# conduction.py     switch RMS currents of a kit-device bridge
# ============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import loads, spice
from . import extract
from ..ideal_bridge import FROM_REST_S, load_lines
from ..layout.switch import switch_array
from .inputs import LIMITS, PARAMS, SETTINGS, UNITS, branch_of, geometry_of, setup
from .model import losses, pfet_fingers

DECK = spice.ROOT / "benches/sizing/conduction.sp"
SWITCHES = ("high_a", "high_b", "low_a", "low_b")


@dataclass(frozen=True)
class Conduction:
    fingers: int
    pfet_fingers: int
    simulated_w: float
    model_w: float
    currents: dict

    @property
    def error_pct(self):
        return 100 * (self.model_w / self.simulated_w - 1)


def device_lines(prefix, device, width_um, fingers, length_um, columns=1):
    """Parameters of one grouped kit instance of n fingers with the junctions of the switch cell's layout."""
    junctions = switch_array(device, width_um, fingers, length_um, columns).junctions()
    ad, as_, pd, ps = (sum(finger[index] for finger in junctions) for index in range(4))
    return (f".param {prefix}_w={width_um * fingers:g} {prefix}_l={length_um:g} {prefix}_nf={fingers} "
            f"{prefix}_ad={ad:g} {prefix}_as={as_:g} {prefix}_pd={pd:g} {prefix}_ps={ps:g}")


def simulated_loss(currents, r_nfet_ohm, r_pfet_ohm):
    """Sum of I_rms^2 R over the four switches, each with the model's on-resistance."""
    missing = [name for name in SWITCHES if f"irms_{name}" not in currents]
    if missing:
        raise spice.SpiceError(f"the conduction run printed no {', '.join('irms_' + name for name in missing)}")
    return sum(currents[f"irms_{name}"] ** 2 * (r_pfet_ohm if name.startswith("high") else r_nfet_ohm)
               for name in SWITCHES)


def run(load, branch, process, corner, fingers, ratio, settings, geometry, folder):
    """Model conduction loss at n fingers against the kit-device bridge run from rest at the model's point.

    geometry holds (device, finger width, length, contact columns) of the nfet
    and the pfet. Neither side has the layout's resistance."""
    pfets = pfet_fingers(fingers, ratio)
    model = losses(branch, process, fingers, pfets, settings)
    nfet, pfet = geometry
    lines = [f".param f0={model.f_hz:.9g} duty={model.duty:.9g} stop_period={math.floor(FROM_REST_S * model.f_hz)}",
             device_lines("nfet", *nfet[:2], fingers, *nfet[2:]),
             device_lines("pfet", *pfet[:2], pfets, *pfet[2:]),
             *load_lines(load)]
    result = spice.run(DECK, folder, corner, lines=lines)
    r_nfet = process.nfet.r_unit_ohm / fingers
    r_pfet = process.pfet.r_unit_ohm / pfets
    return Conduction(fingers, pfets, simulated_loss(result.figures, r_nfet, r_pfet), model.conduction_w,
                      dict(result.figures))


def compare(load_name, corner, fingers, folder, units_path=UNITS, settings_path=SETTINGS, params=PARAMS):
    """Model conduction loss against the kit-device bridge at one finger count on a tabled load."""
    options, found, ratio = setup(units_path, settings_path, params)
    geometry = geometry_of(params)
    load = loads.resolve(load_name)
    return run(load, branch_of(load), found[geometry[0][3]][corner.name], corner, fingers, ratio, options["settings"],
               geometry, folder)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.sizing.conduction",
                                     description="Average and RMS current of each switch of the kit-device bridge.")
    parser.add_argument("--load", default="A")
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--fingers", type=int, required=True, help="nfet fingers per low side")
    parser.add_argument("--folder", default="build/sizing/currents")
    arguments = parser.parse_args(argv)
    if arguments.fingers < 1:
        parser.error("--fingers must be at least 1")
    try:
        corners = spice.read_corners(LIMITS)
        if arguments.corner not in corners:
            raise spice.SpiceError(f"no corner {arguments.corner} in {LIMITS}")
        found = compare(arguments.load, corners[arguments.corner], arguments.fingers, Path(arguments.folder))
    except (spice.SpiceError, extract.ExtractError, loads.LoadError) as problem:
        print(f"conduction: {problem}", file=sys.stderr)
        return 2
    for name in SWITCHES:
        for kind in ("iavg", "irms"):
            key = f"{kind}_{name}"
            if key not in found.currents:
                print(f"conduction: the run printed no {key}", file=sys.stderr)
                return 2
            print(f"{key}_ma = {1e3 * abs(found.currents[key]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
