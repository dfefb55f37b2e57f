# ============================================================================
# inputs.py     model inputs shared by the sizing tools
# ============================================================================

import argparse
import sys
from dataclasses import replace

from ..layout.draw import LayoutError
from ..layout.switch import read_params
from ..operating_point import Branch
from .extract import ExtractError, read_units
from .model import Device, Process, read_settings

UNITS    = "cells/switches/unit_finger.toml"
SETTINGS = "cells/switches/sizing.toml"
PARAMS   = "cells/switches/params.toml"
LIMITS   = "signoff/bridge.limits.toml"


def processes(units, columns=1):
    """Model inputs of every corner of a unit-finger table, with the drain charge of the given contact columns."""
    found = {}
    for name, corner in units.items():
        devices = [Device(unit.r_unit_ohm, unit.cg_f, unit.cd_f if columns == 1 else unit.cd_wide_f)
                   for unit in (corner.nfet, corner.pfet)]
        found[name] = Process(name, corner.nfet.vdd, *devices)
    return found


def geometry_of(params=PARAMS):
    """(device, finger width, length, contact columns) of the nfet and the pfet of the switch cells."""
    try:
        arrays = read_params(params)
    except LayoutError as problem:
        raise ExtractError(str(problem)) from None
    return tuple((array.device, array.finger_width, array.length, array.contact_columns)
                 for array in (arrays["switch_n"], arrays["switch_p"]))


def setup(units_path=UNITS, settings_path=SETTINGS, params=PARAMS):
    """Settings with the cells' layout, {columns: {corner: Process}} and the pfet ratio the tool uses."""
    options = read_settings(settings_path)
    layout = replace(options["layout"], geometry=tuple(each[:3] for each in geometry_of(params)))
    options["layout"] = layout
    units = read_units(units_path, sorted({*options["corners"], options["ratio_corner"]}))
    ratio = getattr(units[options["ratio_corner"]], f"ratio_{options['ratio']}")
    return options, {columns: processes(units, columns) for columns in layout.metal_ohm}, ratio


def branch_of(load):
    return Branch(load.c0_f, load.cs_f, load.ls_h, load.rs_ohm)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.sizing.inputs",
                                     description="Print a switch cell's finger count from the parameter file.")
    parser.add_argument("cell", choices=("switch_n", "switch_p"))
    parser.add_argument("--params", default=PARAMS)
    arguments = parser.parse_args(argv)
    try:
        array = read_params(arguments.params)[arguments.cell]
    except LayoutError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    print(array.fingers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
