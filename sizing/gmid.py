#!/usr/bin/env python3
"""gm/ID and current-density tables"""
import os
import subprocess
import sys
import tempfile

import numpy as np

from kit import library

CORNERS = [("tt", 1.8, 27), ("ss", 1.62, 0), ("ff", 1.98, 70)]
DEVICES = [
    ("nfet_01v8", "n", 1.0, 8.0),
    ("pfet_01v8_hvt", "p", 1.0, 8.0),
    ("pfet_01v8", "p", 1.0, 8.0),
]
TARGETS = [25, 20, 15, 10, 5]


def sweep(kit, device, polarity, width, length, process, vdd, temp, folder):
    deck = os.path.join(folder, f"{device}_{process}.sp")
    data = os.path.join(folder, f"{device}_{process}.txt")
    area = f"ad={0.29 * width:.3f} as={0.29 * width:.3f} pd={2 * (width + 0.29):.3f} ps={2 * (width + 0.29):.3f}"
    if polarity == "n":
        body = f"XM d g 0 0 sky130_fd_pr__{device} w={width} l={length} {area}\nvd d 0 {vdd / 2}\nvg g 0 0\n"
    else:
        body = f"XM d g s s sky130_fd_pr__{device} w={width} l={length} {area}\nvs s 0 {vdd}\nvd d 0 {vdd / 2}\nvg g s 0\n"
    current = "-i(vd)" if polarity == "n" else "i(vd)"
    gate = "v(g)" if polarity == "n" else "-v(g,s)"
    sweep_range = f"vg 0 {vdd} 0.005" if polarity == "n" else f"vg 0 {-vdd} -0.005"
    with open(deck, "w") as handle:
        handle.write(f"gm/ID sweep {device}\n.lib {kit} {process}\n.temp {temp}\n{body}"
                     f".control\nset num_threads=1\nset wr_singlescale\ndc {sweep_range}\n"
                     f"let id = {current}\nlet vgs = {gate}\nwrdata {data} vgs id\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck], check=True, capture_output=True)
    table = np.loadtxt(data)
    vgs, current = table[:, 1], table[:, 2]
    keep = current > 1e-15
    vgs, current = vgs[keep], current[keep]
    gm = np.gradient(current, vgs)
    return vgs, current, gm / current


def main():
    kit = library()
    with tempfile.TemporaryDirectory() as folder:
        for device, polarity, width, length in DEVICES:
            print(f"{device} W/L = {width}/{length}, |VDS| = VDD/2")
            print(f"{'corner':8s}" + "".join(f"  gm/ID={g:<3d} ID/(W/L) VGS" for g in TARGETS))
            for process, vdd, temp in CORNERS:
                print(f"sweeping {device} at {process}", file=sys.stderr)
                vgs, current, gm_id = sweep(kit, device, polarity, width, length, process, vdd, temp, folder)
                row = f"{process:8s}"
                # Walk down from weak inversion: the first point below each target
                peak = int(np.argmax(gm_id))
                for target in TARGETS:
                    after = np.nonzero(gm_id[peak:] <= target)[0]
                    if len(after) == 0:
                        row += f"  {'-':>25s}"
                        continue
                    index = peak + after[0]
                    density = current[index] / (width / length)
                    row += f"  {density * 1e9:12.2f}nA {vgs[index]:6.3f}V"
                row += f"   max gm/ID {gm_id[peak]:.1f}"
                print(row)
            print()


if __name__ == "__main__":
    main()
