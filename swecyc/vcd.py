"""Scalar signals of a value change dump, as (time in s, level) steps."""

from .measure import MeasureError

SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}


def section(tokens):
    """Words up to the next $end."""
    words = []
    for word in tokens:
        if word == "$end":
            return words
        words.append(word)
    raise MeasureError("section without $end")


def read(text):
    codes, signals, unit, time, body = {}, {}, None, 0.0, False
    tokens = iter(text.split())
    for token in tokens:
        if token == "$timescale":
            spec = "".join(section(tokens))
            number = spec.rstrip("fpnums")
            if spec[len(number):] not in SCALE or not number.isdigit():
                raise MeasureError(f"timescale {spec!r} not understood")
            unit = int(number) * SCALE[spec[len(number):]]
        elif token == "$var":
            words = section(tokens)
            if len(words) < 4 or words[1] != "1":
                raise MeasureError(f"only scalar wires are read: {' '.join(words)}")
            codes[words[2]] = words[3]
            signals[words[3]] = []
        elif token == "$enddefinitions":
            body = True
        elif not body or token in ("$dumpvars", "$end"):
            continue
        elif token.startswith("#"):
            if unit is None:
                raise MeasureError("no timescale before the first time")
            time = int(token[1:]) * unit
        elif token[0] in "01xzXZ" and token[1:] in codes:
            level = {"0": 0, "1": 1}.get(token[0])
            steps = signals[codes[token[1:]]]
            if steps and steps[-1][0] == time:
                steps[-1] = (time, level)
            else:
                steps.append((time, level))
        else:
            raise MeasureError(f"unparsed value change {token!r}")
    if unit is None or not body:
        raise MeasureError("no value change dump")
    return signals


def level(steps, time):
    """Level just before time, None when unknown."""
    value = None
    for when, state in steps:
        if when >= time:
            break
        value = state
    return value


def edges(steps, rising=True):
    """Times at which the signal goes from the other level to this one."""
    wanted, previous, found = (1 if rising else 0), None, []
    for when, state in steps:
        if state == wanted and previous == 1 - wanted:
            found.append(when)
        previous = state
    return found


def word(signals, name, width, time, suffix="_d"):
    """Unsigned value of the bits name0_d .. name(width-1)_d just before time."""
    total = 0
    for bit in range(width):
        key = f"{name}{bit}{suffix}"
        if key not in signals:
            raise MeasureError(f"no signal {key}")
        state = level(signals[key], time)
        if state is None:
            raise MeasureError(f"{key} unknown at {time:.4e} s")
        total |= state << bit
    return total
