"""Converter figures from bench records: line fit, offset, power, radix."""

import math

VREF = 0.70
LSB = 2 * VREF / 1024


class MeasureError(ValueError):
    pass


def finite(values, what):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{what}: missing or not finite")
    return values


def best_fit_line(inputs, codes):
    """Least-squares line through (input, code), as a function of the input."""
    inputs, codes = finite(inputs, "inputs"), finite(codes, "codes")
    count = len(inputs)
    if count != len(codes) or count < 3:
        raise MeasureError("line fit needs at least three pairs")
    mean_input, mean_code = sum(inputs) / count, sum(codes) / count
    spread = sum((value - mean_input) ** 2 for value in inputs)
    if spread == 0:
        raise MeasureError("line fit needs distinct inputs")
    slope = sum((value - mean_input) * (code - mean_code) for value, code in zip(inputs, codes)) / spread
    return lambda value: mean_code + slope * (value - mean_input)


def best_fit_deviation(inputs, codes):
    """Worst distance of a code from the least-squares line through (input, code), in codes."""
    line = best_fit_line(inputs, codes)
    return max(abs(code - line(value)) for value, code in zip(finite(inputs, "inputs"), finite(codes, "codes")))


def offset_lsb(change, gain):
    """Input-referred offset from the change r(1) - r(0) of a held zero input over one cycle with d(1) = 0.

    With e0 the error of the held input and e the error each cycle adds, r(0) = e0 and
    r(1) = G e0 + e, so (r(1) - r(0)) / (G - 1) = e0 + e / (G - 1).
    """
    change, gain = finite([change, gain], "offset record")
    if not 1.5 < gain < 2.5:
        raise MeasureError(f"loop gain {gain} is no radix")
    return change / (gain - 1) / LSB


def loop_gain(residues_zero, residues_up, trit_zero, trit_up):
    """Radix from the held residues r(1), r(2) of the two forced conversions.

    The offset and the reference step cancel in the differences:
    G = (r2_zero - r2_up) / (r1_zero - r1_up) + d2_zero - d2_up.
    """
    (r1_zero, r2_zero), (r1_up, r2_up) = finite(residues_zero, "r(1), r(2) of d(1) = 0"), finite(residues_up, "r(1), r(2) of d(1) = +1")
    step = r1_zero - r1_up
    if not 0.5 * VREF < step < 1.5 * VREF:
        raise MeasureError(f"forced step {step:.4f} V is not one reference step")
    if trit_zero not in (-1, 0, 1) or trit_up not in (-1, 0, 1):
        raise MeasureError("trit outside -1, 0, +1")
    return (r2_zero - r2_up) / step + trit_zero - trit_up


def chord_slope(low, high):
    """r(1) step over the held-input step of two (held input, held r(1)) pairs of one d(1)."""
    (input_low, first_low), (input_high, first_high) = finite(low, "held input and r(1)"), finite(high, "held input and r(1)")
    step = input_high - input_low
    if abs(step) < 0.1:
        raise MeasureError(f"held-input step {step:.4f} V is under 0.1 V")
    return (first_high - first_low) / step


def chord_gain(low, high):
    """Loop gain from two (held input, held r(1)) pairs of one d(1), refused outside a radix."""
    gain = chord_slope(low, high)
    if not 1.5 < gain < 2.5:
        raise MeasureError(f"loop gain {gain:.4f} is no radix")
    return gain


def trit(dp, dn):
    """Thermometer decode of the two comparators: 00 -> -1, 01 -> 0, 11 -> +1, 10 -> 0."""
    if dp not in (0, 1) or dn not in (0, 1):
        raise MeasureError("comparator level is neither 0 nor 1")
    return 1 if dp and dn else 0 if dp or dn else -1


def power_mw(vdd, supply_current, bias_current, references):
    """Supply and bias current times vdd, plus what each reference source delivers ((volts, amperes) pairs)."""
    values = finite([vdd, supply_current, bias_current] + [item for pair in references for item in pair], "power record")
    vdd, supply_current, bias_current = values[:3]
    delivered = sum(volts * amperes for volts, amperes in references)
    return 1e3 * (vdd * (supply_current + bias_current) + delivered)


def code_value(trits, radix):
    """Unrounded code from trits d(1..n) and x = 1/G: 512 + 512 sum d(k) x^k."""
    return 512 + 512 * sum(d * radix ** (k + 1) for k, d in enumerate(trits))


def rebuild(trits, radix):
    """code_value rounded and clipped to 0..1023."""
    return min(1023, max(0, math.floor(code_value(trits, radix) + 0.5)))
