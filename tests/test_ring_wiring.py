import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from ring_wiring import equivalent_wiring  # noqa: E402

UA = 1e-6


def test_known_answer_inside_an_interval():
    assert equivalent_wiring([10, 20, 30], [207 * UA, 257 * UA, 365 * UA], 232 * UA) == pytest.approx(15)
    assert equivalent_wiring([10, 20, 30], [207 * UA, 257 * UA, 365 * UA], 311 * UA) == pytest.approx(25)


def test_end_points_and_order_of_the_points():
    assert equivalent_wiring([20, 10], [257 * UA, 207 * UA], 207 * UA) == pytest.approx(10)
    assert equivalent_wiring([20, 10], [257 * UA, 207 * UA], 257 * UA) == pytest.approx(20)


def test_a_current_outside_the_points_fails_on_both_sides():
    with pytest.raises(measure.MeasureError):
        equivalent_wiring([10, 20], [207 * UA, 257 * UA], 291 * UA)
    with pytest.raises(measure.MeasureError):
        equivalent_wiring([10, 20], [207 * UA, 257 * UA], 190 * UA)


@pytest.mark.parametrize("wiring, currents, drawn", [
    ([10], [207 * UA], 207 * UA),
    ([10, 20], [207 * UA], 207 * UA),
    ([10, 20], [257 * UA, 207 * UA], 230 * UA),
    ([10, 10], [207 * UA, 257 * UA], 230 * UA),
    ([10, 20], [207 * UA, math.nan], 230 * UA),
    ([10, 20], [207 * UA, 257 * UA], math.inf),
])
def test_garbled_input_fails(wiring, currents, drawn):
    with pytest.raises(measure.MeasureError):
        equivalent_wiring(wiring, currents, drawn)


def test_text_is_not_a_current():
    with pytest.raises(ValueError):
        equivalent_wiring([10, 20], [207 * UA, "257u"], 230 * UA)
