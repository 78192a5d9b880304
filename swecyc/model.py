"""The converter as its equations, cycle by cycle, with block parameters from simulation."""

import json
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import measure, sequencer
from .measure import VREF, MeasureError
from .sequencer import FORCED_TRITS, NORMAL_TRITS

BOLTZMANN = 1.380649e-23
CALIBRATION_INPUT = VREF / 4

# each phase from the OTA's first move to the sampling plate opening (p2e or p1e)
PHASE_TIME = 400e-9
# output wire and both comparators' inputs, per side, an estimate until extracted
OUTPUT_LOAD = 30e-15
NEWTON_STEPS = 8
# differential output limit of the OTA, about 0.2 V from each rail per side
SWING = 1.2


@dataclass
class Blocks:
    """Block parameters of one corner or mismatch sample.

    Capacitances are those of the differential half circuit, with every coupling of the
    node counted: cs and cf join X to the Cs plate and to the output, x_total is all of X,
    ch joins Ch's input-side plate to the output side (ch_output of it to the output net
    itself), hold_total is all of that plate, and ota_input is the OTA input node's own.
    kick_input_v is the step that the comparators' strobe leaves on the OTA input node
    for the amplify phase, at the held outputs kick_held_v where they decided kick_trit.
    """

    cs: float
    cf: float
    x_total: float
    ch: float
    ch_output: float
    hold_total: float
    ota_input: float
    ota_output_v: np.ndarray
    ota_input_v: np.ndarray
    slew_current: float
    tau_amplify: float
    tau_hold: float
    noise_density: float
    threshold_up: float
    threshold_down: float
    vref: float = VREF
    temperature_c: float = 27.0
    kick_held_v: np.ndarray = ()
    kick_input_v: np.ndarray = ()
    kick_trit: np.ndarray = ()

    def __post_init__(self):
        self.ota_output_v = np.asarray(self.ota_output_v, dtype=float)
        self.ota_input_v = np.asarray(self.ota_input_v, dtype=float)
        order = np.argsort(self.ota_output_v)
        self.ota_output_v, self.ota_input_v = self.ota_output_v[order], self.ota_input_v[order]
        if len(self.ota_output_v) < 5 or np.any(np.diff(self.ota_output_v) <= 0):
            raise MeasureError("OTA transfer needs five or more distinct outputs")
        slopes = np.diff(self.ota_input_v) / np.diff(self.ota_output_v)
        # the OTA inverts: more output needs less input
        if np.any(slopes >= 0):
            raise MeasureError("OTA transfer is not monotonic falling")
        self._transfer = PchipInterpolator(self.ota_output_v, self.ota_input_v, extrapolate=False)
        self._slope = self._transfer.derivative()
        self._end_slopes = (slopes[0], slopes[-1])
        self.kick_held_v = np.asarray(self.kick_held_v, dtype=float)
        self.kick_input_v = np.asarray(self.kick_input_v, dtype=float)
        self.kick_trit = np.asarray(self.kick_trit, dtype=int)
        if not self.kick_held_v.shape == self.kick_input_v.shape == self.kick_trit.shape \
                or self.kick_held_v.ndim != 1:
            raise MeasureError("kick table: three lists of equal length expected")
        if self.kick_held_v.size and (set(self.kick_trit.tolist()) != {-1, 0, 1}
                                      or np.any(np.diff(self.kick_held_v) <= 0)):
            raise MeasureError("kick table needs rising held outputs with each trit")

    @property
    def kt(self):
        return BOLTZMANN * (self.temperature_c + 273.15)

    def input_for(self, output):
        """OTA differential input, offset included, that holds a differential output."""
        output = np.asarray(output, dtype=float)
        low, high = self.ota_output_v[0], self.ota_output_v[-1]
        value = self._transfer(np.clip(output, low, high))
        value = value + np.where(output < low, (output - low) * self._end_slopes[0], 0.0)
        return value + np.where(output > high, (output - high) * self._end_slopes[1], 0.0)

    def input_slope(self, output):
        output = np.asarray(output, dtype=float)
        low, high = self.ota_output_v[0], self.ota_output_v[-1]
        slope = self._slope(np.clip(output, low, high))
        slope = np.where(output < low, self._end_slopes[0], slope)
        return np.where(output > high, self._end_slopes[1], slope)

    def kick(self, held, trit):
        """OTA input step left by the strobe, interpolated among the bench's levels of the same trit."""
        held = np.asarray(held, dtype=float)
        step = np.zeros(held.shape)
        if not self.kick_held_v.size:
            return step
        trit = np.broadcast_to(trit, held.shape)
        for value in (-1, 0, 1):
            chosen = self.kick_trit == value
            where = trit == value
            step[where] = np.interp(held[where], self.kick_held_v[chosen], self.kick_input_v[chosen])
        return step

    # totals at the OTA input in each phase
    @property
    def amplify_total(self):
        return self.x_total + self.ota_input

    @property
    def hold_node_total(self):
        return self.hold_total + self.ota_input

    @property
    def amplify_load(self):
        return self.ch + self.cf * (self.amplify_total - self.cf) / self.amplify_total + OUTPUT_LOAD

    @property
    def hold_load(self):
        series = self.ch * (self.hold_node_total - self.ch) / self.hold_node_total
        return self.cs + self.cf + series + OUTPUT_LOAD

    # noise, differential variances at the OTA output
    @property
    def hold_sample_noise(self):
        return 2 * self.kt * self.hold_total / self.ch ** 2

    @property
    def x_reset_noise(self):
        return 2 * self.kt * self.x_total / self.cf ** 2

    @property
    def amplify_ota_noise(self):
        gain = self.amplify_total / self.cf
        return self.noise_density * gain ** 2 / (4 * self.tau_amplify)

    @property
    def hold_ota_noise(self):
        gain = self.hold_node_total / self.ch
        return self.noise_density * gain ** 2 / (4 * self.tau_hold)

    def input_noise(self, radix=2.0):
        """Input-referred rms noise: the held input's sample, then each cycle's divided by G^k."""
        variance = self.hold_sample_noise + self.hold_ota_noise
        cycle = self.x_reset_noise + self.amplify_ota_noise + self.hold_sample_noise + self.hold_ota_noise
        variance += sum(cycle / radix ** (2 * k) for k in range(1, NORMAL_TRITS))
        return math.sqrt(variance)


