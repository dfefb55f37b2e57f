# ============================================================================
# test_trip_delay_reading.py     detector trip delay against its listed samples
# ============================================================================

from pathlib import Path

import pytest

from conftest import read_cut
from gainbridge import stage, waveform

CUT = Path("tests/cases/stage_measure/brownout_tt_below.data")

# The dip 30 mV below the return at tt, VDD 5 V, with the return read by the bench's pre-run as 1.13804 V and
# the release as 1.21703 V. Each instant is read from the two rows of the cut that bracket its level, by linear
# interpolation.
#
# VLOGIC falls through the return, 1.13804 V
#   680.60893443 ns   1.1384449492 V
#   681.10893443 ns   1.1367150492 V
#   680.60893443 + 0.5 x 0.0004049492 / 0.0017299000 = 680.72598 ns
#
# VLOGIC_OK falls through half of VDD, 2.5 V
#   1396.9777620 ns   3.3269531571 V
#   1397.4777620 ns   2.4356467267 V
#   1396.9777620 + 0.5 x 0.8269531571 / 0.8913064304 = 1397.44166 ns
#
# trip delay 1397.44166 - 680.72598 = 716.7157 ns
RETURN_V     = 1.13804
RELEASE_V    = 1.21703
DIP_NS       = 680.72598
TRIP_NS      = 1397.44166
READ_NS      = 716.7157
AGREEMENT_NS = 0.05


@pytest.fixture(scope="module")
def cut(tmp_path_factory):
    return read_cut(CUT, "brownout_below.data", stage.BROWNOUT_COLUMNS, tmp_path_factory.mktemp("cut"))


def test_instants_read_from_the_rows(cut):
    half = stage.supply_of(cut, "cut's") / 2
    dips = waveform.crossings(cut["time"], cut["v(vlogic)"], RETURN_V, "fall")
    trips = waveform.crossings(cut["time"], cut["v(xdut.vlogic_ok)"], half, "fall")
    assert [1e9 * instant for instant in dips] == [pytest.approx(DIP_NS, abs=1e-4)]
    assert [1e9 * instant for instant in trips] == [pytest.approx(TRIP_NS, abs=1e-4)]


def test_trip_delay_against_the_listed_samples(cut):
    trip, _ = stage.detector_delays(cut, RETURN_V, RELEASE_V, "below")
    assert 1e9 * trip == pytest.approx(READ_NS, abs=AGREEMENT_NS)
