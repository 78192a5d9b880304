import json
import math
from pathlib import Path

import pytest

from swecyc import blocks
from swecyc.measure import MeasureError

CASES = Path(__file__).parent / "cases"
HEADER = "* tt sample 3\n.option seed=3\n.temp 27\n.param vdd=1.8\n"


def good_text():
    return (CASES / "blocks_good.record").read_text()


def parameters(text=None, header=HEADER, cpu_seconds=6.5):
    values = blocks.read_record(good_text() if text is None else text)
    return blocks.parameters_from(values, header, cpu_seconds)


def replaced(*pairs):
    text = good_text()
    for old, new in pairs:
        assert old in text
        text = text.replace(old, new)
    return text


def test_good_record_known_values():
    result = parameters()
    assert list(result) == list(blocks.KEYS)
    assert result["corner"] == "tt_sample_3"
    assert result["temperature_c"] == 27.0
    assert result["vdd_v"] == 1.8
    assert result["vref_v"] == pytest.approx(1.14981 - 0.45019, rel=1e-12)
    assert result["cs_f"] == [5.27151e-13, 5.27214e-13]
    # Cf with X's couplings to Ch's far plate and to the output, which carry the output in amplify
    assert result["cf_f"] == pytest.approx(
        [5.20372e-13 + 4.02129e-15 + 5.19863e-22, 5.20126e-13 + 3.65443e-15 - 5.17706e-22], rel=1e-12)
    assert result["x_total_f"] == [1.101e-12, 1.10123e-12]
    # Ch with its input-side plate's coupling to cfp and outp, which is ch_output
    assert result["ch_output_f"] == pytest.approx(
        [7.95349e-15 + 2.27271e-16, 8.49352e-15 - 2.26092e-16], rel=1e-12)
    assert result["ch_f"] == pytest.approx(
        [1.04318e-12 + 7.95349e-15 + 2.27271e-16, 1.04323e-12 + 8.49352e-15 - 2.26092e-16], rel=1e-12)
    assert result["hold_total_f"] == [1.09377e-12, 1.09444e-12]
    assert result["ota_input_f"] == [5.81113e-13, 5.82044e-13]
    assert result["ota_output_v"] == [round(-0.9 + 0.05 * point, 2) for point in range(37)]
    assert len(result["ota_input_v"]) == 37
    assert result["ota_input_v"][0] == 0.000190778
    assert result["ota_input_v"][18] == -3.80467e-09
    assert result["ota_input_v"][36] == -0.000190281
    # the meter feeds outp and takes from outn
    assert result["slew_current_a"] == [1.85047e-05, 1.87553e-05]
    assert result["tau_amplify_s"] == pytest.approx(1 / (2 * math.pi * 9.85964e6), rel=1e-12)
    assert result["tau_hold_s"] == pytest.approx(1 / (2 * math.pi * 1.67978e7), rel=1e-12)
    assert result["noise_density_v2_hz"] == 3.14946e-16
    assert result["noise_density_10khz_v2_hz"] == 3.32636e-15
    assert result["threshold_up_v"] == 0.173975
    assert result["threshold_down_v"] == -0.173975
    assert result["cpu_seconds"] == 6.5


def test_kick_table_known_values():
    result = parameters()
    assert result["kick_held_v"][0] == -0.693736 and result["kick_held_v"][10] == 0.694064
    # the step the strobe leaves: after p1 falls less before the strobe, either sign
    assert result["kick_input_v"][0] == pytest.approx(0.00180058 - 0.000363744, rel=1e-12)
    assert result["kick_input_v"][10] == pytest.approx(-0.00190106 + 0.000137265, rel=1e-12)
    assert result["kick_trit"] == [-1] * 4 + [0] * 3 + [1] * 4


def test_kick_levels_in_any_order():
    text = good_text()
    for kind in ("held", "before", "carried", "dp", "dn"):
        text = text.replace(f"kick_{kind}_0 ", "swap ").replace(f"kick_{kind}_9 ", f"kick_{kind}_0 ")
        text = text.replace("swap ", f"kick_{kind}_9 ")
    result, ordered = parameters(text), parameters()
    for key in ("kick_held_v", "kick_input_v", "kick_trit"):
        assert result[key] == ordered[key]


def test_thresholds_keep_their_sides():
    result = parameters(replaced(("threshold_up 0.173975", "threshold_up 0.19"),
                                 ("threshold_down -0.173975", "threshold_down -0.16")))
    assert (result["threshold_up_v"], result["threshold_down_v"]) == (0.19, -0.16)


