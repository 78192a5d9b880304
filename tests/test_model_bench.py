import numpy as np
import pytest

from swecyc import model, model_bench
from swecyc.measure import MeasureError

GOOD = "tests/cases/transfer_good.record"


def good():
    with open(GOOD) as handle:
        return handle.read()


def test_transfer_record_read():
    transfer = model_bench.read_transfer(good())
    assert transfer["input"][0] == -0.69
    assert transfer["residue"][8] == 0.669483
    assert transfer["dn"][3] == 1.8


@pytest.mark.parametrize("damage", ["missing", "garbled", "count", "order", "nan"])
def test_transfer_record_refused(damage):
    text = good()
    if damage == "missing":
        text = text.replace("residue_4 -0.00030575\n", "")
    elif damage == "garbled":
        text = text.replace("held_2 -0.203237", "held_2 -0.203237 V")
    elif damage == "count":
        text = text.replace("levels 9", "levels 8")
    elif damage == "order":
        text = text.replace("input_5 0.145", "input_5 -0.3")
    else:
        text = text.replace("residue_6 -0.294654", "residue_6 nan")
    with pytest.raises(MeasureError):
        model_bench.read_transfer(text)


def test_match_error_is_the_worst_either_way():
    converter = model.Converter(model.ideal_blocks(), noise=False)
    inputs = np.array([-0.5, 0.1, 0.3])
    exact = converter.residue_transfer(inputs)
    for errors in ([0.5e-3, -2e-3, 1e-3], [-2e-3, 0.5e-3, 1e-3], [1e-3, 0.5e-3, 2e-3]):
        transfer = {"input": inputs, "residue": exact + np.array(errors)}
        worst, _ = model_bench.match_error(converter, transfer)
        assert worst == pytest.approx(2.0, abs=1e-6)


def test_transfer_deck_takes_the_run_cells():
    deck = model_bench.transfer_deck("/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("spice/swecyc_core.spice" in line for line in lines)
    assert any(line.startswith(".subckt swecyc_adc") for line in lines)
