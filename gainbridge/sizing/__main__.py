# ============================================================================
# __main__.py     finger-count optimum and block size of a load
# ============================================================================

import argparse
import sys

from .. import loads
from ..operating_point import NoSolution
from .extract import ExtractError
from .inputs import SETTINGS, UNITS, branch_of, setup
from .model import SizingError, losses, pfet_fingers, size


def sizing(load_name, units_path=UNITS, settings_path=SETTINGS, branch=None):
    """The tool's result for a tabled load, or for branch under that name, with the settings it used."""
    options, found, ratio = setup(units_path, settings_path)
    if branch is None:
        load = loads.resolve(load_name)
        load_name, branch = load.name, branch_of(load)
    return size(branch, load_name, found, ratio, options), options


def at_count(load_name, fingers, units_path=UNITS, settings_path=SETTINGS):
    """{corner: Losses} at one nfet count, with the tool's pfet ratio."""
    options, found, ratio = setup(units_path, settings_path)
    branch = branch_of(loads.resolve(load_name))
    return {corner: losses(branch, found[corner], fingers, pfet_fingers(fingers, ratio), options["settings"])
            for corner in options["corners"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.sizing",
                                     description="Finger-count optimum and the block's size for a tabled load.")
    parser.add_argument("--load", required=True, help="tabled load, for example A, D or F")
    parser.add_argument("--units", default=UNITS, help="unit-finger table from gainbridge.sizing.extract")
    parser.add_argument("--settings", default=SETTINGS, help="loss-model settings")
    parser.add_argument("--fingers", type=int, help="also print the efficiency at this nfet count")
    arguments = parser.parse_args(argv)
    if arguments.fingers is not None and arguments.fingers < 1:
        parser.error(f"--fingers must be at least 1, not {arguments.fingers}")

    try:
        result, options = sizing(arguments.load, arguments.units, arguments.settings)
    except (loads.LoadError, ExtractError, SizingError, NoSolution) as problem:
        print(f"sizing: {problem}", file=sys.stderr)
        return 2

    print(f"pfet_ratio = {result.ratio:.4f}")
    for corner, optimum in result.optima.items():
        print(f"optimum_fingers_{corner} = {optimum.fingers}")
        print(f"optimum_pfet_fingers_{corner} = {optimum.pfet_fingers}")
        print(f"optimum_efficiency_{corner}_pct = {optimum.efficiency_pct:.3f}")
    corner = options["corner"]
    print(f"block_fingers = {result.block.fingers}")
    print(f"block_pfet_fingers = {result.block.pfet_fingers}")
    print(f"block_efficiency_{corner}_pct = {result.block.efficiency_pct:.3f}")
    print(f"half_fingers = {result.half.fingers}")
    print(f"half_efficiency_{corner}_pct = {result.half.efficiency_pct:.3f}")
    if arguments.fingers is not None:
        for corner, found in at_count(arguments.load, arguments.fingers, arguments.units, arguments.settings).items():
            print(f"efficiency_{corner}_at_{found.fingers}_pct = {found.efficiency_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
