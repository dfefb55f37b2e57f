# ============================================================================
# drive_currents.py     supply and load currents of a drive run
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gainbridge import stage, waveform  # noqa: E402
from gainbridge.spice import SpiceError  # noqa: E402


def currents(folder):
    """VDD average and RMS, and the load's RMS, in mA over the drive window's last two periods."""
    folder = Path(folder)
    params = stage.read_params(folder / stage.DRIVE_PARAMS, stage.DRIVE_NAMES)
    table = waveform.read_table(folder / stage.DRIVE_TABLE, stage.DRIVE_COLUMNS)
    stop = params["last_period"] * params["period"] + params["shift"]
    start = stop - 2 * params["period"]
    time = table["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise SpiceError(f"the table in {folder} does not cover {start:g} s to {stop:g} s")
    grid = np.linspace(start, stop, 20001)

    def mean(values):
        return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))

    # The deck's source gives the supply current as negative out of VDD.
    supply = -table["i(vvdd)"]
    load = table["i(ls)"]
    return {"vdd_average_ma": 1e3 * mean(supply), "vdd_rms_ma": 1e3 * math.sqrt(mean(supply ** 2)),
            "load_rms_ma": 1e3 * math.sqrt(mean(load ** 2))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the supply and load currents of one drive run.")
    parser.add_argument("folder", help="the run's folder, with drive.data and drive_params.txt")
    options = parser.parse_args(argv)
    try:
        found = currents(options.folder)
    except SpiceError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
