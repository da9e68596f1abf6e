# Test noise spectra

import numpy as np


def grid(low=1.0, high=1e8, per_decade=20):
    """Log-spaced frequencies as a .noise run with `dec` gives them."""
    count = int(round(np.log10(high / low) * per_decade)) + 1
    return np.geomspace(low, high, count)


def write_raw(path, vectors):
    """Write real vectors as an ngspice ASCII raw file of a noise run, the first vector being the scale."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: test spectrum",
        "Date: none",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [f"{vectors[name][point]:.15e}" for name in names]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path
