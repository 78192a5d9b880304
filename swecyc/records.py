"""Records that the benches write: one 'name value' pair a line."""

from .measure import MeasureError


def read_pairs(text, names):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            name, value = words
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"record line {number} not understood: {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("record lacks " + ", ".join(missing))
    return [values[name] for name in names]
