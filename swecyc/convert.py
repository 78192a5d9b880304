"""Figures of the convert bench, from the record and the dump that its deck writes."""

import sys

from . import measure, sequencer, vcd
from .measure import MeasureError
from .records import post

RADIX_BITS = 18
EIGHT = 8
# the eight levels, the overload and zero, then +0.50 V and -0.50 V around an input
# beyond full scale, rebuilt here with the calibrated x; the frames whose codes follow
# cal_done the sequencer also rebuilds with the calibrated weights, and at least the
# last ten levels' must (from the last of the eight on)
LEVELS = 17
CHECKED_LEVELS = 10
RADIX_AGREEMENT = 0.0005
FORCED_LENGTH = 16

# level pairs whose first trits agree: r(1) runs from -0.525 to +0.175 V and
# from -0.175 to +0.525 V, which straddle the calibration's +/-0.35 V
CHORDS = ((-0.6125, -0.2625), (0.2625, 0.6125))


def read_record(text):
    """(scalars, levels, references, held inputs, held first residues) of a bench record."""
    record, levels, references, held, first = {}, [], [], {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "level" and len(words) == 5:
                levels.append((int(words[1]), float(words[2]), float(words[3]), float(words[4])))
            elif words[0] in ("held", "first") and len(words) == 3:
                (held if words[0] == "held" else first)[int(words[1])] = float(words[2])
            elif words[0] == "reference" and len(words) == 4:
                references.append((words[1], float(words[2]), float(words[3])))
            elif len(words) == 2:
                record[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"record line {number} not understood: {line!r}") from None
    return record, sorted(levels), references, held, first


def need(record, *names):
    missing = [name for name in names if name not in record]
    if missing:
        raise MeasureError("record lacks " + ", ".join(missing))
    return [record[name] for name in names]


def edge_trits(signals, later, count):
    """d(1..count), d(k) read from dp and dn just after the clock edge later[k]."""
    return [measure.trit(vcd.level(signals["dp_d"], later[k] + 1e-12), vcd.level(signals["dn_d"], later[k] + 1e-12))
            for k in range(1, count + 1)]


def frames(signals):
    """(sample time, trits d(1..12), edge of the last trit) of every whole frame.

    The input is sampled at the first clock edge after load rises; d(k) is sampled k edges later.
    """
    clock = vcd.edges(signals["clk_d"])
    found = []
    for start in vcd.edges(signals["load_d"]):
        later = [edge for edge in clock if edge > start]
        if len(later) < 13:
            break
        trits = edge_trits(signals, later, 12)
        found.append((later[0], trits, later[12]))
    return found


def level_frames(signals, levels, after=0.0):
    """(trits, edge of the last trit) of the first frame sampled inside each level after a time."""
    frame_list = frames(signals)
    found = []
    for index, start, stop, _ in levels:
        inside = [frame for frame in frame_list if start < frame[0] < stop and frame[0] > after]
        if not inside:
            raise MeasureError(f"level {index} holds no frame sampled after {after:.4e} s")
        found.append(inside[0][1:])
    return found


def conversions(signals, levels, calibrated):
    """(level number, sequencer code, trits) of each level whose frame gives its code after cal_done.

    The sequencer rebuilds a frame with the calibrated weights when cal_done is high as its code is given,
    which holds for the frame sampled just before cal_done rises.
    """
    valid = vcd.edges(signals["code_valid_d"])
    frame_list = frames(signals)
    results = []
    for index, start, stop, _ in levels:
        for sample, trits, last in frame_list:
            codes = [edge for edge in valid if edge >= last]
            if start < sample < stop and codes and codes[0] > calibrated:
                results.append((index, vcd.word(signals, "code", 10, codes[0] + 1e-9), trits))
                break
    return results


def calibration(record, signals):
    """(cal_done time, calibrated x, G from the held residues); fails without cal_done or with cal_error."""
    for name in ("clk_d", "dp_d", "dn_d", "load_d", "code_valid_d", "cal_done_d", "cal_error_d"):
        if name not in signals:
            raise MeasureError(f"dump lacks {name}")
    done = vcd.edges(signals["cal_done_d"])
    if not done:
        raise MeasureError("cal_done never rises")
    end = signals["clk_d"][-1][0] + 1e-9
    if vcd.level(signals["cal_error_d"], end) != 0:
        raise MeasureError("cal_error is set")
    radix = vcd.word(signals, "radix", RADIX_BITS, end) / 2 ** RADIX_BITS
    return done[0], radix, residue_gain(record)


def forced_trits(signals):
    """d(1..16) of the pair's two forced conversions, d(1) forced to 0 and then to +1: the 16-clock frames."""
    for name in ("clk_d", "dp_d", "dn_d", "load_d"):
        if name not in signals:
            raise MeasureError(f"dump lacks {name}")
    clock = vcd.edges(signals["clk_d"])
    loads = vcd.edges(signals["load_d"])
    found = []
    for start, following in zip(loads, loads[1:]):
        later = [edge for edge in clock if edge > start]
        if sum(edge <= following for edge in later) == FORCED_LENGTH:
            found.append(edge_trits(signals, later, FORCED_LENGTH))
    if len(found) != 2:
        raise MeasureError(f"{len(found)} forced frames in the dump, one pair expected")
    return found


def twin_radix(signals):
    """The radix port's x as the calibrator computes it from the forced trits, by its bit-true twin."""
    low, high = forced_trits(signals)
    x_q22, error = sequencer.search(sequencer.pair_deltas([(low, high)]), 1)
    if error:
        raise MeasureError("the search over the forced trits ends at an edge of its range")
    return sequencer.radix_value(sequencer.radix_output(x_q22))


def residue_gain(record):
    """G from the held residues r(1), r(2) of the two forced conversions."""
    r1_zero, r2_zero, r1_up, r2_up = need(record, "r1_zero", "r2_zero", "r1_up", "r2_up")
    vdd = need(record, "vdd")[0]
    dp_zero, dn_zero, dp_up, dn_up = (int(value > 0.5 * vdd) for value in need(record, "dp2_zero", "dn2_zero", "dp2_up", "dn2_up"))
    return measure.loop_gain((r1_zero, r2_zero), (r1_up, r2_up), measure.trit(dp_zero, dn_zero), measure.trit(dp_up, dn_up))


def normal_gain(levels, held, first, trits):
    """Loop gain of normal conversions: the mean over CHORDS of the r(1) step over the held-input step."""
    def level(wanted):
        for (index, _, _, value), level_trits in zip(levels, trits):
            if abs(value - wanted) < 1e-6:
                return index, level_trits
        raise MeasureError(f"no level at {wanted} V for the loop gain")

    gains = []
    for low, high in CHORDS:
        (low_index, low_trits), (high_index, high_trits) = level(low), level(high)
        if low_trits[0] != high_trits[0]:
            raise MeasureError(f"levels {low_index} and {high_index} differ in d(1)")
        need_held = [index for index in (low_index, high_index) if index not in held or index not in first]
        if need_held:
            raise MeasureError(f"record lacks the held input or r(1) of level {need_held[0]}")
        gains.append(measure.chord_gain((held[low_index], first[low_index]), (held[high_index], first[high_index])))
    return sum(gains) / len(gains)


def overload_recovery(inputs, codes):
    """Worst code change of an in-range level converted right after an input beyond full scale (Vref).

    Each such input lies between two conversions of the same level; the one before it is the reference.
    """
    changes = []
    for index, value in enumerate(inputs):
        if abs(value) <= measure.VREF:
            continue
        if not 0 < index < len(inputs) - 1 or inputs[index - 1] != inputs[index + 1]:
            raise MeasureError(f"level {index + 1} at {value} V lies between no two conversions of one level")
        changes.append(abs(codes[index + 1] - codes[index - 1]))
    if not changes:
        raise MeasureError("no level beyond full scale")
    return max(changes)


def radix_figures(radix, levels, held, first, trits):
    gain = normal_gain(levels, held, first, trits)
    return {"normal_g": gain, "radix_error": abs(radix - 1 / gain)}


def figures(record_text, dump_text):
    record, levels, references, held, first = read_record(record_text)
    signals = vcd.read(dump_text)
    calibrated, radix, gain = calibration(record, signals)
    if len(levels) != LEVELS:
        raise MeasureError(f"{len(levels)} levels in the record, not {LEVELS}")
    trits = [level_trits for level_trits, _ in level_frames(signals, levels)]
    codes = [measure.rebuild(level_trits, radix) for level_trits in trits]
    out = {"radix_x": radix, "radix_g": 1 / radix, "residue_g": gain, "radix_twin_difference": radix - twin_radix(signals)}
    for number, (code, level_trits) in enumerate(zip(codes, trits), 1):
        out[f"code{number}"] = code
        out[f"code{number}_x_half"] = measure.rebuild(level_trits, 0.5)
    # the sequencer's own codes, after calibration
    results = conversions(signals, levels, calibrated)
    last = [index for index, _, _, _ in levels[-CHECKED_LEVELS:]]
    checked = [index for index, _, _ in results]
    if any(index not in checked for index in last):
        raise MeasureError(f"levels {last[0]} to {last[-1]} need codes after cal_done, "
                           f"{len(checked)} levels have one")
    for index, code, _ in results:
        out[f"sequencer_code{index}"] = code
    out["codes_checked"] = len(results)
    out["code_mismatches"] = sum(code != measure.rebuild(level_trits, radix) for _, code, level_trits in results)

    vdd, supply, bias = need(record, "vdd", "supply_current", "bias_current")
    out["power_mw"] = measure.power_mw(vdd, supply, bias, [(volts, amperes) for _, volts, amperes in references])

    if any(index not in held for index, _, _, _ in levels[:EIGHT]):
        raise MeasureError("record lacks the held input of a level")
    out["held_input_error_mv"] = 1e3 * max(abs(held[index] - value) for index, _, _, value in levels[:EIGHT])
    inputs = [value for _, _, _, value in levels]
    out.update(radix_figures(radix, levels, held, first, trits))
    out["inl_x_half_lsb"] = measure.best_fit_deviation(inputs[:EIGHT], [measure.rebuild(level_trits, 0.5) for level_trits in trits[:EIGHT]])
    if abs(radix - 1 / gain) > RADIX_AGREEMENT:
        out["radix_disagreement"] = radix - 1 / gain
        return out
    # the line fit stands for the sequencer's codes and radix only while they agree with the twin's
    if out["code_mismatches"] or out["radix_twin_difference"]:
        return out
    eight_inputs, eight_codes = inputs[:EIGHT], codes[:EIGHT]
    out["inl_lsb"] = measure.best_fit_deviation(eight_inputs, eight_codes)
    out["zero_after_overload_lsb"] = abs(codes[EIGHT + 1] - measure.best_fit_line(eight_inputs, eight_codes)(inputs[EIGHT + 1]))
    out["overload_recovery_lsb"] = overload_recovery(inputs, codes)
    return out


def main(argv=None):
    result = post("convert", ["convert.record", "convert.vcd"], figures, argv)
    if result is None:
        return 1
    if "inl_lsb" in result:
        return 0
    if "radix_disagreement" in result:
        print(f"convert: no inl_lsb: calibrated x {result['radix_x']:.6f} and 1/G {1 / result['residue_g']:.6f} from the residues differ by more than {RADIX_AGREEMENT}")
    elif result["radix_twin_difference"]:
        print("convert: no inl_lsb: the calibrator's radix differs from its twin's over the same forced trits")
    else:
        print("convert: no inl_lsb: the sequencer's codes after calibration differ from the codes rebuilt from their trits")
    return 1


if __name__ == "__main__":
    sys.exit(main())
