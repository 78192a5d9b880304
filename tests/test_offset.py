import pytest

from swecyc import offset
from swecyc.measure import MeasureError


def record(held_zero, residue_zero, residue_step, input_zero=0.0, input_step=0.1):
    return (f"held_zero {held_zero}\nresidue_zero {residue_zero}\nresidue_step {residue_step}\n"
            f"input_zero {input_zero}\ninput_step {input_step}\n")


def test_known_answer():
    # r(0) = 1 mV, r(1) = 4 mV at G = 2: 3 mV, 2.19 LSB
    result = offset.figures(record(1e-3, 4e-3, 4e-3 + 0.2))
    assert result["loop_gain"] == pytest.approx(2.0)
    assert result["offset_signed_lsb"] == pytest.approx(2.1943, abs=0.002)
    assert result["offset_lsb"] == pytest.approx(2.1943, abs=0.002)


def test_held_input_counts_once():
    # e0 = 2 mV held, e = 1 mV a cycle at G = 2: r(0) = 2 mV, r(1) = 5 mV, offset e0 + e = 3 mV
    result = offset.figures(record(2e-3, 5e-3, 5e-3 + 0.2))
    assert result["offset_signed_lsb"] == pytest.approx(3e-3 / offset.measure.LSB, abs=0.002)


def test_signs_of_both_terms():
    # r(0) = -1 mV, r(1) = -4 mV at G = 1.9: -3 mV / 0.9, -2.438 LSB
    result = offset.figures(record(-1e-3, -4e-3, -4e-3 + 0.19))
    assert result["offset_signed_lsb"] == pytest.approx(-2.4381, abs=0.002)
    assert result["offset_lsb"] == pytest.approx(2.4381, abs=0.002)
    # r(0) = +1 mV, r(1) = -2 mV at G = 2: -3 mV, -2.19 LSB
    result = offset.figures(record(1e-3, -2e-3, -2e-3 + 0.2))
    assert result["offset_signed_lsb"] == pytest.approx(-2.1943, abs=0.002)


@pytest.mark.parametrize("text", [
    "",
    "residue_zero 1e-3\n",
    record(1e-3, 4e-3, 0.2).replace("held_zero 0.001\n", ""),
    record(1e-3, 4e-3, 0.2).replace("held_zero 0.001", "held_zero x"),
    record(1e-3, 4e-3, 0.2).replace("held_zero 0.001", "held_zero 1e-3 2"),
    record(1e-3, 4e-3, 0.2).replace("held_zero 0.001", "held_zero nan"),
    "residue_zero x\nresidue_step 1\ninput_zero 0\ninput_step 0.1\n",
    record(1e-3, 4e-3, 0.2, 0.0, 0.0),
    record(1e-3, 4e-3, 4.0),
])
def test_bad_records_fail(text):
    with pytest.raises(MeasureError):
        offset.figures(text)


def test_main_fails_without_record(tmp_path):
    assert offset.main([str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "offset.record").write_text(record(1e-3, 4e-3, 4e-3 + 0.2))
    assert offset.main([str(tmp_path)]) == 0
    assert "offset_lsb = 2.19" in capsys.readouterr().out
