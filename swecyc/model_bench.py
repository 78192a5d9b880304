"""The model benches: block parameters at the run's corner or sample, then the model's figures."""

import json
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks as block_benches
from . import model, sequencer
from .convert import CHORDS
from .measure import MeasureError
from .records import read_pairs

ROOT = Path(__file__).resolve().parent.parent
TRANSFER_DECK = ROOT / "benches" / "model_transfer.sp"
TRANSFER_LEVELS = 9

# forced pairs of the product, from the noise study (Calibration in the datasheet)
PAIRS = 8


def transfer_deck(header, netlist):
    """The transfer bench with the run's models and cells, and the converter's own SPICE levels."""
    return block_benches.converter_deck(TRANSFER_DECK, header, netlist)


def read_transfer(text):
    """Inputs, held inputs, held r(1) and comparator levels of the transfer record."""
    (count,) = read_pairs(text, ["levels"])
    if count != TRANSFER_LEVELS:
        raise MeasureError(f"transfer record has {count} levels, not {TRANSFER_LEVELS}")
    names = [f"{kind}_{level}" for level in range(TRANSFER_LEVELS)
             for kind in ("input", "held", "residue", "dp", "dn")]
    values = np.array(read_pairs(text, ["levels", *names])[1:]).reshape(TRANSFER_LEVELS, 5)
    if not np.all(np.isfinite(values)):
        raise MeasureError("transfer record holds a value that is not finite")
    inputs, held, residues, dp, dn = values.T
    if np.any(np.diff(inputs) <= 0.02):
        raise MeasureError("transfer inputs do not rise level by level")
    return {"input": inputs, "held": held, "residue": residues, "dp": dp, "dn": dn}


def run_transfer(directory):
    deck = directory / "transfer.sp"
    deck.write_text(transfer_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    block_benches.run_ngspice(deck)
    record = directory / "transfer.record"
    if not record.exists():
        raise MeasureError("transfer deck wrote no record, see transfer.log")
    return read_transfer(record.read_text())


def match_error(converter, transfer):
    """Worst difference of the model's r(1) from the transistors', in mV."""
    predicted = converter.residue_transfer(transfer["input"])
    difference = predicted - transfer["residue"]
    return float(np.max(np.abs(difference)) * 1e3), predicted


def seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else 1


def corner_figures(blocks, transfer, noise_seed):
    converter = model.Converter(blocks, noise=True, seed=noise_seed)
    x_q22, error = converter.calibrate(PAIRS)
    codes = converter.convert(model.tone(), x_q22)
    figures = model.spectrum(codes)
    worst, predicted = match_error(converter, transfer)
    # the convert bench's radix check on the model, noise off as ngspice's devices are silent
    quiet = model.Converter(blocks, noise=False)
    chords = model.radix_against_chords(quiet, quiet.calibrate(PAIRS)[0], CHORDS)
    curve = np.linspace(-model.VREF, model.VREF, 281)
    return {
        "sndr_db": figures["sndr_db"],
        "sfdr_db": figures["sfdr_db"],
        "enob": figures["enob"],
        "match_error_mv": worst,
        "model_radix": 1 / sequencer.x_value(x_q22),
        "model_cal_error": int(error),
        "model_x": chords["x"],
        "model_chord_gain": chords["chord_gain"],
        "model_x_error": chords["x_error"],
        "noise_estimate_uv": blocks.input_noise() * 1e6,
    }, {"levels_dbfs": figures["levels_dbfs"].tolist(), "codes": codes.tolist(),
        "transfer_input": transfer["input"].tolist(), "transfer_residue": transfer["residue"].tolist(),
        "model_residue": predicted.tolist(), "curve_input": curve.tolist(),
        "curve_residue": converter.residue_transfer(curve).tolist()}


def mismatch_figures(blocks, noise_seed):
    converter = model.Converter(blocks, noise=True, seed=noise_seed)
    x_q22, error = converter.calibrate(PAIRS)
    figures = model.linearity(*model.transition_levels(converter, x_q22))
    return {
        "dnl_lsb": figures["dnl_lsb"],
        "missing_codes": figures["missing_codes"],
        "inl_lsb": figures["inl_lsb"],
        "lowest_code": figures["lowest_code"],
        "highest_code": figures["highest_code"],
        "model_radix": 1 / sequencer.x_value(x_q22),
        "model_cal_error": int(error),
    }, {"codes": figures["codes"].tolist(), "dnl": figures["dnl"].tolist(), "inl": figures["inl"].tolist()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("corner", "mismatch"):
        print("usage: python3 -m swecyc.model_bench corner|mismatch")
        return 2
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = block_benches.measure(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        blocks = model.blocks_from(values)
        if argv[0] == "corner":
            figures, curves = corner_figures(blocks, run_transfer(directory), seed())
        else:
            figures, curves = mismatch_figures(blocks, seed())
    except (KeyError, OSError, MeasureError) as error:
        print(f"model: no figures: {error}")
        return 1
    usage = os.times()
    figures["cpu_seconds"] = usage.user + usage.system + usage.children_user + usage.children_system
    (directory / "model.json").write_text(json.dumps({"figures": figures, **curves}))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
