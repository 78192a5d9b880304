"""Calibrate bench figures: the calibrated radix and the radix of the held residues."""

import sys

from . import vcd
from .convert import RADIX_AGREEMENT, calibration, read_record
from .records import post


def figures(record_text, dump_text):
    record = read_record(record_text)[0]
    _, radix, gain = calibration(record, vcd.read(dump_text))
    return {"radix_x": radix, "radix_g": 1 / radix, "residue_g": gain, "radix_agreement": abs(radix - 1 / gain)}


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
