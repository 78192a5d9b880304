import math

import pytest

from swecyc import convert, measure, vcd
from swecyc.measure import MeasureError

PERIOD = 1000e-9
GAIN = 1.99
STEP = 0.70
EIGHT_OVERLOAD_ZERO = [-0.6125, -0.4375, -0.2625, -0.0875, 0.0875, 0.2625, 0.4375, 0.6125, 0.70, 0.0]
RECOVERY = [0.50, 0.95, 0.50, 0.0, -0.50, -0.95, -0.50]
LEVELS = EIGHT_OVERLOAD_ZERO + RECOVERY


def convert_trits(value, count=12, gain=GAIN):
    residue, trits = value, []
    for _ in range(count):
        d = 1 if residue > STEP / 4 else -1 if residue < -STEP / 4 else 0
        trits.append(d)
        residue = gain * residue - d * STEP
    return trits


def forced_trits(forced, gain=GAIN, value=STEP / 4):
    """d(1..16) of a conversion of +Vref/4 with d(1) forced."""
    return [forced] + convert_trits(gain * value - forced * STEP, 15, gain)


# the radix that the calibrator's twin finds over the ideal forced trits, 2.5e-6 below 1 / GAIN
RADIX = 0.5025100708007812


class Dump:
    """A value change dump of an ideal converter, one level a frame, edges every PERIOD."""

    def __init__(self, radix=RADIX, levels=LEVELS, error=0, done=True, code_shift=0, input_offset=0.0, done_at=2,
                 forced=(0, 1), forced_gain=GAIN, level_offsets=None):
        self.changes, names = {}, ["clk_d", "dp_d", "dn_d", "load_d", "code_valid_d", "cal_done_d", "cal_error_d"]
        names += [f"code{bit}_d" for bit in range(10)] + [f"radix{bit}_d" for bit in range(18)]
        self.names = names
        for name in names:
            self.set(name, 0.0, 0)
        start = 5
        # the forced pair follows the levels, and a load closes its second frame
        pair = start + 12 * len(levels)
        edges = pair + 32 + 14
        for edge in range(edges):
            self.set("clk_d", edge * PERIOD, 1)
            self.set("clk_d", (edge + 0.5) * PERIOD, 0)
        if done:
            self.set("cal_done_d", done_at * PERIOD, 1)
        self.set("cal_error_d", 2 * PERIOD, error)
        word = round(radix * 2 ** 18)
        for bit in range(18):
            self.set(f"radix{bit}_d", 2 * PERIOD, (word >> bit) & 1)
        self.levels = []
        for number, value in enumerate(levels):
            frame = start + 12 * number
            self.levels.append((number + 1, (frame - 6) * PERIOD, (frame + 6) * PERIOD, value))
            self.set("load_d", frame * PERIOD + 1e-9, 1)
            self.set("load_d", (frame + 1) * PERIOD + 1e-9, 0)
            trits = convert_trits(value + input_offset + (level_offsets or {}).get(number + 1, 0.0))
            for k, d in enumerate(trits, 1):
                when = (frame + k + 0.9) * PERIOD
                self.set("dp_d", when, int(d == 1))
                self.set("dn_d", when, int(d >= 0))
            code = min(1023, max(0, measure.rebuild(trits, radix) + code_shift))
            valid = (frame + 13) * PERIOD + 1e-9
            for bit in range(10):
                self.set(f"code{bit}_d", valid, (code >> bit) & 1)
            self.set("code_valid_d", valid, 1)
            self.set("code_valid_d", valid + PERIOD, 0)
        for number, first in enumerate(forced):
            frame = pair + 16 * number
            self.set("load_d", frame * PERIOD + 1e-9, 1)
            self.set("load_d", (frame + 1) * PERIOD + 1e-9, 0)
            for k, d in enumerate(forced_trits(first, forced_gain), 1):
                when = (frame + k + 0.9) * PERIOD
                self.set("dp_d", when, int(d == 1))
                self.set("dn_d", when, int(d >= 0))
        self.set("load_d", (pair + 32) * PERIOD + 1e-9, 1)
        self.set("load_d", (pair + 33) * PERIOD + 1e-9, 0)

    def set(self, name, time, value):
        self.changes.setdefault(round(time * 1e12), []).append((name, value))

    def text(self):
        codes = {name: chr(33 + index) for index, name in enumerate(self.names)}
        lines = ["$timescale 1 ps $end"] + [f"$var wire 1 {codes[name]} {name} $end" for name in self.names]
        lines += ["$enddefinitions $end"]
        for time in sorted(self.changes):
            lines.append(f"#{time}")
            lines += [f"{value}{codes[name]}" for name, value in self.changes[time]]
        return "\n".join(lines) + "\n"


