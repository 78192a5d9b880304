import pytest

from swecyc import offset
from swecyc.measure import MeasureError


def record(residue_zero, residue_step, input_zero=0.0, input_step=0.1):
    return f"residue_zero {residue_zero}\nresidue_step {residue_step}\ninput_zero {input_zero}\ninput_step {input_step}\n"


def test_known_answer():
    result = offset.figures(record(4e-3, 4e-3 + 0.2))
    assert result["loop_gain"] == pytest.approx(2.0)
    assert result["offset_lsb"] == pytest.approx(2.926, abs=0.005)


def test_sign_and_gain():
    result = offset.figures(record(-4e-3, -4e-3 + 0.19))
    assert result["offset_signed_lsb"] == pytest.approx(-3.251, abs=0.005)
    assert result["offset_lsb"] == pytest.approx(3.251, abs=0.005)


@pytest.mark.parametrize("text", ["", "residue_zero 1e-3\n", "residue_zero x\nresidue_step 1\ninput_zero 0\ninput_step 0.1\n",
                                  record(1e-3, 0.2, 0.0, 0.0), "residue_zero 1e-3 2\n"])
def test_bad_records_fail(text):
    with pytest.raises(MeasureError):
        offset.figures(text)


def test_main_fails_without_record(tmp_path):
    assert offset.main([str(tmp_path)]) == 1
