"""Block parameters of one corner or mismatch sample, for the model, from the model block benches."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
# core, switches and loop copy; comparators apart (benches/model_blocks.sp says why);
# the strobe's kick on the whole converter, which needs the converter's SPICE levels
DECKS = {"model_blocks": "blocks.record", "model_comparators": "comparators.record", "model_kick": "kick.record"}
CONVERTER_DECKS = ("model_kick",)
ADC = ROOT / "spice" / "swecyc_adc.spice"
REFERENCES = ROOT / "benches" / "references.spice"
KICK_LEVELS = 11
# warm-up cycles of the kick bench: the output common mode settles within 5 cycles at
# tt, where 20 cycles moved the steps by 0.010 mV at most (design review, Convergence)
KICK_WARMUP = 11
KICK_WARMUP_TYPICAL = 5
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
TIMEOUT_S = 600
TRANSFER_POINTS = 37
OUTPUTS = [round(-0.90 + 0.05 * point, 2) for point in range(TRANSFER_POINTS)]
SIDES = ("p", "n")
KEYS = ("corner", "temperature_c", "vdd_v", "vref_v", "cs_f", "cf_f", "x_total_f", "ch_f",
        "ch_output_f", "hold_total_f", "ota_input_f", "ota_output_v", "ota_input_v", "slew_current_a",
        "tau_amplify_s", "tau_hold_s", "noise_density_v2_hz", "noise_density_10khz_v2_hz",
        "threshold_up_v", "threshold_down_v", "kick_held_v", "kick_input_v", "kick_trit", "cpu_seconds")
PER_SIDE = ("cs_f", "cf_f", "x_total_f", "ch_f", "ch_output_f", "hold_total_f", "ota_input_f",
            "slew_current_a")
# ngspice lines that void a run; gmin and source stepping warnings are not among them,
# but the transient operating point that follows when all stepping fails is
LOG_FAILURE = re.compile(r"\berror\b|too small|aborted|singular|transient op started", re.IGNORECASE)


def read_record(text):
    """name -> value from 'name value' lines; blank lines are skipped, anything else must parse."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"record line {number} not understood: {line!r}")
        name, word = words
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"record line {number} not understood: {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"record line {number}: {name} is not finite")
        if name in values:
            raise MeasureError(f"record line {number}: {name} given twice")
        values[name] = value
    return values


