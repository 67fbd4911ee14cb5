import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from converter import rise_delays, spread_and_dcd  # noqa: E402

PS = 1e-12
PERIOD = 2400 * PS


def test_each_crossing_takes_the_first_rise_after_it():
    crossings = [1000 * PS + lap * PERIOD for lap in range(4)]
    rises = [crossing + 180 * PS for crossing in crossings] + [crossing + 1380 * PS for crossing in crossings]
    delays = rise_delays(crossings, rises, 0, 1e-8, PERIOD / 2)
    assert delays == pytest.approx([180 * PS] * 4)


def test_window_leaves_out_crossings_outside_it():
    crossings = [1000 * PS + lap * PERIOD for lap in range(4)]
    rises = [crossing + 100 * PS + lap * 10 * PS for lap, crossing in enumerate(crossings)]
    delays = rise_delays(crossings, rises, 2000 * PS, 7000 * PS, PERIOD / 2)
    assert delays == pytest.approx([110 * PS, 120 * PS])


def test_a_missed_or_late_rise_fails():
    crossings = [1000 * PS, 1000 * PS + PERIOD]
    with pytest.raises(measure.MeasureError):
        rise_delays(crossings, [1200 * PS], 0, 1e-8, PERIOD / 2)
    with pytest.raises(measure.MeasureError):
        rise_delays(crossings, [c + 1300 * PS for c in crossings], 0, 1e-8, PERIOD / 2)


def test_garbled_edges_fail():
    with pytest.raises(measure.MeasureError):
        rise_delays([1000 * PS, np.nan], [1200 * PS], 0, 1e-8, PERIOD / 2)
    with pytest.raises(measure.MeasureError):
        rise_delays([], [1200 * PS], 0, 1e-8, PERIOD / 2)


def test_spread_and_dcd_known_in_both_orders():
    tapp = {0: [100 * PS, 102 * PS], 1: [110 * PS], 2: [104 * PS], 3: [105 * PS]}
    tapn = {0: [130 * PS], 1: [103 * PS], 2: [104 * PS], 3: [108 * PS]}
    spread, dcd, means = spread_and_dcd(tapp, tapn)
    # tapn spread 27 ps beats tapp's 9 ps; tap 0 has tapn 29 ps behind tapp
    assert spread == pytest.approx(27 * PS)
    assert dcd == pytest.approx(29 * PS)
    spread, dcd, _ = spread_and_dcd(tapn, tapp)
    assert spread == pytest.approx(27 * PS)
    assert dcd == pytest.approx(29 * PS)
    assert means["p", 0] == pytest.approx(101 * PS)


def test_dcd_sign_does_not_hide_a_late_tapp():
    tapp = {0: [140 * PS], 1: [100 * PS]}
    tapn = {0: [100 * PS], 1: [100 * PS]}
    assert spread_and_dcd(tapp, tapn)[1] == pytest.approx(40 * PS)


@pytest.mark.parametrize("tapp, tapn", [
    ({}, {}),
    ({0: [100 * PS]}, {0: [100 * PS]}),
    ({0: [100 * PS], 1: [100 * PS]}, {0: [100 * PS], 2: [100 * PS]}),
    ({0: [100 * PS], 1: []}, {0: [100 * PS], 1: [100 * PS]}),
    ({0: [100 * PS], 1: [np.nan]}, {0: [100 * PS], 1: [100 * PS]}),
    ({0: [100 * PS], 1: [-5 * PS]}, {0: [100 * PS], 1: [100 * PS]}),
])
def test_incomplete_or_garbled_delays_fail(tapp, tapn):
    with pytest.raises(measure.MeasureError):
        spread_and_dcd(tapp, tapn)
