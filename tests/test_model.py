import dataclasses
import json
import math

import numpy as np
import pytest

from swecyc import blocks as block_benches
from swecyc import model, sequencer
from swecyc.measure import LSB, MeasureError

# an ideal 10-bit converter at -0.5 dBFS: 6.02 * 10 + 1.76 - 0.5
IDEAL_SNDR = 61.46


def ideal():
    return model.Converter(model.ideal_blocks(), noise=False)


def calibrated(converter):
    x_q22, error = converter.calibrate(1)
    assert not error
    return x_q22


def test_ideal_sndr():
    converter = ideal()
    figures = model.spectrum(converter.convert(model.tone(), calibrated(converter)))
    assert figures["sndr_db"] == pytest.approx(61.5, abs=0.2)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_injected_noise_gives_its_sndr():
    # 0.30 mV rms beside the quantization's LSB / sqrt(12), over a -0.5 dBFS sine
    signal = (model.VREF * 10 ** (-0.5 / 20)) ** 2 / 2
    expected = 10 * math.log10(signal / (LSB ** 2 / 12 + 0.30e-3 ** 2))
    converter = ideal()
    x_q22 = calibrated(converter)
    noisy = model.Converter(model.ideal_blocks(), noise=False, input_noise=0.30e-3, seed=2)
    figures = model.spectrum(noisy.convert(model.tone(), x_q22))
    assert expected == pytest.approx(59.49, abs=0.02)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.25)


def test_ideal_residue_transfer():
    inputs = np.array([-0.5, -0.1, 0.1, 0.3, 0.6])
    residues = ideal().residue_transfer(inputs)
    trits = np.array([-1, 0, 0, 1, 1])
    assert residues == pytest.approx(2 * inputs - trits * model.VREF, abs=1e-9)


def test_finite_gain_residue():
    gain_db = 60
    blocks = model.ideal_blocks(gain_db=gain_db)
    converter = model.Converter(blocks, noise=False)
    gain = 10 ** (gain_db / 20)
    # held input and r(1), each closed loop over the OTA's finite gain
    hold = 1 / (1 + blocks.hold_node_total / (blocks.ch * gain))
    amplify = 1 / (1 + blocks.amplify_total / (blocks.cf * gain))
    expected = 2 * (0.1 * hold) * amplify * hold
    assert converter.residue_transfer(np.array([0.1]))[0] == pytest.approx(expected, rel=1e-6)
    assert expected < 0.2 * (1 - 1e-3)


def test_radix_error_gives_its_dnl():
    # weights of x = 0.5 + delta where G = 2: at the +-Vref/4 decisions the code jumps
    # by 512 delta less (d(1) rises by 1 as d(2) falls by 2), so one code grows by that much
    converter = ideal()
    delta = 0.002
    wide = model.linearity(*model.transition_levels(converter, sequencer.to_q22(0.5 + delta)))
    order = np.argsort(-wide["dnl"])[:2]
    assert sorted(wide["codes"][order]) == [383, 641]
    assert wide["dnl"][order] == pytest.approx([512 * delta] * 2, abs=0.15)
    assert wide["missing_codes"] == 0
    narrow = model.linearity(*model.transition_levels(converter, sequencer.to_q22(0.5 - delta)))
    at = {code: value for code, value in zip(narrow["codes"], narrow["dnl"])}
    assert at[384] + at[385] == pytest.approx(-512 * delta, abs=0.15)
    assert at[639] + at[640] == pytest.approx(-512 * delta, abs=0.15)


def test_ideal_linearity():
    converter = ideal()
    figures = model.linearity(*model.transition_levels(converter, calibrated(converter)))
    assert figures["dnl_lsb"] < 0.2
    assert figures["missing_codes"] == 0
    assert (figures["lowest_code"], figures["highest_code"]) == (0, 1023)


