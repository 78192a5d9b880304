import pytest

from swecyc import sequencer, vectors
from swecyc.measure import VREF

HALF = [(1 << (sequencer.WEIGHT_FRACTION - 1)) >> k for k in range(12)]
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
    assert sequencer.weights(sequencer.X_HALF, 13) == HALF + [HALF[-1] // 2]


def test_powers_floored_at_most_two_steps_low():
    x_q22 = sequencer.to_q22(0.52)
    x = x_q22 / sequencer.ONE
    for k, power in enumerate(sequencer.powers(x_q22), 1):
        assert 0 <= x ** k * sequencer.ONE - power < 2


def test_weights_round_the_powers():
    x_q22 = sequencer.to_q22(0.52)
    x = x_q22 / sequencer.ONE
    scale = 1 << sequencer.WEIGHT_FRACTION
    weights = sequencer.weights(x_q22, 13)
    assert len(weights) == 13
    for k, weight in enumerate(weights, 1):
        assert abs(x ** k * scale - weight) < 0.5 + 2 / 16
    # the ring's x^1 is the radix port
    assert weights[0] == sequencer.radix_output(x_q22)
    # 0.52 is 136314.88 in Q0.18: x^1 rounds up
    assert sequencer.weights(2181038)[0] == (2181038 + 8) >> 4 == 136315


# the rebuilt code against floating point with the same x, at both ends of the search range and between
@pytest.mark.parametrize("x_q22", [sequencer.X_LOW + 1, sequencer.X_LOW + 2, sequencer.X_HALF - 1,
                                   sequencer.to_q22(0.51), sequencer.X_HIGH - 1, sequencer.X_HIGH])
def test_code_within_five_hundredths_of_exact(x_q22):
    assert sequencer.code_error_bound(x_q22) <= 0.05
    # 13 weights on the 11-bit scale of 13-trit frames
    assert sequencer.code_error_bound(x_q22, 13, 1024) <= 0.05


def test_code_error_bound_over_the_range():
    worst = max(sequencer.code_error_bound(x_q22) for x_q22 in range(sequencer.X_LOW + 1, sequencer.X_HIGH + 1, 97))
    assert 0.002 < worst <= 0.05


def test_code_error_bound_known_answers():
    # exact powers of two: no error
    assert sequencer.code_error_bound(sequencer.X_HALF) == 0
    # one weight off by one step: 512 / 2^18 of a code, and twice that on the 11-bit scale
    x_q22 = sequencer.X_HALF + 16
    x = sequencer.x_value(x_q22)
    exact = [x ** k * (1 << sequencer.WEIGHT_FRACTION) for k in range(1, 13)]
    expected = 512 * sum(abs(weight - value) for weight, value in zip(sequencer.weights(x_q22), exact)) / (1 << 18)
    assert sequencer.code_error_bound(x_q22) == pytest.approx(expected, rel=1e-12)
    assert sequencer.code_error_bound(x_q22, 12, 1024) == pytest.approx(2 * expected, rel=1e-12)


def test_codes_of_every_pattern_within_the_bound():
    x_q22 = sequencer.X_HIGH
    x = sequencer.x_value(x_q22)
    weights = sequencer.weights(x_q22)
    bound = sequencer.code_error_bound(x_q22)
    for value in (-0.69, -0.31, -0.02, 0.0, 0.17, 0.44, 0.68):
        trits = vectors.ideal_trits(value, 1 / x, 12)
        fixed = 512 * sum(trit * weight for trit, weight in zip(trits, weights)) / (1 << sequencer.WEIGHT_FRACTION)
        exact = 512 * sum(trit * x ** k for k, trit in enumerate(trits, 1))
        assert abs(fixed - exact) <= bound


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
    lambda: sequencer.powers(sequencer.ONE),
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


def test_vectors_share_the_calibrator():
    built = vectors.build()
    assert built.busy_starts >= 1
    text = built.text()
    # every column calibrates, at P = 1, 2, 8 and 15
    for column in range(vectors.COLUMNS):
        assert f"@{column} calibrate" in text
    pairs = {int(line.split()[2]) for line in text.splitlines() if line.split()[1:2] == ["calibrate"]}
    assert {1, 2, 8, 15} <= pairs
