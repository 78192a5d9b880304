import pytest

from swecyc import calibrate, measure
from swecyc.measure import MeasureError

from .test_convert import EIGHT_OVERLOAD_ZERO, GAIN, RADIX, Dump, record


def figures(radix=RADIX, normal_gain=GAIN, levels=EIGHT_OVERLOAD_ZERO, **options):
    dump = Dump(radix, levels=levels, **options)
    return calibrate.figures(record(dump.levels, normal_gain=normal_gain), dump.text())


def test_radix_error_against_normal_conversions():
    assert figures()["radix_error"] == pytest.approx(0, abs=5e-6)
    assert figures(normal_gain=1.995)["radix_error"] == pytest.approx(1 / 1.99 - 1 / 1.995, abs=5e-6)


def test_zero_code_offset_known_answer():
    assert figures()["zero_code_offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures(input_offset=3e-3)["zero_code_offset_lsb"] == pytest.approx(3e-3 / measure.LSB, abs=0.3)
    assert figures(input_offset=-3e-3)["zero_code_offset_lsb"] == pytest.approx(-3e-3 / measure.LSB, abs=0.3)


def test_line_fit_of_the_levels_shows_a_wrong_radix():
    result = figures()
    assert result["inl_lsb"] < 1.0
    assert result["inl_x_half_lsb"] > result["inl_lsb"]


def test_two_zero_levels_fail():
    with pytest.raises(MeasureError, match="zero level"):
        figures(levels=EIGHT_OVERLOAD_ZERO + [0.0])


def test_missing_dump_signal_fails():
    dump = Dump(RADIX)
    text = dump.text().replace(" load_d ", " other_d ")
    with pytest.raises(MeasureError):
        calibrate.figures(record(dump.levels), text)


def test_main_without_files_fails(tmp_path):
    assert calibrate.main([str(tmp_path)]) == 1


def test_radix_comes_from_the_forced_trits_not_the_port():
    result = figures(radix=0.5)
    assert result["radix_x"] == pytest.approx(1 / GAIN, abs=5e-6)
    result = figures(forced_gain=2.01, normal_gain=2.01)
    assert result["radix_x"] == pytest.approx(1 / 2.01, abs=1e-5)
    assert result["radix_error"] == pytest.approx(0, abs=1e-5)
