"""Phases sizing table."""

import os
import re
import subprocess
import sys
import tempfile

from kit import CORNERS, models, pdk, spiceinit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
JUNCTION = "ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

# The cell runs as in its block bench, with rst from a minimum inverter into 15 fF
# and 20 fF on each phase, and the figures are taken around the fifth rst pulse.
DECK = """sizing at {name}
{models}.temp {temp}
.param vdd={vdd}
.include {cell}
.option gmin=1e-15

* off devices at full drain bias
voffn vdd doffn 0
xoffn doffn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 {junction}
vofflvt vdd dofflvt 0
xofflvt dofflvt 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 {junction}

* cell with its loads
vdd vdd 0 {{vdd}}
vsup sup 0 {{vdd}}
vrstin rstin 0 pulse({{vdd}} 0 1u 1n 1n 90n 2u)
xrp rst rstin sup sup sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 {junction}
xrn rst rstin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 {junction}
crst rst 0 15f
xdut vdd 0 rst phi1 phi2 gt_phases
cphi1 phi1 0 20f
cphi2 phi2 0 20f

.option method=gear

.control
set num_threads=1
op
print i(voffn) i(vofflvt)
tran 0.1n 12u 0 0.1n
let half = {vdd}/2
let low = {vdd}/10
let high = {vdd}*0.9
meas tran rstrise when v(rst)=$&half rise=5
meas tran phirise trig v(phi1) val=$&low rise=2 targ v(phi1) val=$&high rise=2
meas tran phifall trig v(phi1) val=$&high fall=2 targ v(phi1) val=$&low fall=2
meas tran qlow when v(xdut.q)=$&low fall=1 td=$&rstrise
meas tran qblow when v(xdut.qb)=$&low fall=1 td=$&rstrise
meas tran mhigh max v(xdut.m) from=6u to=12u
let write = min(qlow, qblow) - rstrise
print write
.endc
.end
"""

COLUMNS = [
    ("n_off_pa", "i(voffn)", 1e12),
    ("lvt_off_pa", "i(vofflvt)", 1e12),
    ("phi_rise_ns", "phirise", 1e9),
    ("phi_fall_ns", "phifall", 1e9),
    ("write_ns", "write", 1e9),
    ("m_high_v", "mhigh", 1),
]


def simulate(corner, folder):
    name, fet, rescap, vdd, temp = corner

    # write and run the deck
    cell = os.path.join(ROOT, "cells", "gt_phases.spice")
    deck = DECK.format(name=name, models=models(fet, rescap), temp=temp, vdd=vdd, junction=JUNCTION, cell=cell)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)

    # read every printed figure
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [key for _, key, _ in COLUMNS if key not in values]
    if run.returncode != 0 or missing:
        sys.exit(f"simulation at {name} failed, missing {missing}\n{run.stderr[-2000:]}")

    return {label: abs(values[key]) * scale for label, key, scale in COLUMNS}


def main():
    pdk()
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        for corner in CORNERS:
            print(f"simulating {corner[0]} ...", flush=True)
            rows.append((corner, simulate(corner, folder)))

    # print the table
    labels = [label for label, _, _ in COLUMNS]
    print()
    print("off devices: nfet_01v8 and nfet_01v8_lvt 0.42/0.5; phi1 edges 10 to 90 % into 20 fF; "
          "write: rst at half supply to q or qb at 10 %; m: highest level over three periods")
    print(f"{'corner':<10}" + "".join(f"{label:>14}" for label in labels))
    for corner, row in rows:
        print(f"{corner[0]:<10}" + "".join(f"{row[label]:>14.3g}" for label in labels))


if __name__ == "__main__":
    main()