def read_header(text):
    """Corner name, temperature and supply of a signoff header."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*") or not lines[0][1:].split():
        raise MeasureError("header has no corner title")
    corner = "_".join(lines[0][1:].split())
    temperature = re.search(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not temperature or not supply:
        raise MeasureError("header lacks .temp or .param vdd")
    try:
        return corner, float(temperature.group(1)), float(supply.group(1))
    except ValueError:
        raise MeasureError("header's .temp or vdd is no number") from None


def _within(name, value, low, high):
    if not low <= value <= high:
        raise MeasureError(f"{name} = {value:.6g} outside {low:.6g} to {high:.6g}")
    return value


def parameters_from(values, header_text, cpu_seconds):
    """The parameter table from the two benches' records and the header they ran with."""
    corner, temperature, supply = read_header(header_text)

    def value(name):
        if name not in values:
            raise MeasureError(f"record lacks {name}")
        return values[name]

    if value("complete") != 1 or value("complete_comparators") != 1:
        raise MeasureError("a bench stopped before its end")
    vdd = _within("vdd", value("vdd"), supply - 1e-3, supply + 1e-3)
    _within("temperature", value("temperature"), temperature - 0.01, temperature + 0.01)
    vref = _within("vrefp - vrefn", value("vrefp") - value("vrefn"), 0.69, 0.71)

    # operating points: the free core's output common mode, the levels the
    # small-signal analyses ran at, and the loop copy's as the loop bench checks it
    _within("output common mode error", value("common_mode_error"), -0.02, 0.02)
    _within("small-signal input error", value("small_signal_input_error"), -1e-6, 1e-6)
    _within("small-signal cmfb error", value("small_signal_cmfb_error"), -1e-6, 1e-6)
    for phase in ("amplify", "hold"):
        _within(f"loop {phase} input error", value(f"loop_input_error_{phase}"), 0, 0.02)
        _within(f"loop {phase} common mode error", value(f"loop_common_error_{phase}"), -0.02, 0.02)
        _within(f"loop {phase} cmfb - vbcm", value(f"loop_cmfb_error_{phase}"), -0.02, 0.02)
        _within(f"loop {phase} latch level", value(f"loop_latch_level_{phase}"), -0.1, vdd / 2)

    # differential half-circuit values as the converter joins the nets: cfp, outp and
    # Ch's far plate all carry the output, so cf is what joins X to the output in
    # amplify and ch what joins Ch's input-side plate to it in hold; ch_output is the
    # part of ch that faces the output net itself, which is shorted while Ch loads
    capacitors = {key: [] for key in PER_SIDE if key != "slew_current_a"}
    for side in SIDES:
        cs = _within(f"cs_{side}", value(f"cs_{side}"), 0.1e-12, 2e-12)
        flip = _within(f"Cf {side}", value(f"cf_{side}"), 0.1e-12, 2e-12)
        cf = flip + value(f"x_to_hb_{side}") + value(f"x_to_output_{side}")
        _within(f"X coupling to the output {side} over Cf", cf / flip - 1, -0.005, 0.05)
        hold = _within(f"ch_{side}", value(f"ch_{side}"), 0.2e-12, 4e-12)
        facing = value(f"ha_to_cf_{side}") + value(f"ha_to_output_{side}")
        _within(f"Ch plate coupling to the output {side} over Ch", facing / hold, -0.005, 0.05)
        x_total = value(f"x_total_{side}")
        hold_total = value(f"ha_total_{side}")
        # X's and the hold plate's coupling to the OTA input leaves them where the switch joins them
        _within(f"X parasitic {side}", x_total - cs - cf - value(f"x_to_input_{side}"), 0, 0.3e-12)
        _within(f"hold plate parasitic {side}",
                hold_total - hold - facing - value(f"ha_to_input_{side}"), 0, 0.3e-12)
        capacitors["cs_f"].append(cs)
        capacitors["cf_f"].append(cf)
        capacitors["x_total_f"].append(x_total)
        capacitors["ch_f"].append(hold + facing)
        capacitors["ch_output_f"].append(facing)
        capacitors["hold_total_f"].append(hold_total)
        capacitors["ota_input_f"].append(_within(
            f"OTA input {side}", value(f"input_total_{side}"), 0.1e-12, 1.5e-12))
        # Ch again, driven from its other plate in another sweep
        _within(f"Ch {side} from the output plate over Ch", value(f"ch_from_hb_{side}") / hold, 0.99, 1.01)
        _within(f"output plate {side} over Ch", value(f"hb_total_{side}") / hold, 1, 1.5)

    inputs = []
    for point, output in enumerate(OUTPUTS):
        _within(f"transfer output {point}", value(f"transfer_output_{point}"), output - 1e-6, output + 1e-6)
        inputs.append(_within(f"transfer input {point}", value(f"transfer_input_{point}"), -0.05, 0.05))
        # the servo closed: the meters carry almost no differential current
        _within(f"transfer residual {point}", value(f"transfer_residual_{point}"), -1e-9, 1e-9)
    if any(later >= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise MeasureError("OTA transfer does not fall monotonically")
    middle = inputs[TRANSFER_POINTS // 2]
    _within("offset against the transfer at zero output", value("offset") - middle, -1e-5, 1e-5)

    # slewing with the input 0.3 V from zero output: the inverting OTA pulls outp down
    # and drives outn up, so the meter feeds outp and takes from outn
    _within("slew input", value("slew_input"), 0.3 - 1e-6, 0.3 + 1e-6)
    slew = [_within("slew current p", value("slew_p"), 1e-6, 1e-3),
            _within("slew current n", -value("slew_n"), 1e-6, 1e-3)]

    crossing_amplify = _within("amplify crossing", value("crossing_amplify"), 1e6, 1e9)
    crossing_hold = _within("hold crossing", value("crossing_hold"), 1e6, 1e9)
    _within("noise floor frequency", value("noise_floor_frequency"), 0.999e7, 1.001e7)
    floor = _within("noise floor", value("noise_floor"), 1e-18, 1e-13)
    flicker = _within("noise at 10 kHz", value("noise_10khz"), floor, 1e-11)

    for side in ("up", "down"):
        if value(f"threshold_closed_{side}") != 1:
            raise MeasureError(f"the {side} comparator's bisection did not close in its window")
    threshold_up = _within("upper threshold", value("threshold_up"), 0, 0.70)
    threshold_down = _within("lower threshold", value("threshold_down"), -0.70, 0)
    kick_held, kick_input, kick_trit = kick_from(values, vdd, inputs)

    parameters = {"corner": corner, "temperature_c": temperature, "vdd_v": vdd, "vref_v": vref}
    parameters.update(capacitors)
    parameters.update({
        "ota_output_v": list(OUTPUTS), "ota_input_v": inputs, "slew_current_a": slew,
        "tau_amplify_s": 1 / (2 * math.pi * crossing_amplify),
        "tau_hold_s": 1 / (2 * math.pi * crossing_hold),
        "noise_density_v2_hz": floor, "noise_density_10khz_v2_hz": flicker,
        "threshold_up_v": threshold_up, "threshold_down_v": threshold_down,
        "kick_held_v": kick_held, "kick_input_v": kick_input, "kick_trit": kick_trit,
        "cpu_seconds": _within("CPU time", float(cpu_seconds), 0, 1e5)})
    return {key: parameters[key] for key in KEYS}


def kick_from(values, vdd, transfer_inputs):
    """Held outputs, the OTA input step that the strobe leaves on the input node, and the
    comparators' trit, of each level of the kick bench, in the order of the held outputs.

    transfer_inputs is the OTA's DC input at each of OUTPUTS, offset included."""
    def value(name):
        if name not in values:
            raise MeasureError(f"record lacks {name}")
        return values[name]

    if value("complete_kick") != 1:
        raise MeasureError("the kick bench stopped before its end")
    if value("kick_levels") != KICK_LEVELS:
        raise MeasureError(f"kick record has {value('kick_levels'):g} levels, not {KICK_LEVELS}")
    _within("kick bench vdd", value("kick_vdd"), vdd - 1e-3, vdd + 1e-3)
    held, before, steps, trits = [], [], [], []
    for level in range(KICK_LEVELS):
        held.append(_within(f"kick held output {level}", value(f"kick_held_{level}"), -0.8, 0.8))
        before.append(value(f"kick_before_{level}"))
        steps.append(_within(f"kick input step {level}",
                             value(f"kick_carried_{level}") - value(f"kick_before_{level}"), -0.02, 0.02))
        up, down = (value(f"kick_{side}_{level}") > vdd / 2 for side in ("dp", "dn"))
        if up and not down:
            raise MeasureError(f"kick level {level}: the upper comparator is high and the lower one low")
        trits.append(1 if up else 0 if down else -1)
    # the hold loop has settled before the strobe: less the shape of the OTA's DC transfer,
    # the input sits at one level, the offset of this bench's own mismatch draw (the
    # kit draws another one in each deck, so it is not the transfer bench's offset)
    shape = np.interp(held, OUTPUTS, transfer_inputs) - transfer_inputs[len(OUTPUTS) // 2]
    offsets = np.asarray(before) - shape
    _within("kick bench's input offset", float(offsets.mean()), -5e-3, 5e-3)
    for level, offset in enumerate(offsets):
        _within(f"kick input before the strobe {level}, against the others", float(offset - offsets.mean()),
                -5e-4, 5e-4)
    order = sorted(range(KICK_LEVELS), key=held.__getitem__)
    held, steps, trits = ([column[index] for index in order] for column in (held, steps, trits))
    if any(later - earlier < 0.02 for earlier, later in zip(held, held[1:])):
        raise MeasureError("kick held outputs lie closer than 20 mV")
    if any(later < earlier for earlier, later in zip(trits, trits[1:])) or set(trits) != {-1, 0, 1}:
        raise MeasureError("kick levels do not give -1, 0 and +1 in the order of their held outputs")
    return held, steps, trits


def _check_number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"block parameter {key}: not a finite number")


def check_parameters(parameters):
    """Raises unless the table holds exactly the keys, each of its kind and finite."""
    if not isinstance(parameters, dict):
        raise MeasureError("block parameters: not a table")
    missing = [key for key in KEYS if key not in parameters]
    extra = [key for key in parameters if key not in KEYS]
    if missing or extra:
        raise MeasureError("block parameters: " + ", ".join(
            [f"{key} missing" for key in missing] + [f"{key} unknown" for key in extra]))
    if not isinstance(parameters["corner"], str) or not parameters["corner"]:
        raise MeasureError("block parameter corner: not a name")
    for key in KEYS[1:]:
        value = parameters[key]
        if key in PER_SIDE:
            if not isinstance(value, list) or len(value) != len(SIDES):
                raise MeasureError(f"block parameter {key}: [p side, n side] expected")
            for number in value:
                _check_number(key, number)
        elif key in ("ota_output_v", "ota_input_v"):
            if not isinstance(value, list) or len(value) < 5:
                raise MeasureError(f"block parameter {key}: five or more values expected")
            for number in value:
                _check_number(key, number)
        elif key in ("kick_held_v", "kick_input_v", "kick_trit"):
            if not isinstance(value, list) or len(value) != KICK_LEVELS:
                raise MeasureError(f"block parameter {key}: {KICK_LEVELS} values expected")
            for number in value:
                _check_number(key, number)
        else:
            _check_number(key, value)
    if len(parameters["ota_output_v"]) != len(parameters["ota_input_v"]):
        raise MeasureError("block parameters: OTA outputs and inputs differ in length")
    return parameters


def load_parameters(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"block parameters {path}: {error}") from None
    return check_parameters(parameters)


def converter_deck(bench, header, netlist, parameters=None):
    """A bench of swecyc_adc with the run's models and cells, and the converter's own SPICE levels.

    parameters sets the bench's own .param lines, each of which must be there."""
    lines = bench.read_text().splitlines()
    adc = [line for line in ADC.read_text().splitlines() if not line.lower().startswith(".include")]
    deck = [lines[0], f".include {header}", f".include {netlist}", *adc]
    unset = dict(parameters or {})
    for line in lines[1:]:
        if line.lower().startswith(".include spice/swecyc_adc.spice"):
            continue
        if line.lower().startswith(".include benches/references.spice"):
            line = f".include {REFERENCES}"
        words = line.split()
        if len(words) == 4 and words[0] == ".param" and words[2] == "=" and words[1] in unset:
            line = f".param {words[1]} = {unset.pop(words[1])}"
        deck.append(line)
    if unset:
        raise MeasureError(f"{bench.name} has no .param line for " + ", ".join(sorted(unset)))
    return "\n".join(deck) + "\n"


def kick_warmup(header_text):
    """Warm-up cycles of the kick bench at the header's corner."""
    corner = read_header(header_text)[0]
    return KICK_WARMUP_TYPICAL if corner.split("_")[0] == "tt" else KICK_WARMUP


def write_deck(directory, name, header, netlist):
    """The bench with the header and the netlist included after its title line."""
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
        if any(character.isspace() for character in str(path)):
            raise MeasureError(f"{path}: ngspice cannot include a path with spaces")
    bench = ROOT / "benches" / f"{name}.sp"
    deck = directory / f"{name}.sp"
    if name in CONVERTER_DECKS:
        deck.write_text(converter_deck(bench, header, netlist, {"warmup": kick_warmup(header.read_text())}))
    else:
        title, _, body = bench.read_text().partition("\n")
        deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def run_ngspice(deck):
    """Runs a deck in its folder; returns the CPU seconds, raises on any failure."""
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name} ran over {TIMEOUT_S} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if LOG_FAILURE.search(line):
            raise MeasureError(f"{deck.name}: {line.strip()} (see {log})")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def measure(directory, header=None, netlist=None):
    """Runs the model block benches in directory; writes and returns parameters.json's table.

    header and netlist default to signoff's SIGNOFF_HEADER and SIGNOFF_NETLIST.
    """
    directory = Path(directory).resolve()
    paths = []
    for given, variable in ((header, "SIGNOFF_HEADER"), (netlist, "SIGNOFF_NETLIST")):
        given = given or os.environ.get(variable)
        if not given:
            raise MeasureError(f"no {variable.lower()[8:]} given and {variable} unset")
        paths.append(Path(given).resolve())
    header, netlist = paths
    (directory / "parameters.json").unlink(missing_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    values, cpu_seconds = {}, 0.0
    for name, record in DECKS.items():
        (directory / record).unlink(missing_ok=True)
        cpu_seconds += run_ngspice(write_deck(directory, name, header, netlist))
        try:
            text = (directory / record).read_text()
        except OSError as error:
            raise MeasureError(f"{name} left no record: {error}") from None
        for key, value in read_record(text).items():
            if key in values:
                raise MeasureError(f"{key} recorded by two benches")
            values[key] = value
    parameters = parameters_from(values, header.read_text(), cpu_seconds)
    (directory / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        parameters = measure(directory)
    except MeasureError as error:
        print(f"blocks: no parameters: {error}")
        return 1
    for key in KEYS:
        print(f"{key} = {parameters[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
