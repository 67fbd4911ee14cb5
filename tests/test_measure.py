import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402

PS = 1e-12


def square(widths, period=100e-9, start=10e-9, edge=50 * PS, points=4):
    """A pulse train with the given widths, one pulse per period, sampled around every edge."""
    time, value = [0.0], [0.0]
    for index, width in enumerate(widths):
        rise = start + index * period
        for t0, v0, v1 in ((rise, 0.0, 1.8), (rise + width, 1.8, 0.0)):
            for step in range(points + 1):
                time.append(t0 + edge * step / points)
                value.append(v0 + (v1 - v0) * step / points)
    time.append(start + len(widths) * period)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_crossing_on_a_ramp_rises_and_falls_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(time, value, 0.5, True) == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.5, False) == pytest.approx([2.75])


def test_pulse_widths_known():
    widths = [1.2e-9, 60e-9, 0.3e-9]
    time, value = square(widths)
    found = measure.pulses(time, value, 0.9)
    assert [fall - rise for rise, fall in found] == pytest.approx(widths, rel=1e-6)


def test_pulse_still_high_at_end_has_no_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.8, 1.8])
    assert measure.pulses(time, value, 0.9) == [(1.5, None)]


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5, True)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, True)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5, True)


def test_pulses_fall_into_their_periods():
    found = [(5e-9, 6e-9), (12e-9, 13e-9), (15e-9, 16e-9), (35e-9, 36e-9)]
    groups = measure.pulses_by_period(found, [10e-9, 20e-9, 30e-9])
    assert groups == [[(12e-9, 13e-9), (15e-9, 16e-9)], [], [(35e-9, 36e-9)]]
    with pytest.raises(measure.MeasureError):
        measure.pulses_by_period(found, [])


def test_tester_step_known_and_signed():
    offset = 40 * PS
    low, high = 8 * 300 * PS + offset, 200 * 300 * PS + offset
    assert measure.tester_step(low, high) == pytest.approx(300 * PS)
    with pytest.raises(measure.MeasureError):
        measure.tester_step(high, low)
    with pytest.raises(measure.MeasureError):
        measure.tester_step(math.nan, high)


def test_tester_trim_finds_the_last_code_at_or_above_target():
    def step(code):
        return (360 - 3 * code) * PS

    code, measured = measure.tester_trim(step)
    assert code == 20
    assert measured[20] == pytest.approx(300 * PS)
    assert list(measured)[:5] == [16, 24, 20, 22, 21]


def test_tester_trim_ends_of_range():
    code, _ = measure.tester_trim(lambda code: 400 * PS)
    assert code == 31
    code, measured = measure.tester_trim(lambda code: 200 * PS)
    assert code == 0 and 0 in measured


def ideal_widths(step=300 * PS, offset=30 * PS):
    return {(code, start): code * step + offset for code in (4, 5, 6, 7, 64, 200) for start in range(3)}


def test_line_error_known():
    widths = ideal_widths()
    worst, slope = measure.line_error_lsb(widths)
    assert worst == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(300 * PS)
    widths[(64, 1)] += 0.3 * 300 * PS
    assert measure.line_error_lsb(widths)[0] == pytest.approx(0.3, rel=1e-6)


def test_line_error_worst_in_either_order():
    small, large = ideal_widths(), ideal_widths()
    small[(5, 0)] -= 0.2 * 300 * PS
    small[(6, 2)] += 0.6 * 300 * PS
    large[(5, 0)] += 0.6 * 300 * PS
    large[(6, 2)] -= 0.2 * 300 * PS
    assert measure.line_error_lsb(small)[0] == pytest.approx(0.6, rel=1e-6)
    assert measure.line_error_lsb(large)[0] == pytest.approx(0.6, rel=1e-6)


def test_line_error_missing_width_fails():
    widths = ideal_widths()
    widths[(64, 2)] = None
    with pytest.raises(measure.MeasureError):
        measure.line_error_lsb(widths)
    with pytest.raises(measure.MeasureError):
        measure.line_error_lsb({(4, 0): 1e-9, (64, 0): 2e-9})