def record(levels, gain=GAIN, normal_gain=GAIN, drop=()):
    offset, vin = 1e-3, 0.175
    r1_zero, r1_up = gain * vin + offset, gain * vin - STEP + offset
    d2_zero, d2_up = convert_trits(r1_zero, 1)[0], convert_trits(r1_up, 1)[0]
    lines = ["vdd 1.8", "bias_current 10e-6", "supply_current 200e-6", "reference vrefp 1.15 1e-6",
             "reference vcm 0.80 0", "reference vrefn 0.45 -1e-6",
             f"r1_zero {r1_zero}", f"r2_zero {gain * r1_zero - d2_zero * STEP + offset}",
             f"dp2_zero {1.8 * (d2_zero == 1)}", f"dn2_zero {1.8 * (d2_zero >= 0)}",
             f"r1_up {r1_up}", f"r2_up {gain * r1_up - d2_up * STEP + offset}",
             f"dp2_up {1.8 * (d2_up == 1)}", f"dn2_up {1.8 * (d2_up >= 0)}"]
    lines += [f"level {number} {start} {stop} {value}" for number, start, stop, value in levels]
    lines += [f"held {number} {value + 2e-4 * (number == 3)}" for number, _, _, value in levels]
    lines += [f"first {number} {normal_gain * (value + 2e-4 * (number == 3)) - convert_trits(value, 1)[0] * STEP + offset}"
              for number, _, _, value in levels]
    return "\n".join(line for line in lines if not line.startswith(drop)) + "\n"


def run(radix=RADIX, normal_gain=GAIN, **options):
    dump = Dump(radix, **options)
    return convert.figures(record(dump.levels, normal_gain=normal_gain), dump.text())


def test_calibrated_converter_is_linear():
    result = run()
    assert result["residue_g"] == pytest.approx(GAIN, abs=1e-6)
    assert result["radix_g"] == pytest.approx(GAIN, abs=1e-4)
    assert result["inl_lsb"] < 1.0
    assert result["code_mismatches"] == 0
    assert result["power_mw"] == pytest.approx(1.8 * 210e-3 + 1.15e-3 - 0.45e-3, abs=1e-6)
    assert result["code1"] == measure.rebuild(convert_trits(LEVELS[0]), RADIX)
    assert result["zero_after_overload_lsb"] < 1.0
    assert result["held_input_error_mv"] == pytest.approx(0.2, abs=1e-6)


def test_codes_rebuilt_at_half_bow():
    result = run()
    assert result["code8_x_half"] != result["code8"]
    assert result["inl_x_half_lsb"] > result["inl_lsb"]


def test_wrong_radix_prints_no_inl():
    result = run(radix=0.5)
    assert "inl_lsb" not in result
    assert result["radix_disagreement"] == pytest.approx(0.5 - 1 / GAIN, abs=1e-5)


def test_no_cal_done_fails():
    with pytest.raises(MeasureError, match="cal_done"):
        run(done=False)


def test_cal_error_fails():
    with pytest.raises(MeasureError, match="cal_error"):
        run(error=1)


# the code of -0.95 V is clipped at 0 whatever the shift
def test_sequencer_code_mismatch_is_counted():
    result = run(code_shift=-3)
    assert result["codes_checked"] == len(LEVELS)
    assert result["code_mismatches"] == len(LEVELS) - 1
    assert result["sequencer_code1"] == measure.rebuild(convert_trits(LEVELS[0]), RADIX) - 3
    assert result["code1"] == measure.rebuild(convert_trits(LEVELS[0]), RADIX)
    assert "inl_lsb" not in result


# level 8's frame loads at edge 89, is sampled at 90 and gives its code at 102;
# level 7's code comes at 90
def test_frame_sampled_before_cal_done_is_checked_by_its_code():
    result = run(done_at=100.2, code_shift=-3)
    assert result["codes_checked"] == 10
    assert result["sequencer_code8"] == measure.rebuild(convert_trits(LEVELS[7]), RADIX) - 3
    assert "sequencer_code7" not in result
    assert result["code_mismatches"] == 9


def test_sequencer_codes_after_cal_done_pass():
    result = run(done_at=100.2)
    assert result["code_mismatches"] == 0
    assert "inl_lsb" in result


def test_cal_done_after_level_eight_code_fails():
    with pytest.raises(MeasureError, match="levels 8 to 17 need codes after cal_done, 9 levels have one"):
        run(done_at=102.5)


def test_sequencer_codes_are_read_after_cal_done():
    dump = Dump(RADIX)
    late = (5 + 12 * len(LEVELS) + 1.5) * PERIOD
    dump.set("cal_done_d", 2 * PERIOD, 0)
    dump.set("cal_done_d", late, 1)
    with pytest.raises(MeasureError, match="0 levels have one"):
        convert.figures(record(dump.levels), dump.text())