def ideal_blocks(gain_db=None, unit=250e-15):
    """Blocks of an ideal converter: equal capacitors, no parasitics, no noise, exact thresholds."""
    outputs = np.linspace(-0.9, 0.9, 37)
    slope = 1e-12 if gain_db is None else 10 ** (-gain_db / 20)
    return Blocks(cs=2 * unit, cf=2 * unit, x_total=4 * unit, ch=4 * unit, ch_output=0.0,
                  hold_total=4 * unit, ota_input=0.0, ota_output_v=outputs, ota_input_v=-outputs * slope,
                  slew_current=1.0, tau_amplify=1e-12, tau_hold=1e-12, noise_density=0.0,
                  threshold_up=CALIBRATION_INPUT, threshold_down=-CALIBRATION_INPUT)


CAPACITORS = ("cs_f", "cf_f", "x_total_f", "ch_f", "ch_output_f", "hold_total_f", "ota_input_f")
KEYS = ("temperature_c", "vref_v", *CAPACITORS, "ota_output_v", "ota_input_v", "slew_current_a",
        "tau_amplify_s", "tau_hold_s", "noise_density_v2_hz", "threshold_up_v", "threshold_down_v",
        "kick_held_v", "kick_input_v", "kick_trit")


def blocks_from(values):
    """Blocks from the block benches' parameter dict."""
    if not isinstance(values, dict):
        raise MeasureError("block parameters: not a table")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasureError("block parameters lack " + ", ".join(missing))

    def number(key):
        value = values[key]
        if isinstance(value, (list, tuple)):
            if len(value) != 2:
                raise MeasureError(f"{key}: [p side, n side] expected")
            value = (value[0] + value[1]) / 2 if all(
                isinstance(side, (int, float)) for side in value) else None
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{key}: not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{key}: not finite")
        return value

    capacitances = {key: number(key) for key in CAPACITORS}
    for key in ("cs_f", "cf_f", "ch_f"):
        if not 0.05e-12 < capacitances[key] < 5e-12:
            raise MeasureError(f"{key}: {capacitances[key]} F is no capacitor of this array")
    if not capacitances["x_total_f"] >= capacitances["cs_f"] + capacitances["cf_f"] * 0.99:
        raise MeasureError("x_total_f is less than Cs and Cf")
    if not capacitances["hold_total_f"] >= capacitances["ch_f"] * 0.99:
        raise MeasureError("hold_total_f is less than Ch")
    if not -0.005 <= capacitances["ch_output_f"] / capacitances["ch_f"] < 0.2:
        raise MeasureError("ch_output_f out of range")
    if not 0 <= capacitances["ota_input_f"] < 5e-12:
        raise MeasureError("ota_input_f out of range")
    positive = {key: number(key) for key in ("slew_current_a", "tau_amplify_s", "tau_hold_s",
                                             "noise_density_v2_hz", "vref_v")}
    for key, value in positive.items():
        if value <= 0:
            raise MeasureError(f"{key}: must be positive")
    try:
        outputs = np.asarray(values["ota_output_v"], dtype=float)
        inputs = np.asarray(values["ota_input_v"], dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("OTA transfer: lists of numbers expected") from None
    if outputs.shape != inputs.shape or outputs.ndim != 1 or not np.all(np.isfinite(outputs)) \
            or not np.all(np.isfinite(inputs)):
        raise MeasureError("OTA transfer: lists of equal length and finite values expected")
    try:
        kick = [np.asarray(values[key], dtype=float) for key in ("kick_held_v", "kick_input_v", "kick_trit")]
    except (TypeError, ValueError):
        raise MeasureError("kick table: lists of numbers expected") from None
    if not all(np.all(np.isfinite(column)) for column in kick) or not np.all(np.abs(kick[1]) < 0.02) \
            or not np.all(np.isin(kick[2], (-1, 0, 1))):
        raise MeasureError("kick table: finite steps under 20 mV and trits of -1, 0 or +1 expected")
    return Blocks(cs=capacitances["cs_f"], cf=capacitances["cf_f"], x_total=capacitances["x_total_f"],
                  ch=capacitances["ch_f"], ch_output=capacitances["ch_output_f"],
                  hold_total=capacitances["hold_total_f"], ota_input=capacitances["ota_input_f"],
                  ota_output_v=outputs, ota_input_v=inputs,
                  slew_current=positive["slew_current_a"], tau_amplify=positive["tau_amplify_s"],
                  tau_hold=positive["tau_hold_s"], noise_density=positive["noise_density_v2_hz"],
                  threshold_up=number("threshold_up_v"), threshold_down=number("threshold_down_v"),
                  vref=positive["vref_v"], temperature_c=number("temperature_c"),
                  kick_held_v=kick[0], kick_input_v=kick[1], kick_trit=kick[2].astype(int))


def load_blocks(path):
    try:
        values = json.loads(open(path).read())
    except (OSError, ValueError) as error:
        raise MeasureError(f"block parameters {path}: {error}") from None
    return blocks_from(values)


class Converter:
    """One flip-around stage reused every cycle: load, then hold and amplify in turn.

    Voltages are differential. With F(v) the OTA input that holds the output v, charge
    conservation on the OTA input side gives

        hold:     Ch v = Q_h + (C_hold + Cg) F(v) - Cg F_carried
        amplify:  Cf v = (Cs + Cf) v_hold - Cs d Vref + (C_x + Cg) F(v) - Cg (F(v_hold) + K(v_hold))

    where Q_h = Ch v_amplify for a residue, and (Ch - Ch_out) v_in after a load, whose
    Ch_out part of Ch sees the output, shorted then, instead of the input;
    Cg carries the OTA input of the phase before (none after a load, which resets the
    node). K is the step that the comparators' strobe leaves on Cg: they strobe as p1e
    falls and kick the outputs, and the hold loop answers through Ch until p1 falls; K
    follows their decisions, not a forced d. Each phase then settles for PHASE_TIME,
    slewing first where the step is large.
    """

    def __init__(self, blocks, noise=True, seed=1, input_noise=0.0):
        """noise draws the blocks' own noise; input_noise (V rms) is added to every input."""
        self.blocks = blocks
        self.noise = noise
        self.input_noise = input_noise
        self.random = np.random.default_rng(seed)

    def _solve(self, constant, factor):
        """Root of v = constant + factor F(v) by Newton's method; F falls, so the root is unique."""
        blocks = self.blocks
        value = np.array(constant, dtype=float)
        for _ in range(NEWTON_STEPS):
            error = value - constant - factor * blocks.input_for(value)
            value = value - error / (1 - factor * blocks.input_slope(value))
        return np.clip(value, -SWING, SWING)

    def _settle(self, start, final, tau, load):
        step = final - start
        slew_rate = 2 * self.blocks.slew_current / load
        linear = slew_rate * tau
        slewing = np.maximum(np.abs(step) / slew_rate - tau, 0.0)
        remaining = np.where(np.abs(step) > linear, linear * np.sign(step), step)
        error = remaining * np.exp(-np.maximum(PHASE_TIME - slewing, 0.0) / tau)
        return final - error

    def _draw(self, variance, shape, always=False):
        if not (self.noise or always) or variance <= 0:
            return np.zeros(shape)
        return self.random.normal(0.0, math.sqrt(variance), shape)

    def _hold(self, sampled, carried, start):
        """sampled is Q_h / Ch; carried is the OTA input left on its node by the phase before."""
        blocks = self.blocks
        constant = sampled - blocks.ota_input * carried / blocks.ch
        final = self._solve(constant, blocks.hold_node_total / blocks.ch)
        final = final + self._draw(blocks.hold_ota_noise, np.shape(final))
        return self._settle(start, final, blocks.tau_hold, blocks.hold_load)

    def _amplify(self, held, trit):
        blocks = self.blocks
        carried = blocks.input_for(held) + blocks.kick(held, self.decide(held))
        constant = ((blocks.cs + blocks.cf) * held - blocks.cs * trit * blocks.vref
                    - blocks.ota_input * carried) / blocks.cf
        constant = constant + self._draw(blocks.x_reset_noise, np.shape(held))
        final = self._solve(constant, blocks.amplify_total / blocks.cf)
        final = final + self._draw(blocks.amplify_ota_noise, np.shape(final))
        return self._settle(held, final, blocks.tau_amplify, blocks.amplify_load)

    def decide(self, held):
        """Trit from the two comparators, decoded as the switches and the sequencer do."""
        dp = held > self.blocks.threshold_up
        dn = held > self.blocks.threshold_down
        return np.where(dp & dn, 1, np.where(~dp & ~dn, -1, 0))

    def run(self, inputs, cycles=NORMAL_TRITS, forced=None):
        """Trits d(1..cycles) and the held residues r(0..cycles-1) of each input.

        forced sets d(1) (0 or +1) as the calibration forces it.
        """
        blocks = self.blocks
        inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
        inputs = inputs + self._draw(self.input_noise ** 2, inputs.shape, always=True)
        share = blocks.ch_output / blocks.ch
        sampled = (1 - share) * inputs
        sampled = sampled + self._draw(blocks.hold_sample_noise, inputs.shape)
        held = self._hold(sampled, np.zeros_like(inputs), np.zeros_like(inputs))
        trits = np.zeros((cycles, inputs.size), dtype=int)
        residues = np.zeros((cycles, inputs.size))
        for cycle in range(cycles):
            residues[cycle] = held
            trit = self.decide(held)
            if cycle == 0 and forced is not None:
                trit = np.full(inputs.size, int(forced))
            trits[cycle] = trit
            if cycle == cycles - 1:
                break
            amplified = self._amplify(held, trit)
            sampled = amplified + self._draw(blocks.hold_sample_noise, inputs.shape)
            held = self._hold(sampled, blocks.input_for(amplified), amplified)
        return trits, residues

    def residue_transfer(self, inputs):
        """Held r(1) of each input, read late in the hold phase, noise off."""
        noise, self.noise = self.noise, False
        try:
            _, residues = self.run(inputs, cycles=2)
        finally:
            self.noise = noise
        return residues[1]

    def calibrate(self, pairs):
        """Forced pairs at +Vref/4, then the sequencer's radix search, as it runs them."""
        deltas = np.zeros(FORCED_TRITS + 1, dtype=int)
        inputs = np.full(pairs, CALIBRATION_INPUT)
        low, _ = self.run(inputs, cycles=FORCED_TRITS, forced=0)
        high, _ = self.run(inputs, cycles=FORCED_TRITS, forced=1)
        for k in range(2, FORCED_TRITS + 1):
            deltas[k] = int(np.sum(low[k - 1] - high[k - 1]))
        return sequencer.search(deltas, pairs)

    def convert(self, inputs, x_q22):
        """Codes of the inputs, rebuilt by the sequencer's arithmetic with the weights of x."""
        weights = sequencer.weights(x_q22)
        trits, _ = self.run(inputs)
        return np.array([sequencer.code(list(column), weights) for column in trits.T])


def chord_gain(converter, low, high):
    """Loop gain of two normal conversions of one d(1): the held r(1) step over the held-input step."""
    inputs = np.array([low, high], dtype=float)
    if not np.all(np.isfinite(inputs)):
        raise MeasureError("chord inputs are not finite")
    noise, converter.noise = converter.noise, False
    try:
        trits, residues = converter.run(inputs, cycles=2)
    finally:
        converter.noise = noise
    if trits[0, 0] != trits[0, 1]:
        raise MeasureError(f"inputs {low} and {high} V differ in d(1)")
    # no radix window: a faulty capacitor plan must still give the model's figures
    return measure.chord_slope((residues[0, 0], residues[1, 0]), (residues[0, 1], residues[1, 1]))


def radix_against_chords(converter, x_q22, chords):
    """Calibrated x, the mean chord gain of the (low, high) input pairs, and x - 1/G_chord."""
    if not chords:
        raise MeasureError("no chords given")
    gain = sum(chord_gain(converter, low, high) for low, high in chords) / len(chords)
    x = sequencer.x_value(x_q22)
    return {"x": x, "chord_gain": gain, "x_error": x - 1 / gain}


# coherent record: an odd number of cycles in 4096 points
RECORD = 4096
SAMPLE_RATE = 100e3
TONE_CYCLES = 819
TONE_LEVEL_DBFS = -0.5
CODES = 1024


def tone(count=RECORD, cycles=TONE_CYCLES, level_dbfs=TONE_LEVEL_DBFS, vref=VREF):
    """Differential input samples of a coherent sine; full scale is +/-Vref."""
    amplitude = vref * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def spectrum(codes, cycles=TONE_CYCLES):
    """SNDR, SFDR and ENOB of a coherent record, and its power spectrum in dBFS."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 64 or not np.all(np.isfinite(codes)):
        raise MeasureError("spectrum needs a finite record of 64 or more codes")
    if not 0 < cycles < codes.size / 2:
        raise MeasureError("tone bin outside the spectrum")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    others = np.delete(power[1:], cycles - 1)
    if signal <= 0 or others.sum() <= 0:
        raise MeasureError("spectrum has no signal or no noise")
    sndr = 10 * math.log10(signal / others.sum())
    sfdr = 10 * math.log10(signal / others.max())
    full_scale = (CODES / 2) ** 2 * (codes.size / 2) ** 2
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02, "levels_dbfs": levels}


def transition_levels(converter, x_q22, steps=30):
    """Codes of the two full-scale inputs, and the input at which the code first reaches k
    for each k between them, by bisection with noise off."""
    noise, converter.noise = converter.noise, False
    full_scale = converter.blocks.vref
    try:
        lowest, highest = converter.convert(np.array([-full_scale, full_scale]), x_q22)
        if highest - lowest < CODES // 2:
            raise MeasureError(f"full scale spans codes {lowest} to {highest} only")
        targets = np.arange(lowest + 1, highest + 1)
        below = np.full(targets.size, -full_scale)
        above = np.full(targets.size, full_scale)
        for _ in range(steps):
            middle = (below + above) / 2
            reached = converter.convert(middle, x_q22) >= targets
            above = np.where(reached, middle, above)
            below = np.where(reached, below, middle)
    finally:
        converter.noise = noise
    return int(lowest), (below + above) / 2


def linearity(lowest, levels):
    """DNL and INL in LSB of the codes between the full-scale ones, from their transition
    levels, with the end transitions as the line. A code of no width is missing."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < CODES // 2 or not np.all(np.isfinite(levels)):
        raise MeasureError("linearity needs the finite transition levels of half the codes or more")
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step <= 0:
        raise MeasureError("transition levels do not rise")
    widths = np.diff(levels) / step
    dnl = widths - 1
    inl = (levels - levels[0]) / step - np.arange(levels.size)
    codes = np.arange(lowest + 1, lowest + levels.size)
    return {"codes": codes, "dnl": dnl, "inl": inl, "dnl_lsb": float(np.max(np.abs(dnl))),
            "inl_lsb": float(np.max(np.abs(inl))), "missing_codes": int(np.sum(widths <= 1e-3)),
            "lowest_code": int(lowest), "highest_code": int(lowest + levels.size)}