def test_judge_periods():
    step, offset = 300 * PS, 50 * PS
    codes = [0, 0, 4, 4, 4, 7, 7]
    groups = [
        [],
        [(1e-9, 1.1e-9)],
        [],
        [(1e-9, 1e-9 + 4 * step + offset), (2e-8, 2.1e-8)],
        [(1e-9, 1e-9 + 4 * step + offset + 0.9 * step)],
        [(1e-9, 1e-9 + 7 * step + offset - 1.2 * step)],
        [(1e-9, None)],
    ]
    faults = measure.judge_periods(codes, groups, step, offset)
    assert faults[0] == "" and faults[4] == ""
    assert faults[1] == "code-0 pulse"
    assert faults[2] == "no pulse"
    assert faults[3] == "2 pulses"
    assert faults[5].startswith("width off by -1.20")
    assert faults[6] == "pulse never ends"
    with pytest.raises(measure.MeasureError):
        measure.judge_periods(codes[:-1], groups, step, offset)


def test_values_at_known_and_outside():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([1.0, 3.0, 2.0])
    assert list(measure.values_at(time, value, [0.5, 1.5])) == pytest.approx([2.0, 2.5])
    with pytest.raises(measure.MeasureError):
        measure.values_at(time, value, [2.5])
    with pytest.raises(measure.MeasureError):
        measure.values_at(time, value, [])


def test_releases_are_falling_edges_in_order():
    time = np.linspace(0, 10, 1001)
    first = np.where((time > 1) & (time < 6), 1.8, 0.0)
    second = np.where(time < 3, 1.8, 0.0)
    found = measure.releases(time, [first, second], 0.9, settle=0.5)
    assert found == pytest.approx([6.0], abs=0.011)
    found = measure.releases(time, [second, first], 0.9, settle=0.5)
    assert found == pytest.approx([6.0], abs=0.011)
    with pytest.raises(measure.MeasureError):
        measure.releases(time, [], 0.9)


def test_hold_moving_to_the_next_stage_is_no_release():
    # line 0 hands over to line 1 at 4, both low from 7: one release, at 7
    time = np.linspace(0, 10, 10001)
    first = np.where(time < 4.0, 1.8, 0.0)
    second = np.where((time > 4.05) & (time < 7.0), 1.8, 0.0)
    found = measure.releases(time, [first, second], 0.9, settle=0.5)
    assert found == pytest.approx([7.0], abs=0.002)
    # a release of a second falls early enough to count
    third = np.where((time > 8.0) & (time < 9.0), 1.8, 0.0)
    found = measure.releases(time, [first, second, third], 0.9, settle=0.5)
    assert found == pytest.approx([7.0, 9.0], abs=0.002)


def test_spread_either_order_and_garbled():
    assert measure.spread([1.450, 1.4512, 1.4498]) == pytest.approx(1.4e-3)
    assert measure.spread([1.4498, 1.4512, 1.450]) == pytest.approx(1.4e-3)
    with pytest.raises(measure.MeasureError):
        measure.spread([1.45])
    with pytest.raises(measure.MeasureError):
        measure.spread([1.45, math.nan])


def test_history_sign_and_scale():
    step = 300 * PS
    assert measure.history_lsb(76.5e-9 - 0.6 * step, 76.5e-9, step) == pytest.approx(-0.6)
    assert measure.history_lsb(76.5e-9, 76.5e-9 - 0.6 * step, step) == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError):
        measure.history_lsb(None, 76.5e-9, step)
    with pytest.raises(measure.MeasureError):
        measure.history_lsb(1e-9, 1e-9, -step)


def test_ring_period_known():
    edges = 3e-9 + 0.7e-9 + 2.4e-9 * np.arange(8)
    assert measure.ring_period(edges, 3e-9, 4) == pytest.approx(2.4e-9)
    assert measure.ring_period(np.concatenate([[1e-9], edges]), 3e-9, 4) == pytest.approx(2.4e-9)
    with pytest.raises(measure.MeasureError):
        measure.ring_period(edges[:3], 3e-9, 4)