def test_linearity_picks_the_worst_either_way():
    levels = np.arange(600, dtype=float)
    for wide, narrow in ((100, 300), (300, 100)):
        moved = levels.copy()
        moved[wide + 1:] += 0.5
        moved[narrow + 1:] -= 0.3
        figures = model.linearity(0, moved)
        assert figures["dnl_lsb"] == pytest.approx(0.5, abs=0.01)


def test_missing_code_counted():
    levels = np.arange(600, dtype=float)
    levels[301:] -= 1
    assert model.linearity(0, levels)["missing_codes"] == 1


def test_spectrum_known_tone_and_spur():
    count, cycles = 4096, 819
    phase = 2 * np.pi * cycles * np.arange(count) / count
    record = 500 * np.sin(phase) + 5 * np.sin(3 * phase)
    figures = model.spectrum(record, cycles)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)


def test_spectrum_refuses_garbage():
    with pytest.raises(MeasureError):
        model.spectrum([1.0, 2.0, float("nan")] * 40)
    with pytest.raises(MeasureError):
        model.spectrum(np.zeros(4096))


def parameters():
    with open("tests/cases/blocks_good.record") as handle:
        values = block_benches.read_record(handle.read())
    return block_benches.parameters_from(values, "* tt\n.temp 27\n.param vdd=1.8\n", 6.5)


def test_block_parameters_read():
    blocks = model.blocks_from(parameters())
    # the differential half circuit: the mean of the two sides
    assert blocks.cs == pytest.approx((5.27151e-13 + 5.27214e-13) / 2)
    assert blocks.input_for(0.0) == pytest.approx(-3.80467e-09)
    assert blocks.input_for(-0.9) == pytest.approx(0.000190778)


@pytest.mark.parametrize("damage", ["missing", "garbled", "infinite", "rising", "short", "kick_missing",
                                    "kick_trit", "kick_step"])
def test_block_parameters_refused(damage):
    values = parameters()
    if damage == "missing":
        del values["cf_f"]
    elif damage == "kick_missing":
        del values["kick_input_v"]
    elif damage == "kick_trit":
        values["kick_trit"] = [2] * len(values["kick_trit"])
    elif damage == "kick_step":
        values["kick_input_v"] = [0.05] * len(values["kick_input_v"])
    elif damage == "garbled":
        values["ch_f"] = "1.05e-12 F"
    elif damage == "infinite":
        values["tau_hold_s"] = float("inf")
    elif damage == "rising":
        values["ota_input_v"] = [-value for value in values["ota_input_v"]]
    else:
        values["ota_input_v"] = values["ota_input_v"][:-1]
    with pytest.raises(MeasureError):
        model.blocks_from(values)


def test_block_parameters_file_missing(tmp_path):
    with pytest.raises(MeasureError):
        model.load_blocks(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(parameters())[:-20])
    with pytest.raises(MeasureError):
        model.load_blocks(garbled)


def test_chord_gain_of_finite_gain():
    gain_db = 60
    blocks = model.ideal_blocks(gain_db=gain_db)
    gain = 10 ** (gain_db / 20)
    hold = 1 / (1 + blocks.hold_node_total / (blocks.ch * gain))
    amplify = 1 / (1 + blocks.amplify_total / (blocks.cf * gain))
    converter = model.Converter(blocks, noise=True)
    expected = 2 * amplify * hold
    assert model.chord_gain(converter, -0.6125, -0.2625) == pytest.approx(expected, rel=1e-9)
    assert model.chord_gain(converter, 0.6125, 0.2625) == pytest.approx(expected, rel=1e-9)
    assert converter.noise
    assert expected < 2 * (1 - 2e-3)


