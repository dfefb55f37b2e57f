# ============================================================================
# __main__.py     finger-count optimum and block size of a load
# ============================================================================

import argparse
import sys

from .. import loads
from ..operating_point import NoSolution
from .extract import ExtractError
from .inputs import PARAMS, SETTINGS, UNITS, branch_of, setup
from .model import SizingError, evaluator, size


def sizing(load_name, units_path=UNITS, settings_path=SETTINGS, branch=None, params=PARAMS):
    """The tool's result for a tabled load, or for branch under that name, with the settings it used."""
    options, found, ratio = setup(units_path, settings_path, params)
    if branch is None:
        load = loads.resolve(load_name)
        load_name, branch = load.name, branch_of(load)
    return size(branch, load_name, found, ratio, options), options


def at_count(load_name, fingers, columns, units_path=UNITS, settings_path=SETTINGS, params=PARAMS):
    """{corner: Losses} at one nfet count and contact-column count, with the tool's pfet ratio and layout."""
    options, found, ratio = setup(units_path, settings_path, params)
    if columns not in found:
        raise SizingError(f"the layout settings hold no metal resistance for {columns} contact column(s)")
    branch = branch_of(loads.resolve(load_name))
    return {corner: evaluator(branch, found[columns][corner], ratio, options, columns, corner)(fingers)
            for corner in options["corners"]}


def candidate_lines(candidate, corner):
    stem = f"columns_{candidate.columns}"
    lines = [f"{stem}_optimum_fingers = {candidate.optimum.fingers}",
             f"{stem}_optimum_efficiency_{corner}_pct = {candidate.optimum.efficiency_pct:.3f}"]
    for name in ("knee", "floor", "path"):
        value = getattr(candidate, name)
        lines.append(f"{stem}_{name}_fingers = {value if value is not None else 'none'}")
    lines.append(f"{stem}_least_path_ohm = {candidate.least_path_ohm:.4f}")
    if not candidate.meets:
        lines.append(f"{stem}_fingers = none")
        return lines
    block, added = candidate.block, candidate.added
    lines += [f"{stem}_fingers = {block.fingers}",
              f"{stem}_pfet_fingers = {block.pfet_fingers}",
              f"{stem}_efficiency_tt_pct = {candidate.typical.efficiency_pct:.3f}",
              f"{stem}_efficiency_{corner}_pct = {block.efficiency_pct:.3f}",
              f"{stem}_switch_n_ohm = {added.cells_ohm[0]:.4f}",
              f"{stem}_switch_p_ohm = {added.cells_ohm[1]:.4f}",
              f"{stem}_path_ohm = {added.path_ohm:.4f}",
              f"{stem}_area_um2 = {candidate.area_um2:.0f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gainbridge.sizing",
                                     description="Finger-count optimum, contact columns and the block's size "
                                                 "for a tabled load.")
    parser.add_argument("--load", required=True, help="tabled load, for example A, D or F")
    parser.add_argument("--units", default=UNITS, help="unit-finger table from gainbridge.sizing.extract")
    parser.add_argument("--settings", default=SETTINGS, help="loss-model and layout settings")
    parser.add_argument("--params", default=PARAMS, help="parameter file of the switch cells, for their geometry")
    parser.add_argument("--fingers", type=int, help="also print the efficiency at this nfet count")
    parser.add_argument("--columns", type=int, help="contact columns for --fingers (default: the tool's choice)")
    arguments = parser.parse_args(argv)
    if arguments.fingers is not None and arguments.fingers < 1:
        parser.error(f"--fingers must be at least 1, not {arguments.fingers}")

    try:
        result, options = sizing(arguments.load, arguments.units, arguments.settings, params=arguments.params)
    except (loads.LoadError, ExtractError, SizingError, NoSolution) as problem:
        print(f"sizing: {problem}", file=sys.stderr)
        return 2

    corner, layout = options["corner"], options["layout"]
    print(f"pfet_ratio = {result.ratio:.4f}")
    print(f"routing_ohm = {layout.routing_ohm:.4f}")
    print(f"path_limit_ohm = {layout.limit_ohm:.4f}")
    print(f"maximum_efficiency_{corner}_pct = {result.maximum_pct:.3f}")
    for candidate in result.candidates.values():
        for line in candidate_lines(candidate, corner):
            print(line)
    if result.chosen is None:
        print("contact_columns = none")
        print(f"sizing: no contact-column count meets the knee, the {options['floor_pct']:g}% floor at {corner} "
              f"and the {layout.limit_ohm:g} ohm path row together", file=sys.stderr)
        return 1

    print(f"contact_columns = {result.chosen.columns}")
    for each, optimum in result.optima.items():
        print(f"optimum_fingers_{each} = {optimum.fingers}")
        print(f"optimum_pfet_fingers_{each} = {optimum.pfet_fingers}")
        print(f"optimum_efficiency_{each}_pct = {optimum.efficiency_pct:.3f}")
    print(f"block_fingers = {result.block.fingers}")
    print(f"block_pfet_fingers = {result.block.pfet_fingers}")
    print(f"block_efficiency_{corner}_pct = {result.block.efficiency_pct:.3f}")
    print(f"block_path_ohm = {result.chosen.added.path_ohm:.4f}")
    for name in ("load", "conduction", "gate", "chain"):
        print(f"block_{name}_{corner}_mw = {1e3 * getattr(result.block, name + '_w'):.3f}")
    print(f"block_layout_{corner}_ohm = {result.block.layout_ohm:.4f}")
    typical = result.chosen.typical
    print(f"block_c_switch_tt_pf = {1e12 * typical.c_switch_f:.2f}")
    print(f"block_frequency_tt_khz = {1e-3 * typical.f_hz:.2f}")
    print(f"block_duty_tt = {typical.duty:.4f}")
    print(f"block_load_power_tt_mw = {1e3 * typical.load_w:.1f}")
    print(f"half_fingers = {result.half.fingers}")
    print(f"half_efficiency_{corner}_pct = {result.half.efficiency_pct:.3f}")
    if arguments.fingers is not None:
        columns = arguments.columns or result.chosen.columns
        try:
            found = at_count(arguments.load, arguments.fingers, columns, arguments.units, arguments.settings,
                             arguments.params)
        except (SizingError, NoSolution) as problem:
            print(f"sizing: {problem}", file=sys.stderr)
            return 2
        for each, losses in found.items():
            print(f"efficiency_{each}_at_{losses.fingers}_pct = {losses.efficiency_pct:.3f}")
            print(f"c_switch_{each}_at_{losses.fingers}_pf = {1e12 * losses.c_switch_f:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
