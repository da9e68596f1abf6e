# Oscillator waveform tools


class MeasureError(Exception):
    """A waveform that is missing, garbled or cannot give the figure asked for."""
