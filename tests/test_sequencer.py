import pytest

from swecyc import sequencer, vectors
from swecyc.measure import VREF

HALF = [sequencer.X_HALF >> k for k in range(12)]
# search step over the range, in Q0.22
STEP = (sequencer.X_HIGH - sequencer.X_LOW) / 2 ** sequencer.ITERATIONS


def deltas_of(*values):
    """delta(2), delta(3), ... indexed by k."""
    deltas = [0] * 17
    deltas[2:2 + len(values)] = values
    return deltas


def calibrated(gain, pairs=1, seed=None):
    return sequencer.search(sequencer.pair_deltas(vectors.forced_pairs(gain, pairs, seed)), pairs)


def test_ideal_loop_known_trits():
    assert vectors.ideal_trits(0.175, 2.0, 4, forced=0) == [0, 1, 0, 0]
    assert vectors.ideal_trits(0.175, 2.0, 4, forced=1) == [1, -1, 0, 0]
    assert vectors.ideal_trits(0.5, 2.0, 3) == [1, 1, 0]
    assert vectors.ideal_trits(-0.5, 2.0, 3) == [-1, -1, 0]


def test_horner_known_sums():
    assert sequencer.horner(deltas_of(2), sequencer.X_HALF) == sequencer.ONE
    assert sequencer.horner(deltas_of(0, 1), sequencer.X_HALF) == sequencer.ONE // 4
    assert sequencer.horner(deltas_of(0, -1), sequencer.X_HALF) == -sequencer.ONE // 4
    # floored at every multiply: 3 x^2 at x = 0.52, below the exact value by at most two steps
    x_q22 = sequencer.to_q22(0.52)
    exact = 3 * (x_q22 / sequencer.ONE) ** 2 * sequencer.ONE
    assert 0 <= exact - sequencer.horner(deltas_of(0, 3), x_q22) < 2


def test_search_finds_root_of_known_sum():
    x_q22, error = sequencer.search(deltas_of(2), 1)
    assert not error
    assert abs(x_q22 - sequencer.X_HALF) <= STEP
    # a sum of 2x - x^2 = 1 has its root at x = 1 only: past the range
    assert sequencer.search(deltas_of(2, -1), 1) == (sequencer.X_HALF, True)


@pytest.mark.parametrize("gain", [1.90, 1.95, 2.0, 2.05, 2.10])
def test_search_finds_x_of_known_radix(gain):
    x_q22, error = calibrated(gain)
    assert not error
    assert sequencer.x_value(x_q22) == pytest.approx(1 / gain, abs=2e-5)


def test_search_sums_pairs():
    single = deltas_of(2, 0, 0, 1, -1)
    fifteen = [15 * value for value in single]
    assert abs(sequencer.search(fifteen, 15)[0] - sequencer.search(single, 1)[0]) <= STEP
    # the target is the number of pairs: one pair's sum against 15 finds no root
    assert sequencer.search(single, 15)[1]


def test_pair_deltas_sum_each_pair():
    low, high = vectors.ideal_trits(0.175, 2.0, 16, forced=0), vectors.ideal_trits(0.175, 2.0, 16, forced=1)
    assert sequencer.pair_deltas([(low, high)]) == deltas_of(2)
    assert sequencer.pair_deltas([(low, high)] * 3) == deltas_of(6)
    assert sequencer.pair_deltas([(high, low)]) == deltas_of(-2)


def test_drifted_pairs_move_the_summed_x():
    x_q22, error = calibrated(1.95, 15, seed=1)
    first = sequencer.search(sequencer.pair_deltas(vectors.forced_pairs(1.95, 15, 1)[:1]), 1)[0]
    assert not error
    assert x_q22 != first
    assert sequencer.x_value(x_q22) == pytest.approx(1 / 1.95, abs=2e-5)


@pytest.mark.parametrize("gain", [1.86, 2.14])
def test_root_outside_range_sets_cal_error(gain):
    assert calibrated(gain) == (sequencer.X_HALF, True)


