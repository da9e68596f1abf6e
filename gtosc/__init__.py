# Oscillator waveform tools

from pathlib import Path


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