def test_sides_are_not_swapped():
    result = parameters(replaced(("cs_p 5.27151E-13", "cs_p 4.0E-13"), ("input_total_n 5.82044E-13", "input_total_n 7.0E-13"),
                                 ("slew_p 1.85047E-05", "slew_p 2.5E-05")))
    assert result["cs_f"][0] == 4.0e-13 and result["ota_input_f"][1] == 7.0e-13
    assert result["slew_current_a"] == [2.5e-05, 1.87553e-05]


@pytest.mark.parametrize("name", ["blocks_missing_line.record", "blocks_garbled.record",
                                  "blocks_not_finite.record"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        parameters((CASES / name).read_text())


@pytest.mark.parametrize("pairs", [
    # an operating point off vcm by more than 20 mV
    [("common_mode_error -0.00106808", "common_mode_error -0.0201")],
    [("common_mode_error -0.00106808", "common_mode_error 0.0201")],
    [("loop_common_error_hold -1.04876E-05", "loop_common_error_hold 0.021")],
    [("loop_cmfb_error_amplify -0.00106725", "loop_cmfb_error_amplify -0.021")],
    [("loop_input_error_amplify 0.000193653", "loop_input_error_amplify 0.021")],
    [("loop_latch_level_hold 4.57934E-07", "loop_latch_level_hold 1.7")],
    # a bisection that did not close, or one that left its window
    [("threshold_closed_up 1", "threshold_closed_up 0")],
    [("threshold_closed_down 1", "threshold_closed_down 0")],
    [("threshold_up 0.173975", "threshold_up -0.173975"), ("threshold_down -0.173975", "threshold_down 0.173975")],
    # a bench that stopped early, or a header that disagrees with the run
    [("complete 1", "complete 0")],
    [("complete_comparators 1", "complete_comparators 0")],
    [("vdd 1.8", "vdd 1.62")],
    [("temperature 27", "temperature 85")],
    # the servo open, the transfer rising, an output off its grid
    [("transfer_residual_5 -1.27683E-12", "transfer_residual_5 -2E-9")],
    [("transfer_input_0 0.000190778", "transfer_input_0 -0.0002")],
    [("transfer_output_7 -0.55", "transfer_output_7 -0.56")],
    # the inverting OTA with its slew currents the wrong way round
    [("slew_p 1.85047E-05", "slew_p -1.85047E-05"), ("slew_n -1.87553E-05", "slew_n 1.87553E-05")],
    [("slew_input 0.3", "slew_input -0.3")],
    # a parasitic below zero: the held plates read the wrong way round
    [("x_to_input_p 1.51199E-20", "x_to_input_p 6E-14")],
    [("crossing_hold 1.67978E+07", "crossing_hold 5E+05")],
    # Ch read from its two plates disagrees: a drive or a held plate on the wrong node
    [("ch_from_hb_n 1.04333E-12", "ch_from_hb_n 5.2E-13")],
    [("noise_floor 3.14946E-16", "noise_floor 3.14946E-14")],
    [("noise_floor_frequency 1E+07", "noise_floor_frequency 1E+06")],
    # the kick bench stopped early, lost a level or a line, or read the wrong node
    [("complete_kick 1", "complete_kick 0")],
    [("kick_levels 11", "kick_levels 10")],
    [("kick_carried_7 -0.000553062\n", "")],
    [("kick_carried_2 0.000997321", "kick_carried_2 0.05")],
    [("kick_before_8 -7.53326E-05", "kick_before_8 -0.2")],
    [("kick_held_3 -0.247984", "kick_held_3 -0.39")],
    # decisions out of order, or the upper comparator high with the lower one low
    [("kick_dn_0 1.54646E-07", "kick_dn_0 1.8")],
    [("kick_dp_4 4.65715E-07", "kick_dp_4 1.8")],
    [("kick_dn_7 1.8", "kick_dn_7 0")],
    [("kick_vdd 1.8", "kick_vdd 1.62")],
])
def test_implausible_records_fail(pairs):
    with pytest.raises(MeasureError):
        parameters(replaced(*pairs))


def test_common_mode_inside_20_mv_passes():
    parameters(replaced(("common_mode_error -0.00106808", "common_mode_error -0.0199")))


@pytest.mark.parametrize("text", [
    "cs_p 1e-12 F\n", "cs_p\n", "cs_p 1e-12\ncs_p 1e-12\n", "cs_p inf\n", "cs_p -nan\n", "cs_p one\n",
])
def test_record_lines_must_parse(text):
    with pytest.raises(MeasureError):
        blocks.read_record(text)


@pytest.mark.parametrize("header", [
    "",
    ".temp 27\n.param vdd=1.8\n",
    "* tt\n.param vdd=1.8\n",
    "* tt\n.temp 27\n",
    "* tt\n.temp warm\n.param vdd=1.8\n",
])
def test_bad_headers_fail(header):
    with pytest.raises(MeasureError):
        parameters(header=header)


def test_parameters_file_round_trip(tmp_path):
    result = parameters()
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(result))
    assert blocks.load_parameters(path) == result


@pytest.mark.parametrize("change", [
    lambda table: table.pop("tau_hold_s"),
    lambda table: table.update(extra_f=1.0),
    lambda table: table.update(noise_density_v2_hz=float("nan")),
    lambda table: table.update(cs_f=[5e-13]),
    lambda table: table.update(cf_f=[5e-13, "5e-13"]),
    lambda table: table.update(ota_input_v=table["ota_input_v"][:-1]),
    lambda table: table.update(threshold_up_v=True),
    lambda table: table.update(corner=""),
])
def test_load_parameters_rejects_bad_tables(tmp_path, change):
    table = parameters()
    change(table)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(MeasureError):
        blocks.load_parameters(path)


def test_load_parameters_rejects_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(MeasureError):
        blocks.load_parameters(path)


@pytest.mark.parametrize("line, fatal", [
    ("Warning: Dynamic gmin stepping failed", False),
    ("Warning: source stepping failed", False),
    ("Warning: Source conductance reset to 1.0e3 mho.", False),
    ("Note: Transient op started", True),
    ("Error: &value: no such variable.", True),
    ("doAnalyses: TRAN:  Timestep too small; trouble with node", True),
    ("run simulation(s) aborted", True),
])
def test_log_lines_that_void_a_run(line, fatal):
    assert bool(blocks.LOG_FAILURE.search(line)) == fatal


def test_measure_needs_header_and_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        blocks.measure(tmp_path)
    with pytest.raises(MeasureError):
        blocks.measure(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def shifted_offset(text, shift, names):
    """The record with every named value moved by shift, as a mismatch sample's OTA offset moves them."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and any(words[0].startswith(name) for name in names):
            line = f"{words[0]} {float(words[1]) + shift!r}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_kick_bench_offset_of_its_own_draw_passes():
    # the kick deck draws its own mismatch: an offset of 1.1 mV, either sign, moves every level alike
    for shift in (1.1e-3, -1.1e-3):
        moved = shifted_offset(good_text(), shift, ("kick_before_", "kick_carried_"))
        assert parameters(moved)["kick_input_v"] == pytest.approx(parameters()["kick_input_v"], abs=1e-12)


def test_kick_level_off_the_others_fails():
    # one level 0.7 mV off the others: its hold had not settled before the strobe
    with pytest.raises(MeasureError, match="before the strobe 4, against the others"):
        parameters(replaced(("kick_before_4 1.85444E-05", "kick_before_4 0.00071854")))
    with pytest.raises(MeasureError, match="input offset"):
        parameters(shifted_offset(good_text(), 6e-3, ("kick_before_", "kick_carried_")))


def test_kick_deck_takes_its_warmup(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = blocks.converter_deck(blocks.ROOT / "benches" / "model_kick.sp", header, netlist, {"warmup": 5})
    assert ".param warmup = 5" in text.splitlines()
    assert ".param warmup = 11" not in text
    assert f".include {header}" in text


def test_deck_without_the_parameter_fails(tmp_path):
    with pytest.raises(MeasureError, match="no .param line for settle_cycles"):
        blocks.converter_deck(blocks.ROOT / "benches" / "model_kick.sp", tmp_path / "h", tmp_path / "c",
                              {"settle_cycles": 5})


@pytest.mark.parametrize("header, cycles", [
    (HEADER, 5),
    ("* tt\n.temp 27\n.param vdd=1.8\n", 5),
    ("* ss\n.temp 27\n.param vdd=1.62\n", 11),
    ("* ss_hot\n.temp 85\n.param vdd=1.62\n", 11),
    ("* ff_cold\n.temp -20\n.param vdd=1.98\n", 11),
])
def test_kick_warmup_by_corner(header, cycles):
    assert blocks.kick_warmup(header) == cycles


def test_kick_warmup_needs_a_corner():
    with pytest.raises(MeasureError, match="corner title"):
        blocks.kick_warmup(".temp 27\n.param vdd=1.8\n")
