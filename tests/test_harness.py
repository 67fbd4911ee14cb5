import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fine  # noqa: E402
import harness  # noqa: E402

PS = 1e-12


def test_pwl_changes_only_where_the_bit_does():
    text = harness.pwl([(0.0, 1), (50e-9, 1), (150e-9, 0)], 1.8)
    assert text == "0 1.8 1.5e-07 1.8 1.502e-07 0"


def test_stimulus_codes_and_clock():
    periods = [harness.Period(5), harness.Period(200, True, 2)]
    lines, rises = harness.stimulus(periods, 1.8, 3)
    assert rises == pytest.approx([10e-9, 110e-9])
    code0 = next(line for line in lines if line.startswith("vcode0 "))
    code3 = next(line for line in lines if line.startswith("vcode3 "))
    # 5 has bit 0 set and 200 clears it; 200 sets bit 3 half a period before the second rise
    assert "pwl(0 1.8 6e-08 1.8 6.02e-08 0)" in code0
    assert "pwl(0 0 6e-08 0 6.02e-08 1.8)" in code3
    assert any(line.startswith("vtrim1 ") and line.endswith(" 1.8") for line in lines)
    assert any(line.startswith("vtrim2 ") and line.endswith(" 0") for line in lines)


def test_load_waves_rejects_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(pwm)\n0 0\n1e-9 1.8\n2e-9 0\n")
    time, columns = harness.load_waves(good, ["pwm"])
    assert list(time) == [0, 1e-9, 2e-9] and list(columns["pwm"]) == [0, 1.8, 0]
    short = tmp_path / "short.txt"
    short.write_text("time v(pwm) v(clkin)\n0 0\n1e-9 1.8\n")
    with pytest.raises((harness.BenchError, ValueError)):
        harness.load_waves(short, ["pwm", "clkin"])
    with pytest.raises(harness.BenchError):
        harness.load_waves(tmp_path / "absent.txt", ["pwm"])


def ring_waves(step, releases, jitter=None):
    """Ideal tap edges: after each release one tap edge every step, walking the eight nets."""
    time = np.linspace(0, 40e-9, 400001)
    columns = {name: np.zeros_like(time) for name in fine.TAPS}
    for release in releases:
        for index in range(fine.EDGES + 2):
            edge = release + index * step + (jitter[index] if jitter and index < len(jitter) else 0)
            name = fine.TAPS[index % len(fine.TAPS)]
            pulse = (time >= edge) & (time < edge + 0.5e-9)
            columns[name][pulse] = 1.8
    return time, columns


def test_fine_steps_known():
    time, columns = ring_waves(300 * PS, [2e-9, 20e-9])
    steps = fine.fine_steps(time, columns, 1.8, [2e-9, 20e-9])
    assert len(steps) == 2
    for each in steps:
        assert each == pytest.approx([300 * PS] * (fine.EDGES - 1), abs=0.2 * PS)


def test_fine_steps_missing_edges_fail():
    time, columns = ring_waves(300 * PS, [2e-9])
    with pytest.raises(harness.BenchError):
        fine.fine_steps(time, columns, 1.8, [2e-9, 39e-9])


def test_settle_moves_the_clock_and_reset_together():
    lines, rises = harness.stimulus([harness.Period(5), harness.Period(7)], 1.8, 0, first_clock=210e-9)
    assert rises == pytest.approx([210e-9, 310e-9])
    reset = next(line for line in lines if line.startswith("vresetb "))
    assert "pwl(0 0 2.04e-07 0 2.042e-07 1.8)" in reset
    clock = next(line for line in lines if line.startswith("vclkin "))
    assert "pulse(0 1.8 2.0995e-07 " in clock


def test_step_and_offset_known():
    step, offset = 300 * PS, 40 * PS
    found = harness.step_and_offset([8 * step + offset, 200 * step + offset])
    assert found == pytest.approx((step, offset))
    with pytest.raises(harness.measure.MeasureError):
        harness.step_and_offset([200 * step, 8 * step])


def test_control_answer_at_each_process_corner(tmp_path, monkeypatch):
    answer = tmp_path / "control_answer.txt"
    answer.write_text("# generated\nslow 1.8500\nfast 0.4800\ntypical 0.7000\n")
    monkeypatch.setattr(harness.flow, "CONTROL_ANSWER", answer)
    corner = harness.Corner(1.62, -40, "", tmp_path / "cells.spice", tmp_path, "ss")
    assert harness.control_answer(corner) == pytest.approx(1.85e-9)
    assert harness.control_answer(corner.at(vdd=1.8)) == pytest.approx(1.85e-9)
    assert harness.control_answer(harness.Corner(1.98, 125, "", corner.netlist, tmp_path, "ff")) == pytest.approx(0.48e-9)
    assert harness.control_answer(harness.Corner(1.8, 27, "", corner.netlist, tmp_path, "tt")) == pytest.approx(0.70e-9)
    with pytest.raises(harness.BenchError):
        harness.control_answer(harness.Corner(1.8, 27, "", corner.netlist, tmp_path, "sf"))


def test_control_answer_missing_or_garbled_fails(tmp_path, monkeypatch):
    corner = harness.Corner(1.8, 27, "", tmp_path / "cells.spice", tmp_path, "tt")
    monkeypatch.setattr(harness.flow, "CONTROL_ANSWER", tmp_path / "missing.txt")
    with pytest.raises(harness.BenchError):
        harness.control_answer(corner)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("slow 1.85\nfast 0.48\n")
    monkeypatch.setattr(harness.flow, "CONTROL_ANSWER", garbled)
    with pytest.raises(harness.BenchError):
        harness.control_answer(corner)
