import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import reset_test  # noqa: E402


def test_summary_known_answer():
    text = "first unknown at 250.10 ns: PWM 0\nreset test: samples 17100, unknown 12198, pulses 1\n"
    assert reset_test.parse_summary(text) == (17100, 12198, 1)


def test_last_summary_line_counts():
    text = "reset test: samples 10, unknown 3, pulses 0\nreset test: samples 20, unknown 0, pulses 6\n"
    assert reset_test.parse_summary(text) == (20, 0, 6)


def test_missing_or_empty_summary_fails():
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse_summary("reset test: samples 20, unknown , pulses 6\n")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse_summary("")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse_summary("reset test: samples 0, unknown 0, pulses 0\n")
