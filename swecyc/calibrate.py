"""Calibrate bench figures: the calibrated radix and the radix of the held residues."""

import os
import sys
from pathlib import Path

from . import vcd
from .convert import RADIX_AGREEMENT, calibration, read_record
from .measure import MeasureError


def figures(record_text, dump_text):
    record, _, _ = read_record(record_text)
    _, radix, gain = calibration(record, vcd.read(dump_text))
    return {"radix_x": radix, "radix_g": 1 / radix, "residue_g": gain, "radix_agreement": abs(radix - 1 / gain)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures((folder / "calibrate.record").read_text(), (folder / "calibrate.vcd").read_text())
    except (OSError, MeasureError) as error:
        print(f"calibrate: no figures: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if result["radix_agreement"] > RADIX_AGREEMENT:
        print(f"calibrate: calibrated x and 1/G from the residues differ by more than {RADIX_AGREEMENT}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
