"""Calibrate bench figures: the calibrated radix against the loop gain of the residues, and the offset of a zero input."""

import sys

from . import measure, vcd
from .convert import RADIX_AGREEMENT, level_frames, radix_figures, read_record, residue_gain, twin_radix
from .measure import MeasureError
from .records import post


def figures(record_text, dump_text):
    record, levels, _, held, first = read_record(record_text)
    signals = vcd.read(dump_text)
    # the deck ends before the calibrator would: its twin searches the forced trits, as convert checks
    radix, gain = twin_radix(signals), residue_gain(record)
    out = {"radix_x": radix, "radix_g": 1 / radix, "residue_g": gain, "radix_agreement": abs(radix - 1 / gain)}
    trits = [level_trits for level_trits, _ in level_frames(signals, levels)]
    out.update(radix_figures(radix, levels, held, first, trits))

    inputs = [value for _, _, _, value in levels]
    zero = [level_trits for value, level_trits in zip(inputs, trits) if value == 0]
    if len(zero) != 1:
        raise MeasureError("record holds no single zero level")
    out["zero_code_offset_lsb"] = measure.code_value(zero[0], radix) - 512
    out["inl_lsb"] = measure.best_fit_deviation(inputs, [measure.rebuild(level_trits, radix) for level_trits in trits])
    out["inl_x_half_lsb"] = measure.best_fit_deviation(inputs, [measure.rebuild(level_trits, 0.5) for level_trits in trits])
    return out


def main(argv=None):
    result = post("calibrate", ["calibrate.record", "calibrate.vcd"], figures, argv)
    if result is None:
        return 1
    if result["radix_agreement"] > RADIX_AGREEMENT:
        print(f"calibrate: calibrated x and 1/G from the residues differ by more than {RADIX_AGREEMENT}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
