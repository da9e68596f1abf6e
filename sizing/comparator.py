"""Comparator device currents at the three corners."""

import os
import subprocess
import sys
import tempfile

from kit import CORNERS, models, pdk, spiceinit

# kind, width, length
DEVICES = [
    ("pfet_01v8_hvt", 0.42, 0.35),
    ("pfet_01v8_hvt", 0.42, 0.5),
    ("pfet_01v8_hvt", 0.42, 1.0),
    ("pfet_01v8_hvt", 0.84, 0.5),
    ("pfet_01v8", 0.42, 0.5),
    ("nfet_01v8", 0.42, 0.5),
]

# gate drive as a fraction of the supply
DRIVES = [0.0, 0.25, 0.5, 1.0]

HEADER = """device currents at {name}
{models}.option gmin=1e-15
.temp {temp}
vdd vdd 0 {vdd}
vhalf half 0 {half}
"""


def junction(width):
    return f"ad={0.29 * width:.4f} as={0.29 * width:.4f} pd={2 * (width + 0.29):.2f} ps={2 * (width + 0.29):.2f}"


def deck(corner):
    name, fet, rescap, vdd, temp = corner
    text = HEADER.format(name=name, models=models(fet, rescap), temp=temp, vdd=vdd, half=vdd / 2)
    probes = []
    for index, (kind, width, length) in enumerate(DEVICES):
        for step, drive in enumerate(DRIVES):
            gate = f"g{index}_{step}"
            meter = f"vm{index}_{step}"
            if kind.startswith("n"):
                text += f"v{gate} {gate} 0 {drive * vdd}\n{meter} half d{index}_{step} 0\n"
                text += f"X{index}_{step} d{index}_{step} {gate} 0 0 sky130_fd_pr__{kind} w={width} l={length} {junction(width)}\n"
            else:
                text += f"v{gate} {gate} 0 {(1 - drive) * vdd}\n{meter} d{index}_{step} half 0\n"
                text += f"X{index}_{step} d{index}_{step} {gate} vdd vdd sky130_fd_pr__{kind} w={width} l={length} {junction(width)}\n"
            probes.append(meter)
    text += ".control\nset num_threads=1\nop\n"
    text += "".join(f"print i({meter})\n" for meter in probes)
    return text + ".endc\n.end\n", probes


def main():
    pdk()
    print("drain current at half supply across the channel, gate drive as a fraction of the supply")
    print(f"{'device':28s}" + "".join(f"{drive:>11.2f}" for drive in DRIVES))
    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        for corner in CORNERS:
            print(f"running {corner[0]}", file=sys.stderr)
            text, probes = deck(corner)
            path = os.path.join(folder, f"{corner[0]}.sp")
            with open(path, "w") as handle:
                handle.write(text)
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, check=True)
            values = {}
            for line in result.stdout.splitlines():
                if line.startswith("i(vm") and "=" in line:
                    key, value = line.split("=")
                    values[key.strip()[2:-1]] = abs(float(value))
            print(corner[0])
            for index, (kind, width, length) in enumerate(DEVICES):
                row = "".join(f"{values[f'vm{index}_{step}']:11.2e}" for step in range(len(DRIVES)))
                print(f"  {kind:16s} {width:4.2f}/{length:<5.2f}{row}")


if __name__ == "__main__":
    main()