def test_nearest_trim_takes_the_closer_neighbour():
    def step(code):
        return (360 - 3 * code) * PS + 1.8 * PS

    # the bit order stops at 20 (301.8 ps); 21 gives 298.8 ps, which is nearer
    code, measured = measure.nearest_trim(step)
    assert code == 21 and 21 in measured and 20 in measured

    def other(code):
        return (360 - 3 * code) * PS + 0.5 * PS

    assert measure.nearest_trim(other)[0] == 20
    assert measure.nearest_trim(lambda code: 200 * PS)[0] == 0
    assert measure.nearest_trim(lambda code: 400 * PS)[0] == 31


def test_step_change_known_in_both_orders():
    assert measure.step_change_pct(300 * PS, 291 * PS) == pytest.approx(3.0)
    assert measure.step_change_pct(291 * PS, 300 * PS) == pytest.approx(9 / 291 * 100)
    with pytest.raises(measure.MeasureError):
        measure.step_change_pct(0.0, 300 * PS)
    with pytest.raises(measure.MeasureError):
        measure.step_change_pct(300 * PS, math.nan)


def code_widths(step=300 * PS, offset=50 * PS):
    return {code: code * step + offset for code in range(1, 256)}


def test_dnl_of_a_straight_line_is_zero():
    steps, falling, lsb = measure.dnl(code_widths())
    assert lsb == pytest.approx(300 * PS)
    assert max(abs(value) for value in steps.values()) == pytest.approx(0, abs=1e-9)
    assert falling == []


def test_dnl_of_one_long_code_both_ways():
    widths = code_widths()
    widths[100] += 150 * PS
    steps, falling, _ = measure.dnl(widths)
    # the end points hold the line, so the long code is +0.5 LSB on its way up and -0.5 on the way down
    assert steps[100] == pytest.approx(0.5, abs=1e-6)
    assert steps[101] == pytest.approx(-0.5, abs=1e-6)
    assert falling == []


def test_dnl_counts_a_code_that_does_not_rise():
    widths = code_widths()
    widths[40] = widths[41] + 10 * PS
    steps, falling, _ = measure.dnl(widths)
    assert falling == [41]
    assert steps[41] < -1


def test_dnl_needs_every_code():
    widths = code_widths()
    del widths[17]
    with pytest.raises(measure.MeasureError):
        measure.dnl(widths)
    widths = code_widths()
    widths[17] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.dnl(widths)


def test_follow_delays_pairs_each_effect_with_its_latest_cause():
    causes = np.array([1.0, 3.0, 5.0, 7.0])
    effects = np.array([1.5, 3.2, 5.9, 7.4])
    assert measure.follow_delays(causes, effects, 0.0, 10.0, 0) == pytest.approx([0.5, 0.2, 0.9, 0.4])
    # the first effect is left out, and an effect whose cause lies before the window counts for nothing
    assert measure.follow_delays(causes, effects, 2.0, 10.0, 1) == pytest.approx([0.9, 0.4])
    assert measure.follow_delays(causes, effects, 1.2, 10.0, 0) == pytest.approx([0.2, 0.9, 0.4])
    with pytest.raises(measure.MeasureError):
        measure.follow_delays(causes, effects, 8.0, 10.0, 0)


def test_first_after_in_window_only():
    events = [1.0, 2.0, 3.0]
    assert measure.first_after(events, 1.5, 4.0) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.first_after(events, 3.5, 4.0)


