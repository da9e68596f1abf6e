# Waveform file reader

from pathlib import Path

import numpy as np

from gtosc import MeasureError, read_text


def read(path, names, scale="time"):
    """Read the columns `scale` and `names` of an ngspice wrdata file into arrays."""
    path = Path(path)

    text = read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Match the header
    header = lines[0][1]
    if header[0] != scale:
        raise MeasureError(f"{path}: the header starts with {header[0]!r}, not {scale!r}")
    wanted = [scale] + [name for name in names if name != scale]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} (the header holds {' '.join(header)})")
    repeated = [name for name in wanted if header.count(name) > 1]
    if repeated:
        raise MeasureError(f"{path}: column {', '.join(repeated)} appears more than once")

    # Parse the rows
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data below the header")
    values = []
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} holds {len(fields)} values for {len(header)} columns")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a value that is not a number") from None
    data = np.array(values)
    columns = {name: data[:, header.index(name)] for name in wanted}

    # Reject NaN and infinity
    for name, column in columns.items():
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            number = rows[bad[0]][0]
            raise MeasureError(f"{path}: line {number} has {name} = {column[bad[0]]}")

    # Check the time order
    backwards = np.flatnonzero(np.diff(columns[scale]) < 0)
    if backwards.size:
        number = rows[backwards[0] + 1][0]
        raise MeasureError(f"{path}: {scale} goes backwards at line {number}")
    return columns
