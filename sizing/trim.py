"""Trim switch sizing table."""

import os
import re
import subprocess
import sys
import tempfile

from kit import CORNERS, models, pdk, spiceinit

LENGTHS = (0.15, 0.5, 1.0, 2.0)
WIDTH = 0.42
JUNCTION = "ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

# One switch per length: on with 2 mV across it, and off with its drain at the 0.5 V that a
# floating plate reaches at the trip
DECK = """trim switch sizing at {name}
{models}.temp {temp}
.param vdd={vdd}
.option gmin=1e-15
vdd vdd 0 {{vdd}}
{devices}
.control
op
{prints}
.endc
.end
"""

DEVICE = """von{index} don{index} 0 2m
xon{index} don{index} vdd 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} {junction}
voff{index} doff{index} 0 0.5
xoff{index} doff{index} 0 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} {junction}
"""

PRINTS = """let ron{index} = 2m/(-i(von{index}))/1e3
let ioff{index} = -i(voff{index})*1e12
print ron{index} ioff{index}
"""


def table():
    rows = []
    for name, fet, rescap, vdd, temp in CORNERS:
        devices = "".join(DEVICE.format(index=index, width=WIDTH, length=length, junction=JUNCTION) for index, length in enumerate(LENGTHS))
        prints = "".join(PRINTS.format(index=index) for index in range(len(LENGTHS)))
        with tempfile.TemporaryDirectory() as folder:
            spiceinit(folder)
            path = os.path.join(folder, "trim.sp")
            with open(path, "w") as handle:
                handle.write(DECK.format(name=name, models=models(fet, rescap), temp=temp, vdd=vdd, devices=devices, prints=prints))
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        if result.returncode:
            sys.exit(f"error: ngspice failed at {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        values = dict(re.findall(r"^(\w+) = (\S+)", result.stdout, re.MULTILINE))
        for index, length in enumerate(LENGTHS):
            rows.append((name, length, float(values[f"ron{index}"]), float(values[f"ioff{index}"])))
    return rows


# Print the table
if __name__ == "__main__":
    pdk()
    print(f"nfet_01v8, W = {WIDTH} um: R_on with the gate at vdd, I_off with 0.5 V on the drain")
    print(f"{'corner':<10} {'L um':>6} {'R_on kOhm':>10} {'I_off pA':>10}")
    for name, length, ron, ioff in table():
        print(f"{name:<10} {length:>6.2f} {ron:>10.2f} {ioff:>10.3f}", flush=True)
