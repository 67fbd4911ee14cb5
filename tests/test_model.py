import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model_sim  # noqa: E402
from model_sim import PS, DelaySet, ModelError  # noqa: E402

EXACT = 1e-16
OFFSET = 10 * PS
DAC_OFFSET = 52


@pytest.fixture(scope="session", autouse=True)
def built():
    done = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def ring(stage=150 * PS, conv=110 * PS):
    # the start tap reads the stage after the released one, so its first edge passes one launch
    return {"stage_rise": [stage] * 8, "stage_fall": [stage] * 8, "release": [60 * PS] * 3,
            "first_conv": [stage + conv] * 3, "conv_p": [conv] * 4, "conv_n": [conv] * 4, "launch": [[stage, stage] for _ in range(3)]}


def delay_set(rings):
    return DelaySet(rings=rings, start_path=[250 * PS] * 3,
                    end_path={(tap, polarity): 260 * PS for tap in range(4) for polarity in "pn"},
                    arm_path=[400 * PS] * 3, stop_path=350 * PS, dac_offset=DAC_OFFSET)


def reference_width(rings, delays, code, start):
    """Stage events from the start tap's first edge (stage 2s + 1) to edge c of tap (r + s) mod 4, summed by hand."""
    tap = (code % 4 + start) % 4
    events = 2 * ((tap - start) % 4) + 8 * (code // 4)
    width, rising = 0.0, True
    for event in range(1, events + 1):
        position = 2 * start + 1 + event
        rising = (position // 8) % 2 == 0
        width += rings["stage_rise" if rising else "stage_fall"][position % 8]
    polarity = "p" if rising else "n"
    width += rings[f"conv_{polarity}"][tap] + delays.end_path[tap, polarity]
    return width - rings["conv_p"][start] - delays.start_path[start]


def forced_widths(path, folder, trim, codes, start):
    """Widths of the codes from one forced start, in order."""
    periods = [(code, True, start) for code in codes] + [(0, True, start)]
    found = model_sim.widths(path, folder, trim, periods)
    assert found[0] == (0, None)
    assert all(each_start == start for each_start, _ in found[1:])
    return [width for _, width in found[1:]]


CODES = [1, 2, 3, 4, 5, 6, 7, 8, 9, 12, 13, 64, 127, 128, 200, 255]


@pytest.mark.parametrize("start", [0, 1, 2])
def test_uniform_stages_give_code_times_step_plus_offset(tmp_path, start):
    path = delay_set({16: ring()}).write(tmp_path / "uniform.delays")
    widths = forced_widths(path, tmp_path / "run", 16, CODES, start)
    for code, width in zip(CODES, widths):
        assert width == pytest.approx(2 * 150 * PS * code + OFFSET, abs=EXACT), f"code {code}"


def test_one_slow_rising_stage_moves_the_starts_that_cross_it(tmp_path):
    slow = ring()
    slow["stage_rise"][5] += 20 * PS
    # start 2 releases stage 4, so its first launch delay is stage 5's first edge, which its start
    # tap reads
    slow["launch"][2][0] += 20 * PS
    slow["first_conv"][2] += 20 * PS
    delays = delay_set({16: slow})
    path = delays.write(tmp_path / "slow.delays")
    codes = [1, 2, 3, 5, 9, 13]
    by_start = {start: forced_widths(path, tmp_path / f"start{start}", 16, codes, start) for start in range(3)}
    for start, widths in by_start.items():
        for code, width in zip(codes, widths):
            assert width == pytest.approx(reference_width(slow, delays, code, start), abs=EXACT)

    # code 1 crosses stage 5 only from start 1; code 9 crosses it rising twice from start 1
    assert by_start[1][0] - by_start[0][0] == pytest.approx(20 * PS, abs=EXACT)
    assert by_start[2][0] == pytest.approx(by_start[0][0], abs=EXACT)
    assert [by_start[start][4] for start in range(3)] == pytest.approx(
        [2710 * PS + 20 * PS, 2710 * PS + 40 * PS, 2710 * PS + 20 * PS], abs=EXACT)


def test_every_code_from_every_start_on_unequal_delays(tmp_path):
    rings = {"stage_rise": [v * PS for v in (143.0, 156.5, 149.25, 161.0, 138.5, 152.0, 147.75, 158.0)],
             "stage_fall": [v * PS for v in (151.5, 139.0, 163.25, 144.0, 157.5, 141.25, 154.0, 146.5)],
             "release": [v * PS for v in (55.0, 63.5, 71.0)],
             "conv_p": [v * PS for v in (104.0, 117.5, 109.25, 121.0)],
             "conv_n": [v * PS for v in (112.5, 101.0, 118.75, 106.0)]}
    # launch pairs equal to the stage delays that they stand for, so the hand sum holds
    rings["launch"] = [[rings["stage_rise"][(2 * start + 1) % 8], rings["stage_rise"][(2 * start + 2) % 8]]
                       for start in range(3)]
    rings["first_conv"] = [rings["launch"][start][0] + rings["conv_p"][start] for start in range(3)]
    delays = DelaySet(rings={16: rings}, start_path=[v * PS for v in (247.0, 255.5, 251.0)],
                      end_path={(tap, polarity): (258.0 + 3.5 * tap + (4.25 if polarity == "n" else 0)) * PS
                                for tap in range(4) for polarity in "pn"},
                      arm_path=[v * PS for v in (395.0, 408.0, 401.5)], stop_path=360 * PS)
    path = delays.write(tmp_path / "unequal.delays")
    for start in range(3):
        periods = [(code, True, start) for code in range(256)] + [(0, True, start)]
        found = model_sim.records(path, tmp_path / f"start{start}", 16, periods)
        rise = delays.arm_path[start] + rings["release"][start] + rings["first_conv"][start] + delays.start_path[start]
        assert found[1].pulses == 0
        for code in range(1, 256):
            record = found[code + 1]
            assert record.start == start
            assert record.rise == pytest.approx(rise, abs=0.01 * PS)
            assert record.width() == pytest.approx(reference_width(rings, delays, code, start), abs=0.01 * PS)


def law(first, second, trim, low=0, high=31):
    """first at low and second at high on a + b / (K + T)."""
    b = (first - second) / (1 / (DAC_OFFSET + low) - 1 / (DAC_OFFSET + high))
    return first - b / (DAC_OFFSET + low) + b / (DAC_OFFSET + trim)


def swapped_sets(path):
    """The same file with its two sets in the other order."""
    lines = path.read_text().splitlines()
    marks = [index for index, line in enumerate(lines) if line.startswith("set ")]
    end = marks[1] + (marks[1] - marks[0])
    swapped = lines[:marks[0]] + lines[marks[1]:end] + lines[marks[0]:marks[1]] + lines[end:]
    other = path.with_name("swapped.delays")
    other.write_text("\n".join(swapped) + "\n")
    return other


def test_two_sets_give_each_set_at_its_code_and_the_tail_current_law_between(tmp_path):
    path = delay_set({0: ring(200 * PS), 31: ring(120 * PS)}).write(tmp_path / "two.delays")
    for file in (path, swapped_sets(path)):
        for trim, stage in ((0, 200 * PS), (31, 120 * PS)):
            width, = forced_widths(file, tmp_path / f"exact{trim}", trim, [64], 0)
            assert width == pytest.approx(2 * stage * 64 + OFFSET, abs=EXACT)
        for trim in (10, 20):
            stage = law(200 * PS, 120 * PS, trim)
            width, = forced_widths(file, tmp_path / f"between{trim}", trim, [64], 0)
            assert width == pytest.approx(2 * stage * 64 + OFFSET, abs=0.1 * PS)
            linear = 200 * PS + (120 - 200) * PS * trim / 31
            assert abs(width - (2 * linear * 64 + OFFSET)) > 100 * PS


def expected_trim(stage_at):
    return measure.tester_trim(lambda trim: 2 * stage_at(trim))


def test_trim_task_picks_the_tester_code(tmp_path):
    # 2 d(19) = 300.5 ps and 2 d(20) = 299.5 ps, so the tester keeps 19
    def stage_at(trim):
        return 114.25 * PS + 2556 * PS / (DAC_OFFSET + trim)

    path = delay_set({0: ring(stage_at(0)), 31: ring(stage_at(31))}).write(tmp_path / "trim.delays")
    code, steps = model_sim.trim(path, tmp_path / "run")
    wanted, wanted_steps = expected_trim(stage_at)
    assert (code, wanted) == (19, 19)
    assert sorted(steps) == sorted(wanted_steps) == [16, 18, 19, 20, 24]
    for trial, step in steps.items():
        assert step == pytest.approx(wanted_steps[trial], abs=0.01 * PS)


def test_trim_task_does_not_depend_on_the_edge_path(tmp_path):
    # codes 8 and 200 both end on TAPP of their start tap, so start and end paths drop out, but for
    # the mix of starts in each code's periods, which differs by a few periods
    def stage_at(trim):
        return 114.25 * PS + 2556 * PS / (DAC_OFFSET + trim)

    rings = {0: ring(stage_at(0)), 31: ring(stage_at(31))}
    fast = delay_set(rings).write(tmp_path / "fast.delays")
    slow = DelaySet(rings=rings, start_path=[2000 * PS, 2100 * PS, 1900 * PS],
                    end_path={(tap, polarity): (2050 + 20 * tap + (30 if polarity == "n" else 0)) * PS
                              for tap in range(4) for polarity in "pn"},
                    arm_path=[1000 * PS] * 3, stop_path=3000 * PS, dac_offset=DAC_OFFSET).write(tmp_path / "slow.delays")
    code_fast, steps_fast = model_sim.trim(fast, tmp_path / "fast")
    code_slow, steps_slow = model_sim.trim(slow, tmp_path / "slow")
    assert code_fast == code_slow == 19
    assert sorted(steps_fast) == sorted(steps_slow)
    for trial, step in steps_fast.items():
        assert steps_slow[trial] == pytest.approx(step, abs=0.2 * PS)


@pytest.mark.parametrize("stage, wanted, trials", [
    (150 * PS, 31, [16, 24, 28, 30, 31]),
    (140 * PS, 0, [0, 1, 2, 4, 8, 16]),
])
def test_trim_task_at_the_ends_of_the_range(tmp_path, stage, wanted, trials):
    path = delay_set({16: ring(stage)}).write(tmp_path / "flat.delays")
    code, steps = model_sim.trim(path, tmp_path / "run", periods_per_code=6)
    assert code == wanted
    assert sorted(steps) == trials
    assert all(step == pytest.approx(2 * stage, abs=EXACT) for step in steps.values())


def test_sweep_of_uniform_stages(tmp_path):
    path = delay_set({16: ring()}).write(tmp_path / "uniform.delays")
    averaged = model_sim.sweep(path, tmp_path / "run", 16, periods_per_code=2)
    assert averaged[0] == 0
    for code in range(1, 256):
        assert averaged[code] == pytest.approx(2 * 150 * PS * code + OFFSET, abs=EXACT)


GARBLES = {
    "not a number": ("stage_rise 3 150.000000", "stage_rise 3 abc"),
    "trailing text": ("stage_rise 3 150.000000", "stage_rise 3 150.0ps"),
    "negative": ("conv_n 1 110.000000", "conv_n 1 -110"),
    "index past the end": ("stage_fall 7 150.000000", "stage_fall 8 150.0"),
    "unknown entry": ("stop_path 350.000000", "stop_time 350.0"),
    "missing entry": ("arm_path 2 400.000000", ""),
    "given twice": ("release 1 60.000000", "release 1 60.0\nrelease 1 60.0"),
    "no polarity": ("end_path 2 n 260.000000", "end_path 2 x 260.0"),
    "ring entry outside a set": ("dac_offset 52", "dac_offset 52\nconv_p 0 110.0"),
    "no trim code": ("set 16", "set 32"),
    "stop before end": ("stop_path 350.000000", "stop_path 200.0"),
}


@pytest.mark.parametrize("name", sorted(GARBLES))
def test_garbled_delay_file_fails(tmp_path, name):
    path = delay_set({16: ring()}).write(tmp_path / "good.delays")
    old, new = GARBLES[name]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ModelError, match="FATAL"):
        model_sim.widths(path, tmp_path / "run", 16, [(4, True, 0), (0, True, 0)])


def test_missing_delay_file_or_image_fails(tmp_path):
    with pytest.raises(ModelError, match="FATAL"):
        model_sim.sweep(tmp_path / "none.delays", tmp_path / "run", 16, periods_per_code=1)
    path = delay_set({16: ring()}).write(tmp_path / "good.delays")
    with pytest.raises(ModelError, match="run make first"):
        model_sim.run(path, tmp_path / "run", "trim", image=tmp_path / "none.vvp")


def test_delay_set_checks_its_counts():
    rings = ring()
    rings["conv_p"] = rings["conv_p"][:3]
    with pytest.raises(ModelError):
        delay_set({16: rings}).check()
    with pytest.raises(ModelError):
        delay_set({0: ring(), 16: ring(), 31: ring()}).check()


def test_unparsed_model_line_fails():
    with pytest.raises(ModelError, match="not understood"):
        model_sim.parse(["code 3 width 900.0", "warning: something"], model_sim.SWEEP_LINE, "sweep")


def test_fast_launch_shortens_every_code_of_its_start_alone(tmp_path):
    quick = ring()
    # start 1 releases stage 2, so its launch pair stands for stages 3 and 4, and its start tap
    # reads stage 3, so only the second launch falls inside its widths
    quick["launch"] = [[150 * PS, 150 * PS], [80 * PS, 130 * PS], [150 * PS, 150 * PS]]
    quick["first_conv"][1] = (80 + 110) * PS
    path = delay_set({16: quick}).write(tmp_path / "launch.delays")
    codes = [1, 2, 4, 7, 64, 255]
    for start in range(3):
        widths = forced_widths(path, tmp_path / f"start{start}", 16, codes, start)
        shift = -20 * PS if start == 1 else 0.0
        for code, width in zip(codes, widths):
            assert width == pytest.approx(2 * 150 * PS * code + OFFSET + shift, abs=EXACT), f"start {start} code {code}"


def test_release_a_little_below_zero_is_taken(tmp_path):
    early = ring()
    early["release"] = [-3 * PS] * 3
    path = delay_set({16: early}).write(tmp_path / "early.delays")
    found = model_sim.records(path, tmp_path / "run", 16, [(64, True, 0), (0, True, 0)])
    assert found[1].rise == pytest.approx((400 - 3 + 260 + 250) * PS, abs=0.01 * PS)
    assert found[1].width() == pytest.approx(64 * 300 * PS + OFFSET, abs=EXACT)


def test_sweep_marks_codes_that_outlast_the_period(tmp_path):
    # 230 ps stages give 460 ps a code, so codes from about 215 up run past the next CLKIN
    path = delay_set({16: ring(stage=230 * PS)}).write(tmp_path / "slow.delays")
    averaged = model_sim.sweep(path, tmp_path / "run", 16, periods_per_code=3)
    assert averaged[100] == pytest.approx(100 * 460 * PS + OFFSET, abs=0.01 * PS)
    assert averaged[255] is None
    assert averaged[0] == 0.0


def test_starts_that_change_every_period_on_slow_converters(tmp_path):
    # converters and edge paths as slow as the extracted ring's, so that a converter edge is still
    # on its way when the ring stops and the next start's held pattern is set
    slow = ring(conv=560 * PS)
    delays = DelaySet(rings={16: slow}, start_path=[640 * PS] * 3,
                      end_path={(tap, polarity): 650 * PS for tap in range(4) for polarity in "pn"},
                      arm_path=[570 * PS] * 3, stop_path=950 * PS, dac_offset=DAC_OFFSET)
    path = delays.write(tmp_path / "slow.delays")
    periods = [(code, False, 0) for code in (2, 2, 2, 2, 2, 2, 1, 3, 5, 6, 7, 2, 2, 2, 0)]
    found = model_sim.records(path, tmp_path / "run", 16, periods)
    assert len({record.start for record in found[1:]}) == 3
    for previous, record in zip(periods, found[1:]):
        code = previous[0]
        assert record.pulses == (1 if code else 0)
        if code:
            assert record.width() == pytest.approx(2 * 150 * PS * code + 10 * PS, abs=EXACT), f"code {code}"


def test_first_converter_edge_moves_the_start_alone(tmp_path):
    quick = ring()
    quick["first_conv"] = [260 * PS, 230 * PS, 260 * PS]
    path = delay_set({16: quick}).write(tmp_path / "first.delays")
    codes = [1, 4, 64, 255]
    for start in range(3):
        widths = forced_widths(path, tmp_path / f"start{start}", 16, codes, start)
        shift = 30 * PS if start == 1 else 0.0
        for code, width in zip(codes, widths):
            assert width == pytest.approx(2 * 150 * PS * code + OFFSET + shift, abs=EXACT), f"start {start} code {code}"


def test_end_path_longer_than_the_first_half_lap(tmp_path):
    # an end path of 1.15 ns is longer than the first half lap after a fast launch (1.11 ns),
    # so the end flop must take the match at the mux input, not an end path later
    quick = ring()
    quick["launch"] = [[80 * PS, 60 * PS] for _ in range(3)]
    quick["first_conv"] = [(80 + 110) * PS] * 3
    delays = DelaySet(rings={16: quick}, start_path=[1140 * PS] * 3,
                      end_path={(tap, polarity): 1150 * PS for tap in range(4) for polarity in "pn"},
                      arm_path=[570 * PS] * 3, stop_path=1500 * PS, dac_offset=DAC_OFFSET)
    path = delays.write(tmp_path / "long.delays")
    codes = [1, 4, 8, 12, 64]
    for start in range(3):
        widths = forced_widths(path, tmp_path / f"start{start}", 16, codes, start)
        for code, width in zip(codes, widths):
            assert width == pytest.approx(2 * 150 * PS * code + 10 * PS - 90 * PS, abs=EXACT), f"start {start} code {code}"


def test_end_path_longer_than_a_ring_period(tmp_path):
    # a ring period of 2.4 ns is shorter than the 2.6 ns end path, so the end tap's next edge comes
    # while the answer is still on its way and must not drop it
    delays = DelaySet(rings={16: ring()}, start_path=[2590 * PS] * 3,
                      end_path={(tap, polarity): 2600 * PS for tap in range(4) for polarity in "pn"},
                      arm_path=[1900 * PS] * 3, stop_path=3900 * PS, dac_offset=DAC_OFFSET)
    path = delays.write(tmp_path / "longer.delays")
    codes = [4, 8, 64, 255]
    for start in range(3):
        widths = forced_widths(path, tmp_path / f"start{start}", 16, codes, start)
        for code, width in zip(codes, widths):
            assert width == pytest.approx(2 * 150 * PS * code + 10 * PS, abs=EXACT), f"start {start} code {code}"


def test_select_change_just_after_a_start_tap_edge(tmp_path):
    # Delays that the dnl bench recorded at ss, where start 0's path is 26 ps longer than start 2's.
    # Coming out of reset at trim 16, a TAPP0 edge of the reset period's run falls 14 ps before
    # armed drops and the start select moves to start 2, so a path delay that followed the select
    # landed the select's fall before that edge's rise and left the start flop's clock high.
    path = ROOT / "tests" / "cases" / "start_select_race.delays"
    found = model_sim.widths(path, tmp_path / "run", 16, [(8, False, 0)] * 4 + [(0, False, 0)])
    assert found[0] == (0, None)
    assert found[1][0] == 2
    assert all(width is not None for _, width in found[1:4])
