# ============================================================================
# limits.py     reader of the project current-density limits
# ============================================================================

import math
from dataclasses import dataclass

from .tomlfile import load

METALS   = ("met1", "met2", "met3", "met4", "met5")
VIAS     = ("mcon", "via1", "via2", "via3", "via4")
UNSTATED = ("li", "licon")
DERATING = ("lef_temperature", "temperature", "activation", "exponent", "boltzmann", "factor")
KELVIN   = 273.15


class LimitsError(Exception):
    pass


@dataclass(frozen=True)
class MetalLimit:
    layer: str
    average: float        # mA/um at the project temperature
    rms: float
    lef_average: float    # mA/um at the LEF's Tj
    lef_rms: float


@dataclass(frozen=True)
class ViaLimit:
    layer: str
    average: float        # mA per cut at the project temperature
    lef_average: float


@dataclass(frozen=True)
class Limits:
    path: str
    temperature: float
    lef_temperature: float
    factor: float
    metals: dict
    vias: dict
    unstated: dict        # layer: reason


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{where} must be a number, not {value!r}")
    return float(value)


def _table(table, key, path):
    entry = table.get(key)
    if not isinstance(entry, dict):
        raise LimitsError(f"limits file {path} has no [{key}] table")
    return entry


def _entry(table, name, keys, where):
    entry = table.get(name)
    if not isinstance(entry, dict):
        raise LimitsError(f"{where} has no entry for {name}")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise LimitsError(f"{where} {name} has no {', '.join(missing)}")
    values = {key: _number(entry[key], f"{where} {name} {key}") for key in keys}
    for key, value in values.items():
        if value <= 0:
            raise LimitsError(f"{where} {name} {key} must be above zero, not {value:g}")
    return values


def _derated(values, factor, name, where):
    for key in values:
        if key.startswith("lef_"):
            expected = values[key] * factor
            derated = values[key[len("lef_"):]]
            if abs(derated - expected) > 1e-4 + 1e-6 * expected:
                raise LimitsError(f"{where} {name} {key[len('lef_'):]} is {derated:g}, but the LEF figure times "
                                  f"the factor is {expected:.4f}")


def read_limits(path):
    """The limits file as a Limits; a missing, incomplete or garbled file raises LimitsError."""
    table = load(path, "limits file", LimitsError)

    # derating
    derating = _table(table, "derating", path)
    missing = [key for key in DERATING if key not in derating]
    if missing:
        raise LimitsError(f"[derating] of {path} has no {', '.join(missing)}")
    constants = {key: _number(derating[key], f"[derating] {key} of {path}") for key in DERATING}
    hot = constants["temperature"] + KELVIN
    cool = constants["lef_temperature"] + KELVIN
    if min(hot, cool, constants["activation"], constants["exponent"], constants["boltzmann"]) <= 0:
        raise LimitsError(f"[derating] of {path} holds a temperature below 0 K or a constant that is not positive")
    factor = math.exp(constants["activation"] / (constants["exponent"] * constants["boltzmann"]) * (1 / hot - 1 / cool))
    if abs(factor - constants["factor"]) > 1e-6:
        raise LimitsError(f"[derating] factor of {path} is {constants['factor']:g}, but its constants give {factor:.6f}")

    # metals and vias
    metals, vias = {}, {}
    where = f"[metal] of {path}"
    metal_table = _table(table, "metal", path)
    for name in METALS:
        values = _entry(metal_table, name, ("lef_average", "lef_rms", "average", "rms"), where)
        _derated(values, constants["factor"], name, where)
        metals[name] = MetalLimit(name, values["average"], values["rms"], values["lef_average"], values["lef_rms"])
    where = f"[via] of {path}"
    via_table = _table(table, "via", path)
    for name in VIAS:
        values = _entry(via_table, name, ("lef_average", "average"), where)
        _derated(values, constants["factor"], name, where)
        vias[name] = ViaLimit(name, values["average"], values["lef_average"])

    # layers without a limit
    unstated = _table(table, "unstated", path)
    for name in UNSTATED:
        if not isinstance(unstated.get(name), str) or not unstated[name].strip():
            raise LimitsError(f"[unstated] of {path} gives no reason for {name}")
    return Limits(str(path), constants["temperature"], constants["lef_temperature"], constants["factor"],
                  metals, vias, {name: unstated[name] for name in UNSTATED})