# G = 1 + Cs / Cf, both orders of the pair: Cs 1 % over Cf, and three units
# against one, as a plan with Cf units drawn as Cs
@pytest.mark.parametrize("ratio,low,high", [(1.01, 0.25, 0.6), (3.0, 0.05, 0.16)])
def test_chord_gain_sees_the_capacitor_ratio(ratio, low, high):
    blocks = model.ideal_blocks()
    blocks.cs *= ratio
    blocks.x_total = blocks.cs + blocks.cf
    converter = model.Converter(blocks, noise=False)
    assert model.chord_gain(converter, low, high) == pytest.approx(1 + ratio, rel=1e-6)
    assert model.chord_gain(converter, high, low) == pytest.approx(1 + ratio, rel=1e-6)


@pytest.mark.parametrize("pair", [(-0.3, 0.3), (0.25, 0.3), (float("nan"), 0.4)])
def test_chord_gain_refused(pair):
    with pytest.raises(MeasureError):
        model.chord_gain(ideal(), *pair)


def test_radix_against_chords():
    converter = ideal()
    x_q22 = sequencer.to_q22(0.501)
    figures = model.radix_against_chords(converter, x_q22, ((-0.6125, -0.2625), (0.2625, 0.6125)))
    assert figures["chord_gain"] == pytest.approx(2.0, abs=1e-9)
    assert figures["x"] == pytest.approx(0.501, abs=1e-6)
    assert figures["x_error"] == pytest.approx(0.001, abs=1e-6)
    with pytest.raises(MeasureError):
        model.radix_against_chords(converter, x_q22, ())


def kicked_blocks(steps):
    # an ideal converter whose OTA input node holds 0.5 pF, with a kick table of three levels a trit
    blocks = model.ideal_blocks()
    blocks.ota_input = 0.5e-12
    held = [-0.6, -0.4, -0.2, -0.1, 0.0, 0.1, 0.2, 0.4, 0.6]
    trits = [-1, -1, -1, 0, 0, 0, 1, 1, 1]
    return rebuilt(blocks, kick_held_v=held, kick_input_v=steps, kick_trit=trits)


def rebuilt(blocks, **changes):
    return model.Blocks(**{**{field.name: getattr(blocks, field.name) for field in dataclasses.fields(blocks)},
                           **changes})


def test_kick_moves_the_residue_by_cg_over_cf():
    steps = [2e-3, 1.5e-3, 1e-3, 0.6e-3, 0.0, -0.6e-3, -1e-3, -1.5e-3, -2e-3]
    converter = model.Converter(kicked_blocks(steps), noise=False)
    plain = model.Converter(kicked_blocks([0.0] * 9), noise=False)
    inputs = np.array([-0.5, -0.05, 0.3])
    # interpolated among each trit's own levels; Cg over Cf is 0.5 pF over 0.5 pF
    expected = -np.array([1.75e-3, 0.3e-3, -1.25e-3])
    moved = converter.residue_transfer(inputs) - plain.residue_transfer(inputs)
    assert moved == pytest.approx(expected, rel=1e-3)


def test_kick_follows_the_comparators_not_the_forced_trit():
    steps = [2e-3, 1.5e-3, 1e-3, 0.6e-3, 0.0, -0.6e-3, -1e-3, -1.5e-3, -2e-3]
    converter = model.Converter(kicked_blocks(steps), noise=False)
    plain = model.Converter(kicked_blocks([0.0] * 9), noise=False)
    inputs = np.array([0.3])
    for forced in (0, 1):
        _, kicked = converter.run(inputs, cycles=2, forced=forced)
        _, clean = plain.run(inputs, cycles=2, forced=forced)
        assert kicked[1] - clean[1] == pytest.approx([1.25e-3], rel=1e-3)


@pytest.mark.parametrize("change", [
    {"kick_trit": [-1, -1, -1, 0, 0, 0, 0, 0, 0]},
    {"kick_held_v": [-0.6, -0.4, -0.2, -0.1, 0.0, 0.1, 0.2, 0.4, 0.4]},
    {"kick_input_v": [0.0] * 8},
])
def test_kick_table_refused(change):
    blocks = kicked_blocks([0.0] * 9)
    with pytest.raises(MeasureError):
        rebuilt(blocks, **change)