def test_negated_sum_sets_cal_error():
    assert sequencer.search(deltas_of(-2), 1) == (sequencer.X_HALF, True)


@pytest.mark.parametrize("gain", [1.875, 2.125])
def test_roots_just_inside_range(gain):
    x_q22, error = calibrated(gain)
    assert not error
    assert sequencer.x_value(x_q22) == pytest.approx(1 / gain, abs=2e-5)


def test_weights_of_half_are_exact():
    assert sequencer.weights(sequencer.X_HALF) == HALF


def test_weights_floored_at_most_twelve_steps_low():
    x_q22 = sequencer.to_q22(0.52)
    x = x_q22 / sequencer.ONE
    for k, weight in enumerate(sequencer.weights(x_q22), 1):
        assert 0 <= x ** k * sequencer.ONE - weight < 12


def test_code_known_answers():
    zeros = [0] * 12
    assert sequencer.code(zeros, HALF) == 512
    assert sequencer.code([1] + zeros[1:], HALF) == 768
    assert sequencer.code([-1] + zeros[1:], HALF) == 256
    assert sequencer.code([1, -1] + zeros[2:], HALF) == 640
    # 512 + 512 (0.52 + 0.52^2) = 916.68
    assert sequencer.code([1, 1] + zeros[2:], sequencer.weights(sequencer.to_q22(0.52))) == 917
    assert sequencer.code([-1, -1] + zeros[2:], sequencer.weights(sequencer.to_q22(0.52))) == 107


def test_code_rounds_half_up():
    # d(10) weighs 512 / 1024 = half a code at x = 0.5
    tenth = [0] * 9 + [1, 0, 0]
    assert sequencer.code(tenth, HALF) == 513
    assert sequencer.code([-trit for trit in tenth], HALF) == 512


def test_code_clips_both_ends():
    # 1023.875 rounds to 1024
    assert sequencer.code([1] * 12, HALF) == 1023
    assert sequencer.code([-1] * 12, HALF) == 0
    wide = sequencer.weights(sequencer.to_q22(0.53))
    assert sequencer.code([1] * 12, wide) == 1023
    assert sequencer.code([-1] * 12, wide) == 0
    assert sequencer.code([1, 1, 1, 1] + [0] * 8, wide) == 1023
    assert sequencer.code([-1, -1, -1, -1] + [0] * 8, wide) == 0


@pytest.mark.parametrize("gain", [1.90, 2.0, 2.10])
def test_calibrated_codes_follow_the_input(gain):
    weights = sequencer.weights(calibrated(gain)[0])
    for index in range(121):
        value = -0.6 + 0.01 * index
        code = sequencer.code(vectors.ideal_trits(value, gain, 12), weights)
        assert abs(code - (512 + 512 * value / VREF)) < 0.65


def test_radix_output_rounds():
    assert sequencer.radix_output(sequencer.X_HALF) == 131072
    assert sequencer.radix_output(7) == 0
    assert sequencer.radix_output(8) == 1
    assert sequencer.radix_output(sequencer.X_HIGH) == 139810
    assert sequencer.radix_value(131072) == 0.5


@pytest.mark.parametrize("call", [
    lambda: sequencer.code([2] + [0] * 11, HALF),
    lambda: sequencer.code([0] * 11, HALF),
    lambda: sequencer.code([0] * 12, HALF[:11]),
    lambda: sequencer.search(deltas_of(2), 0),
    lambda: sequencer.search(deltas_of(2), 16),
    lambda: sequencer.search([2] * 15, 1),
    lambda: sequencer.search(deltas_of(40), 15),
    lambda: sequencer.weights(-1),
    lambda: sequencer.weights(sequencer.ONE),
    lambda: sequencer.pair_deltas([([0] * 16, [0] * 15)]),
])
def test_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_committed_vectors_are_fresh():
    assert vectors.PATH.read_text() == vectors.build().text()


def test_vectors_exercise_calibrated_weights():
    built = vectors.build()
    assert built.queued_calibrated >= 200
    assert built.calibrated_differ >= 200
