# Oscillator waveform tools

import math
import re
from pathlib import Path

PROBLEM = re.compile(r"error|fail|not available|could not|too small|singular|aborted", re.IGNORECASE)


class MeasureError(Exception):
    """A waveform that is missing, garbled or cannot give the figure asked for."""


def read_text(path, kind="file"):
    """The text of a file, or a MeasureError that names the file and what went wrong."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: {kind} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None


def check_log(text, deck):
    """Raise a MeasureError with the first line of an ngspice log that reports a problem."""
    problem = PROBLEM.search(text)
    if problem:
        line = text[text.rfind("\n", 0, problem.start()) + 1 : text.find("\n", problem.start())]
        raise MeasureError(f"deck {deck}: {line.strip()}")


def read_assignments(lines, source, kind, names):
    """Values of 'name = number' lines, given as (line number, text) pairs, with each of `names` exactly once."""
    values = {}
    for number, line in lines:
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise MeasureError(f"{source}: line {number} is not 'name = number'")
        if name not in names:
            raise MeasureError(f"{source}: line {number} names an unknown {kind} {name!r}")
        if name in values:
            raise MeasureError(f"{source}: line {number} gives {kind} {name} a second time")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{source}: line {number} holds no number for {name}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: line {number} holds {name} = {value}")
        values[name] = value

    # Check completeness
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source}: missing {kind} {', '.join(missing)}")
    return values
