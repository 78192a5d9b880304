"""The column logic's arithmetic in integers, bit for bit as rtl/swecyc_calibrator.sv and
rtl/swecyc_sequencer.sv compute it."""

# x and the calibrator's powers unsigned Q0.22, the Horner sum signed Q8.22
FRACTION = 22
ONE = 1 << FRACTION
NORMAL_TRITS = 12
FORCED_TRITS = 16
ITERATIONS = 14
MAX_PAIRS = 15

# the column's weight ring: x^1 .. x^13, unsigned Q0.18, rounded from the powers
WEIGHT_FRACTION = 18
RING_WEIGHTS = 13

# search range (0.4706, 0.5333], G in [1.875, 2.125)
X_LOW = 1973790
X_HIGH = 2236963
X_HALF = 1 << (FRACTION - 1)

RADIX_BITS = 18
CODE_MAX = 1023
CODE_MID = 512
# 512 sum d(k) x^k in Q0.18 is the sum shifted right by 9
CODE_SHIFT = WEIGHT_FRACTION - 9


def _trits(trits, count):
    trits = [int(trit) for trit in trits]
    if len(trits) != count or any(trit not in (-1, 0, 1) for trit in trits):
        raise ValueError(f"need {count} trits in -1, 0, +1, got {trits}")
    return trits


def _x(x_q22):
    x_q22 = int(x_q22)
    if not 0 <= x_q22 < ONE:
        raise ValueError(f"x {x_q22} is not unsigned Q0.22")
    return x_q22


def product(value, x_q22):
    """value times x, floored to Q0.22 as the multiplier's bits 51:22."""
    return (value * x_q22) >> FRACTION


def pair_deltas(pairs):
    """delta(k) = sum over pairs of d0(k) - d1(k), indexed by k (entries 0 and 1 unused).

    pairs holds (d0, d1) per pair, each the 16 trits d(1..16) of the conversion
    with d(1) forced to 0 and to +1.
    """
    deltas = [0] * (FORCED_TRITS + 1)
    for low, high in pairs:
        low, high = _trits(low, FORCED_TRITS), _trits(high, FORCED_TRITS)
        for k in range(2, FORCED_TRITS + 1):
            deltas[k] += low[k - 1] - high[k - 1]
    return deltas


def horner(deltas, x_q22):
    """S(x) in signed Q8.22, from delta(16) down to delta(2), then one bare multiply."""
    if len(deltas) != FORCED_TRITS + 1:
        raise ValueError(f"need delta(k) indexed by k = 0..{FORCED_TRITS}")
    delta = [int(value) for value in deltas]
    if any(not -32 <= value < 32 for value in delta[2:]):
        raise ValueError("delta(k) outside the 6-bit register")
    x_q22 = _x(x_q22)

    total = 0
    for step in range(8):
        first = product(total if step else 0, x_q22) + (delta[16 - 2 * step] << FRACTION)
        second = product(first, x_q22)
        if step != 7:
            second += delta[15 - 2 * step] << FRACTION
        total = second
    return total


def search(deltas, pairs):
    """(x in Q0.22, cal_error) from 14 halvings of the range; an end that never moved keeps x = 0.5."""
    pairs = int(pairs)
    if not 1 <= pairs <= MAX_PAIRS:
        raise ValueError(f"{pairs} pairs, 1 to {MAX_PAIRS} allowed")
    target = pairs << FRACTION

    low, high = X_LOW, X_HIGH
    for _ in range(ITERATIONS):
        middle = (low + high) >> 1
        if horner(deltas, middle) > target:
            high = middle
        else:
            low = middle

    if low == X_LOW or high == X_HIGH:
        return X_HALF, True
    return (low + high) >> 1, False


def powers(x_q22, count=RING_WEIGHTS):
    """x^1 .. x^count in Q0.22, each the last one times x, floored, as the calibrator's multiplier gives them."""
    x_q22 = _x(x_q22)
    found = [x_q22]
    while len(found) < count:
        found.append(product(found[-1], x_q22))
    return found


def weights(x_q22, count=NORMAL_TRITS):
    """x^1 .. x^count in Q0.18 as the column's ring holds them: each power rounded half up."""
    shift = FRACTION - WEIGHT_FRACTION
    return [(power + (1 << (shift - 1))) >> shift for power in powers(x_q22, count)]


def code(trits, weights):
    """512 + 512 sum d(k) x^k, rounded half up and clipped to 0..1023."""
    trits = _trits(trits, NORMAL_TRITS)
    if len(weights) != NORMAL_TRITS:
        raise ValueError(f"need {NORMAL_TRITS} weights")
    total = sum(trit * int(weight) for trit, weight in zip(trits, weights))
    rounded = (total + (1 << (CODE_SHIFT - 1))) >> CODE_SHIFT
    return min(CODE_MAX, max(0, rounded + CODE_MID))


def radix_output(x_q22):
    """x rounded to the 18-bit radix port, unsigned Q0.18: the ring's x^1."""
    return (_x(x_q22) + (1 << (FRACTION - RADIX_BITS - 1))) >> (FRACTION - RADIX_BITS)


def code_error_bound(x_q22, count=NORMAL_TRITS, scale=CODE_MID):
    """Largest distance in LSB, over every trit pattern, of scale sum d(k) w(k) from scale sum d(k) x^k in floating point."""
    x = x_value(x_q22)
    return scale * sum(abs(weight / (1 << WEIGHT_FRACTION) - x ** k)
                       for k, weight in enumerate(weights(x_q22, count), 1))


# float helpers

def to_q22(x):
    """Nearest Q0.22 value of x."""
    return _x(round(x * ONE))


def x_value(x_q22):
    return _x(x_q22) / ONE


def radix_value(radix):
    return int(radix) / (1 << RADIX_BITS)
