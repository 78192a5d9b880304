"""Records that the benches write, and the figures that their post scripts print."""

import os
import sys
from pathlib import Path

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


def post(bench, files, figures, argv=None):
    """Figures from the named files of a run folder (argument, else SIGNOFF_DIR), printed as 'name = value'.

    Returns them, or None after printing why there are none.
    """
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(*((folder / name).read_text() for name in files))
    except (OSError, MeasureError) as error:
        print(f"{bench}: no figures: {error}")
        return None
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return result