def ring_releases(codes, periods, delays, stop_after=1.5e-9, start=10e-9):
    """TAPP rises of the start tap, HOLD falls and HOLD rises for one release a period, each with its own ring
    period and release-to-edge-0 delay; the ring stops on each code's end edge."""
    rises, releases, stops = [], [], []
    for index, (code, period, delay) in enumerate(zip(codes, periods, delays)):
        release = start + index * 100e-9
        edges = release + delay + period * np.arange(code // 8 + 1)
        rises.extend(edges)
        releases.append(release)
        stops.append(edges[-1] + stop_after)
    return np.array(rises), np.array(releases), np.array(stops)


# every release runs at its own speed and delay, so that an edge taken from the wrong one shows
PERIODS = (2.52e-9, 2.40e-9, 2.46e-9, 2.34e-9)
DELAYS = (0.9e-9, 0.4e-9, 1.3e-9, 0.7e-9)


def test_release_step_known():
    rises, releases, stops = ring_releases((200, 200, 8, 8), PERIODS, DELAYS)
    step, low, high = measure.release_step(rises, releases, stops, (200, 200, 8, 8))
    # edge 50 is the 26th TAPP rise, 25 ring periods after edge 0; edge 2 is one period after it
    assert high == pytest.approx(25 * PERIODS[1], rel=1e-9)
    assert low == pytest.approx(PERIODS[3], rel=1e-9)
    assert step == pytest.approx((25 * PERIODS[1] - PERIODS[3]) / 192, rel=1e-9)
    assert step == pytest.approx(300.0 * PS, rel=0.01)


def test_release_step_either_order():
    codes = (8, 8, 200, 200)
    rises, releases, stops = ring_releases(codes, PERIODS, DELAYS)
    step, low, high = measure.release_step(rises, releases, stops, codes)
    assert low == pytest.approx(PERIODS[1], rel=1e-9)
    assert high == pytest.approx(25 * PERIODS[3], rel=1e-9)
    assert step == pytest.approx((25 * PERIODS[3] - PERIODS[1]) / 192, rel=1e-9)


def test_release_widths_start_from_their_own_release():
    codes = (200, 200, 8, 8)
    rises, releases, stops = ring_releases(codes, PERIODS, DELAYS)
    widths = measure.release_widths(rises, releases, stops, codes)
    assert widths == pytest.approx([25 * PERIODS[0], 25 * PERIODS[1], PERIODS[2], PERIODS[3]], rel=1e-9)


def test_release_step_fails_on_a_ring_that_ran_on():
    codes = (200, 200, 8, 8)
    rises, releases, stops = ring_releases(codes, PERIODS, DELAYS)
    # HOLD rises one ring period late, after a further TAPP rise
    stops[1] += PERIODS[1]
    rises = np.sort(np.append(rises, rises[51] + PERIODS[1]))
    with pytest.raises(measure.MeasureError):
        measure.release_step(rises, releases, stops, codes)


def test_release_step_fails_on_an_early_stop():
    codes = (200, 200, 8, 8)
    rises, releases, stops = ring_releases(codes, PERIODS, DELAYS)
    stops[3] -= PERIODS[3]
    with pytest.raises(measure.MeasureError):
        measure.release_step(rises, releases, stops, codes)


def test_stop_later_than_a_ring_period_with_its_delay():
    codes = (200, 200, 8, 8)
    rises, releases, stops = ring_releases(codes, PERIODS, DELAYS, stop_after=2.6e-9)
    # the ring gives one more TAPP rise while the stop is on its way
    ran_on = [rises[51] + PERIODS[1], rises[53] + PERIODS[3]]
    rises = np.sort(np.append(rises, ran_on))
    step, low, high = measure.release_step(rises, releases, stops, codes, stop_delay=2.0e-9)
    assert high == pytest.approx(25 * PERIODS[1], rel=1e-9)
    assert low == pytest.approx(PERIODS[3], rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.release_step(rises, releases, stops, codes)
    # a stop that came one ring period late is still caught
    stops[1] += PERIODS[1]
    with pytest.raises(measure.MeasureError):
        measure.release_step(rises, releases, stops, codes, stop_delay=2.0e-9)


def test_release_step_fails_on_missing_or_garbled_input():
    codes = (200, 200, 8, 8)
    rises, releases, stops = ring_releases(codes, PERIODS, DELAYS)
    too_few = np.delete(rises, 51)
    with pytest.raises(measure.MeasureError):
        measure.release_step(too_few, releases, stops, codes)
    with pytest.raises(measure.MeasureError):
        measure.release_step(rises, releases, stops[:-1], codes)
    with pytest.raises(measure.MeasureError):
        measure.release_step(rises[::-1], releases, stops, codes)
    garbled = rises.copy()
    garbled[10] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.release_step(garbled, releases, stops, codes)
    with pytest.raises(measure.MeasureError):
        measure.release_step([], releases, stops, codes)
    # no release of either code after one of its own
    alternating = (200, 8, 200, 8)
    rises, releases, stops = ring_releases(alternating, PERIODS, DELAYS)
    with pytest.raises(measure.MeasureError):
        measure.release_step(rises, releases, stops, alternating)


def test_end_edge_only_on_tapp_of_the_start_tap():
    assert measure.end_edge(8) == 2
    assert measure.end_edge(128) == 32
    assert measure.end_edge(200) == 50
    for code in (0, 4, 100, 201, 256):
        with pytest.raises(measure.MeasureError):
            measure.end_edge(code)


def test_mean_over_exact_window():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.mean_over(time, value, 1.0, 2.0) == pytest.approx(2.0)
    assert measure.mean_over(time, value, 0.5, 2.5) == pytest.approx((0.75 + 2.0 + 0.75) / 2.0)
    assert measure.mean_over(time, value, 0.0, 4.0) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, value, 3.0, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, value, 2.0, 1.0)


def test_error_split_known_answer():
    # 1 ps a code too long and 10 ps short at code 0
    step, offset = measure.error_split((8, -2e-12), (64, 54e-12))
    assert step == pytest.approx(1e-12)
    assert offset == pytest.approx(-10e-12)


def test_error_split_either_order():
    assert measure.error_split((64, 54e-12), (8, -2e-12)) == pytest.approx(measure.error_split((8, -2e-12), (64, 54e-12)))


def test_error_split_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.error_split((8, 1e-12), (8, 2e-12))
    with pytest.raises(measure.MeasureError):
        measure.error_split((8, float("nan")), (64, 2e-12))


def test_every_edge_followed_misses_none():
    causes = [1e-9, 2.2e-9, 3.4e-9]
    assert measure.missed_edges(causes, [c + 1.5e-9 for c in causes], 2e-9) == 0


def test_clock_stuck_after_its_first_edge_misses_the_rest():
    causes = [1e-9, 2.2e-9, 3.4e-9, 4.6e-9]
    assert measure.missed_edges(causes, [2.5e-9], 2e-9) == 3


def test_clock_at_half_rate_misses_every_other_edge():
    causes = [1e-9 + 1.2e-9 * k for k in range(8)]
    effects = [c + 0.5e-9 for c in causes[1::2]]
    assert measure.missed_edges(causes, effects, 2e-9) == 4


def test_late_effect_is_a_miss():
    assert measure.missed_edges([1e-9], [4e-9], 2e-9) == 1
    assert measure.missed_edges([1e-9], [2.9e-9], 2e-9) == 0


def test_missed_edges_without_causes_fails():
    with pytest.raises(measure.MeasureError):
        measure.missed_edges([], [1e-9], 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.missed_edges([1e-9], [float("nan")], 2e-9)


def test_narrowest_phase_takes_the_low_phase_in_either_order():
    rises = [1.0e-9, 3.0e-9, 5.0e-9]
    falls = [2.4e-9, 4.2e-9]
    assert measure.narrowest_phase(rises, falls, 0, 6e-9) == pytest.approx(0.6e-9)
    assert measure.narrowest_phase([0.6e-9, 3.0e-9], [2.4e-9], 0, 6e-9) == pytest.approx(0.6e-9)
    assert measure.narrowest_phase([1.0e-9, 3.0e-9], [1.6e-9], 0, 6e-9) == pytest.approx(0.6e-9)


def test_narrowest_phase_of_a_stuck_clock_fails():
    with pytest.raises(measure.MeasureError):
        measure.narrowest_phase([1e-9], [], 0, 6e-9)
    with pytest.raises(measure.MeasureError):
        measure.narrowest_phase([1e-9, 2e-9], [3e-9], 0, 6e-9)
