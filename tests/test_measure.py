import math

import pytest

from swecyc import measure
from swecyc.measure import MeasureError


def test_line_fit_known_bow():
    inputs = [-0.6125, -0.4375, -0.2625, -0.0875, 0.0875, 0.2625, 0.4375, 0.6125]
    codes = [512 + 731.43 * value for value in inputs]
    codes[3] += 2.0
    worst = measure.best_fit_deviation(inputs, codes)
    assert worst == pytest.approx(2.0 * 7 / 8 - 0.0, abs=0.3)
    assert 1.5 < worst < 2.0


def test_line_fit_ignores_gain_and_offset():
    inputs = [-0.6, -0.2, 0.1, 0.5]
    assert measure.best_fit_deviation(inputs, [100 + 3 * value for value in inputs]) == pytest.approx(0, abs=1e-9)
    assert measure.best_fit_deviation(inputs, [100 - 3 * value for value in inputs]) == pytest.approx(0, abs=1e-9)


def test_line_fit_worst_in_both_orders():
    inputs = [0.0, 1.0, 2.0, 3.0, 4.0]
    low = [0, 1, 2, 3, 4]
    low[1] += 1.0
    low[3] -= 3.0
    high = list(low)
    high[1], high[3] = 1 - 3.0, 3 + 1.0
    assert measure.best_fit_deviation(inputs, low) == pytest.approx(measure.best_fit_deviation(inputs, high), rel=0.5)
    assert measure.best_fit_deviation(inputs, low) > 1.5
    assert measure.best_fit_deviation(inputs, high) > 1.5


@pytest.mark.parametrize("inputs,codes", [([], []), ([1, 2], [1, 2]), ([1, 1, 1], [3, 4, 5]), ([1, 2, float("nan")], [1, 2, 3]), ([1, 2, 3], [1, 2])])
def test_line_fit_refuses_bad_input(inputs, codes):
    with pytest.raises(MeasureError):
        measure.best_fit_deviation(inputs, codes)


def test_offset_known_answer():
    assert measure.offset_lsb(4e-3, 2.0) == pytest.approx(2.926, abs=0.005)
    assert measure.offset_lsb(-4e-3, 2.0) == pytest.approx(-2.926, abs=0.005)
    assert measure.offset_lsb(4e-3, 1.9) == pytest.approx(3.251, abs=0.005)


@pytest.mark.parametrize("residue,gain", [(float("nan"), 2.0), (4e-3, 1.0), (4e-3, 4.0)])
def test_offset_refuses_bad_input(residue, gain):
    with pytest.raises(MeasureError):
        measure.offset_lsb(residue, gain)


def test_loop_gain_from_forced_pair():
    gain, step, offset, vin = 1.99, 0.69, 3e-3, 0.175
    r1_zero, r1_up = gain * vin + offset, gain * vin - step + offset
    r2_zero, r2_up = gain * r1_zero - step + offset, gain * r1_up + step + offset
    assert measure.loop_gain((r1_zero, r2_zero), (r1_up, r2_up), 1, -1) == pytest.approx(gain, abs=1e-9)
    assert measure.loop_gain((r1_zero, r2_zero), (r1_up, r2_up), -1, 1) != pytest.approx(gain, abs=0.5)


def test_loop_gain_refuses_a_wrong_step():
    with pytest.raises(MeasureError):
        measure.loop_gain((0.35, 0.0), (0.34, 0.0), 1, -1)
    with pytest.raises(MeasureError):
        measure.loop_gain((0.35, 0.0), (-0.35, 0.0), 2, -1)


def test_trit_table():
    assert [measure.trit(0, 0), measure.trit(0, 1), measure.trit(1, 1), measure.trit(1, 0)] == [-1, 0, 1, 0]
    with pytest.raises(MeasureError):
        measure.trit(None, 1)


def test_power_known_answer():
    assert measure.power_mw(1.8, 200e-6, 10e-6, [(1.15, 10e-6), (0.45, -10e-6)]) == pytest.approx(0.385, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.power_mw(1.8, float("nan"), 10e-6, [])


def test_rebuild():
    assert measure.rebuild([0] * 12, 0.5) == 512
    assert measure.rebuild([1] + [0] * 11, 0.5) == 768
    assert measure.rebuild([-1] + [0] * 11, 0.5) == 256
    assert measure.rebuild([1] * 12, 0.5) == 1023
    assert measure.rebuild([-1] * 12, 0.5) == 0
    assert measure.rebuild([0, 1] + [0] * 10, 0.52) == 512 + math.floor(512 * 0.52 ** 2 + 0.5)


def test_chord_gain_known_answer_in_both_orders():
    low, high = (0.2625, 2.0 * 0.2625 - 0.7 + 1e-3), (0.6125, 2.0 * 0.6125 - 0.7 + 1e-3)
    assert measure.chord_gain(low, high) == pytest.approx(2.0, abs=1e-12)
    assert measure.chord_gain(high, low) == pytest.approx(2.0, abs=1e-12)
    assert measure.chord_gain((0.2, -0.3), (0.55, 0.3965)) == pytest.approx(1.99, abs=1e-12)


def test_chord_slope_outside_a_radix():
    assert measure.chord_slope((0.05, 0.2), (0.16, 0.64)) == pytest.approx(4.0, abs=1e-12)
    assert measure.chord_slope((0.16, 0.64), (0.05, 0.2)) == pytest.approx(4.0, abs=1e-12)
    assert measure.chord_slope((0.05, 0.2), (0.16, -0.24)) == pytest.approx(-4.0, abs=1e-12)
    for low, high in (((0.05, 0.2), (0.1, 0.4)), ((0.05, float("inf")), (0.16, 0.64))):
        with pytest.raises(MeasureError):
            measure.chord_slope(low, high)


@pytest.mark.parametrize("low,high", [((0.2, -0.3), (0.25, -0.2)), ((0.2, -0.3), (0.55, 1.0)),
                                      ((0.2, -0.3), (0.55, -1.0)), ((0.2, float("nan")), (0.55, 0.4))])
def test_chord_gain_refuses_bad_input(low, high):
    with pytest.raises(MeasureError):
        measure.chord_gain(low, high)


def test_code_value_unrounded():
    assert measure.code_value([0] * 12, 0.5) == 512
    assert measure.code_value([1, -1] + [0] * 10, 0.5) == pytest.approx(512 + 256 - 128)
    assert measure.rebuild([0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0], 0.5) == 513
