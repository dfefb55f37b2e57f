# ============================================================================
# test_dead_time_reading.py     overlap dead time against its listed samples
# ============================================================================

from pathlib import Path

import pytest

from conftest import read_cut
from gainbridge import stage, waveform

CUT = Path("tests/cases/stage_measure/overlap_tt_case1.data")

# Case 1 of the overlap bench at tt, PHA falling and PHB rising at 200 ns, VDD 5 V. Each instant is read from
# the two rows of the cut that bracket its level, by linear interpolation.
#
# GPA enters its off band (rising through 4.5 V)
#   204.03984461 ns   4.2754760163 V
#   204.10688975 ns   4.5185070331 V
#   204.03984461 + 0.06704514 x 0.2245239837 / 0.2430310168 = 204.10178 ns
#
# GNA leaves its off band (rising through 0.5 V)
#   216.53528507 ns   0.46991309006 V
#   216.61108810 ns   0.70026860098 V
#   216.53528507 + 0.07580303 x 0.03008690994 / 0.23035551092 = 216.54519 ns
#
# dead time 216.54519 - 204.10178 = 12.4434 ns
#
# GPA overshoots to 5.04 V and dips back to 4.563 V at 217.05 ns, inside its band, so the cut runs past the
# dip to show that no second reading arises.
GPA_OFF_NS  = 204.10178
GNA_ON_NS   = 216.54519
READ_NS     = 12.4434
AGREEMENT_NS = 0.05


@pytest.fixture(scope="module")
def cut(tmp_path_factory):
    return read_cut(CUT, "overlap.data", stage.OVERLAP_COLUMNS, tmp_path_factory.mktemp("cut"))


def test_instants_read_from_the_rows(cut):
    vdd = stage.supply_of(cut, "cut's")
    entered = waveform.crossings(cut["time"], stage.gate(cut, "gpa"), stage.HIGH_OFF * vdd, "rise")
    left = waveform.crossings(cut["time"], stage.gate(cut, "gna"), stage.LOW_OFF * vdd, "rise")
    assert [1e9 * instant for instant in entered] == [pytest.approx(GPA_OFF_NS, abs=1e-4)]
    assert [1e9 * instant for instant in left] == [pytest.approx(GNA_ON_NS, abs=1e-4)]


def test_leg_reading_against_the_listed_samples(cut):
    time = cut["time"]
    readings, reason = stage.leg_readings(time, stage.gate(cut, "gpa"), stage.gate(cut, "gna"),
                                          stage.supply_of(cut, "cut's"), time[0], time[-1])
    assert reason is None
    assert [1e9 * reading for reading in readings] == [pytest.approx(READ_NS, abs=AGREEMENT_NS)]
