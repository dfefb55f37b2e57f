# ============================================================================
# inputs.py     model inputs shared by the sizing tools
# ============================================================================

from ..operating_point import Branch
from .extract import read_fingers, read_units
from .model import Device, Process, read_settings

UNITS    = "cells/switches/unit_finger.toml"
SETTINGS = "cells/switches/sizing.toml"
PARAMS   = "cells/switches/params.toml"
LIMITS   = "signoff/bridge.limits.toml"


def processes(units):
    """Model inputs of every corner of a unit-finger table."""
    found = {}
    for name, corner in units.items():
        devices = [Device(unit.r_unit_ohm, unit.cg_f, unit.cd_f) for unit in (corner.nfet, corner.pfet)]
        found[name] = Process(name, corner.nfet.vdd, *devices)
    return found


def setup(units_path=UNITS, settings_path=SETTINGS):
    """Settings, the corners' model inputs and the pfet ratio the tool uses."""
    options = read_settings(settings_path)
    units = read_units(units_path, sorted({*options["corners"], options["ratio_corner"]}))
    ratio = getattr(units[options["ratio_corner"]], f"ratio_{options['ratio']}")
    return options, processes(units), ratio


def branch_of(load):
    return Branch(load.c0_f, load.cs_f, load.ls_h, load.rs_ohm)


def geometry_of(params=PARAMS):
    """(device, finger width, length) of the nfet and the pfet of the switch cells."""
    kinds = read_fingers(params)
    return tuple((kinds[kind].device, kinds[kind].width_um, kinds[kind].length_um) for kind in ("nfet", "pfet"))
