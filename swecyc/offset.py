"""Offset bench figure: (r(1) - r(0)) / (G - 1) of a zero input with d(1) = 0, in LSB."""

import sys

from . import measure
from .measure import MeasureError
from .records import post, read_pairs


def figures(text):
    held_zero, residue_zero, residue_step, input_zero, input_step = read_pairs(
        text, ["held_zero", "residue_zero", "residue_step", "input_zero", "input_step"])
    if abs(input_step - input_zero) < 0.01:
        raise MeasureError("gain step under 10 mV")
    gain = (residue_step - residue_zero) / (input_step - input_zero)
    offset = measure.offset_lsb(residue_zero - held_zero, gain)
    return {"loop_gain": gain, "offset_signed_lsb": offset, "offset_lsb": abs(offset)}


def main(argv=None):
    return 0 if post("offset", ["offset.record"], figures, argv) else 1


if __name__ == "__main__":
    sys.exit(main())
