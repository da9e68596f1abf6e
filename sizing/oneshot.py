"""One-shot sizing table."""

import os
import re
import subprocess
import sys
import tempfile

from kit import CORNERS, models, pdk, spiceinit

JUNCTION = "ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

# The detector flips once its drain current empties done (about 5 fF by 1 V)
# within one e-fold of that current on the ramp, which takes about 40 nA at
# 16 nA and 400 nA at 160 nA.
DECK = """sizing at {name}
{models}.include {pdk}/continuous/models_resistors.spice
.temp {temp}
.param vdd={vdd}
.option gmin=1e-15

vdd vdd 0 {{vdd}}
vhalf half 0 {{vdd/2}}
vgate gate 0 0
egate pgate 0 vdd gate 1

* gate devices and the detector at half supply
vgaten half dgaten 0
xgaten dgaten gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 {junction}
vgate15 half dgate15 0
xgate15 dgate15 gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junction}
vdetect half ddetect 0
xdetect ddetect gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 {junction}
vgatep dgatep half 0
xgatep dgatep pgate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 {junction}

* off devices at full drain bias
voffn vdd doffn 0
xoffn doffn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 {junction}
voffp doffp 0 0
xoffp doffp vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 {junction}
voff15 vdd doff15 0
xoff15 doff15 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junction}

* gate charge of a full swing
vstep step 0 pwl(0 0 1n {{vdd}})
vqn step gn 0
xqn 0 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 {junction}
vqp step gp 0
xqp vdd gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 {junction}
vq15 step gn15 0
xq15 0 gn15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junction}

* timing capacitor at 1 MHz, its gate 0.3 V up the ramp
vcap top 0 dc 0.3 ac 1
xcap vdd top vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delay resistor of the empty gate
vdelay delay 0 0.1
xdelay delay 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=60

.control
set num_threads=1
op
print i(voffn) i(voffp) i(voff15) i(vdelay)
dc vgate 0 {vdd} 0.002
meas dc on_n find i(vgaten) at={vdd}
meas dc on_p find i(vgatep) at={vdd}
meas dc on_15 find i(vgate15) at={vdd}
meas dc detect40 find v(gate) when i(vdetect)=40n
meas dc detect400 find v(gate) when i(vdetect)=400n
meas dc sense100 find v(gate) when i(vgatep)=100n
tran 5p 2n
meas tran charge_n integ i(vqn) from=0 to=2n
meas tran charge_p integ i(vqp) from=0 to=2n
meas tran charge_15 integ i(vq15) from=0 to=2n
ac lin 1 1meg 1meg
let cap_farad = abs(imag(i(vcap)))/(2*pi*1e6)
print cap_farad
.endc
.end
"""

COLUMNS = [
    ("n_on_ua", "on_n", 1e6),
    ("n_off_pa", "i(voffn)", 1e12),
    ("n15_on_ua", "on_15", 1e6),
    ("n15_off_pa", "i(voff15)", 1e12),
    ("p_on_ua", "on_p", 1e6),
    ("p_off_pa", "i(voffp)", 1e12),
    ("detect40n_v", "detect40", 1),
    ("detect400n_v", "detect400", 1),
    ("sense100n_v", "sense100", 1),
    ("qgate_n_fc", "charge_n", 1e15),
    ("qgate_p_fc", "charge_p", 1e15),
    ("qgate_n15_fc", "charge_15", 1e15),
]


def simulate(corner, folder):
    name, fet, rescap, vdd, temp = corner

    # write and run the deck
    deck = DECK.format(name=name, models=models(fet, rescap), pdk=pdk(), temp=temp, vdd=vdd, junction=JUNCTION)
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
    missing = [key for _, key, _ in COLUMNS + [("", "cap_farad", 1), ("", "i(vdelay)", 1)] if key not in values]
    if run.returncode != 0 or missing:
        sys.exit(f"simulation at {name} failed, missing {missing}\n{run.stderr[-2000:]}")

    row = {label: abs(values[key]) * scale for label, key, scale in COLUMNS}
    row["cap_ff"] = values["cap_farad"] * 1e15
    row["delay_kohm"] = 0.1 / abs(values["i(vdelay)"]) / 1e3
    return row


def main():
    pdk()
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        for corner in CORNERS:
            print(f"simulating {corner[0]} ...", flush=True)
            rows.append((corner, simulate(corner, folder)))

    # print the table
    labels = [label for label, _, _ in COLUMNS] + ["cap_ff", "delay_kohm"]
    print()
    print("gate devices: nfet_01v8 0.42/0.5 and 0.42/0.15, pfet_01v8_hvt 0.42/0.35; detector: nfet_01v8 0.42/1; "
          "capacitor: pfet_01v8 1/1 at 0.3 V; delay: res_xhigh_po 0.35/60")
    print(f"{'corner':<10}" + "".join(f"{label:>14}" for label in labels))
    for corner, row in rows:
        print(f"{corner[0]:<10}" + "".join(f"{row[label]:>14.3g}" for label in labels))


if __name__ == "__main__":
    main()