def test_record_with_other_level_count_fails():
    dump = Dump(RADIX, levels=LEVELS + [-0.35])
    with pytest.raises(MeasureError, match="18 levels in the record, not 17"):
        convert.figures(record(dump.levels), dump.text())


def test_garbled_dump_fails():
    dump = Dump(RADIX)
    text = dump.text().replace("#", "@", 3)
    with pytest.raises(MeasureError):
        convert.figures(record(dump.levels), text)


def test_missing_record_line_fails():
    dump = Dump(RADIX)
    text = "\n".join(line for line in record(dump.levels).splitlines() if not line.startswith("r2_up"))
    with pytest.raises(MeasureError, match="r2_up"):
        convert.figures(text, dump.text())


def test_level_without_frame_fails():
    dump = Dump(RADIX)
    levels = list(dump.levels[:-1]) + [(17, 1.0, 1.1, 0.1)]
    with pytest.raises(MeasureError, match="level 17 holds no frame"):
        convert.figures(record(levels), dump.text())


def test_main_without_files_fails(tmp_path):
    assert convert.main([str(tmp_path)]) == 1


def test_radix_error_known_answer():
    assert run()["radix_error"] == pytest.approx(0, abs=5e-6)
    result = run(normal_gain=1.995)
    assert result["normal_g"] == pytest.approx(1.995, abs=1e-9)
    assert result["radix_error"] == pytest.approx(1 / 1.99 - 1 / 1.995, abs=5e-6)
    assert run(normal_gain=1.985)["radix_error"] == pytest.approx(1 / 1.985 - 1 / 1.99, abs=5e-6)


def test_radix_error_needs_first_residues():
    dump = Dump(RADIX)
    with pytest.raises(MeasureError, match="r\\(1\\) of level 8"):
        convert.figures(record(dump.levels, drop=("first 8 ",)), dump.text())


def test_chord_levels_must_agree_in_first_trit():
    levels = [-0.6125, -0.4375, -0.1, -0.0875, 0.0875, 0.2625, 0.4375, 0.6125, 0.70, 0.0] + RECOVERY
    dump = Dump(RADIX, levels=levels)
    with pytest.raises(MeasureError, match="no level at -0.2625"):
        convert.figures(record(dump.levels), dump.text())


def test_twin_radix_of_the_forced_pair_known_answer():
    dump = Dump()
    assert convert.twin_radix(vcd.read(dump.text())) == pytest.approx(1 / GAIN, abs=5e-6)
    assert run()["radix_twin_difference"] == 0


def test_radix_that_differs_from_the_twin_prints_no_inl():
    result = run(radix=RADIX + 2 ** -18)
    assert result["radix_twin_difference"] == pytest.approx(2 ** -18, abs=1e-12)
    assert "inl_lsb" not in result


def test_forced_pair_in_the_wrong_order_fails():
    with pytest.raises(MeasureError, match="edge of its range"):
        run(forced=(1, 0))


def test_dump_without_a_forced_pair_fails():
    with pytest.raises(MeasureError, match="0 forced frames"):
        run(forced=())


def recovery_change(offset):
    """Code change of +0.50 V held off by offset, against +0.50 V."""
    return abs(measure.rebuild(convert_trits(0.50 + offset), RADIX) - measure.rebuild(convert_trits(0.50), RADIX))


def test_overload_recovery_known_answer():
    assert run()["overload_recovery_lsb"] == 0
    result = run(level_offsets={13: 0.005})
    assert result["overload_recovery_lsb"] == recovery_change(0.005)
    assert 3 <= result["overload_recovery_lsb"] <= 4


# levels 13 and 17 follow the overloads of each sign
@pytest.mark.parametrize("offsets", [{13: 0.005, 17: -0.002}, {13: 0.002, 17: -0.005}])
def test_overload_recovery_takes_the_worse_sign(offsets):
    assert run(level_offsets=offsets)["overload_recovery_lsb"] == recovery_change(0.005)


def test_overload_between_unequal_levels_fails():
    levels = EIGHT_OVERLOAD_ZERO + [0.50, 0.95, 0.45, 0.0, -0.50, -0.95, -0.50]
    dump = Dump(RADIX, levels=levels)
    with pytest.raises(MeasureError, match="level 12 at 0.95 V lies between no two conversions"):
        convert.figures(record(dump.levels), dump.text())


def test_no_level_beyond_full_scale_fails():
    with pytest.raises(MeasureError, match="no level beyond full scale"):
        convert.overload_recovery([0.5, 0.70, 0.5], [874, 1023, 874])
