# Command bench runs

import copy
import os
import re
import subprocess
from pathlib import Path

# Hold numpy's BLAS to one thread, because it starts one per core at import and the benches need none
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from gtosc import MeasureError, check_log, wave  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ANALYSIS_TEMP = re.compile(r"analysis at TEMP = (\S+)")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
# Control lines of every transient deck of the command benches
TRANSIENT = """option method=gear
option reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9
"""


class Bench:
    def __init__(self):
        environment = {}
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            value = os.environ.get(key)
            if not value:
                raise MeasureError(f"{key} is not set")
            environment[key] = value
        self.folder = Path(environment["SIGNOFF_DIR"])
        if not self.folder.is_dir():
            raise MeasureError(f"SIGNOFF_DIR {self.folder} is not a folder")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} is not a file")
        self.vdd = _number("SIGNOFF_VDD", environment["SIGNOFF_VDD"])
        self.temp = _number("SIGNOFF_TEMP", environment["SIGNOFF_TEMP"])
        if self.vdd <= 0:
            raise MeasureError(f"SIGNOFF_VDD {self.vdd} is not a positive voltage")
        self.moved = False
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def point(self, vdd, temp):
        """The same bench at another supply and temperature of the corner's process, in a folder of its own."""
        other = copy.copy(self)
        other.vdd, other.temp, other.moved = vdd, temp, True
        other.folder = self.folder / f"point_{vdd:g}V_{temp:g}C"
        other.folder.mkdir(exist_ok=True)
        (other.folder / ".spiceinit").write_text(SPICEINIT)
        return other

    def run(self, name, title, body, includes=()):
        """Write a deck into the run folder, run ngspice on it and return the figures it printed."""
        files = [self.header, self.netlist, *includes, ROOT / "benches" / "fixture.spice"]
        lines = [f"gt_osc {title}", *(f".include {path}" for path in files)]
        if self.moved:
            # Set the point's supply and temperature after the header, because ngspice keeps the last of each
            lines += [f".param vdd={self.vdd:g}", f".temp {self.temp:g}"]
        lines.append(body)
        (self.folder / f"{name}.sp").write_text("\n".join(lines))
        print(f"running deck {name}\n", end="", flush=True)
        # stdout and stderr are read apart: ngspice's notes on stderr could land inside a printed line
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        text = result.stdout
        (self.folder / f"{name}.log").write_text(result.stdout + "\n* stderr\n" + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"deck {name}: ngspice exited with {result.returncode}, see {name}.log")
        check_log(result.stdout + result.stderr, name)
        temperatures = {float(value) for value in ANALYSIS_TEMP.findall(text)}
        if not temperatures or any(abs(value - self.temp) > 0.05 for value in temperatures):
            raise MeasureError(f"deck {name}: ran at {sorted(temperatures)} C, not at {self.temp} C")
        figures = {}
        for key, value in FIGURE.findall(text):
            try:
                figures[key] = float(value)
            except ValueError:
                raise MeasureError(f"deck {name}: {key} = {value} is not a number") from None
            if not np.isfinite(figures[key]):
                raise MeasureError(f"deck {name}: {key} = {value}")
        return figures

    def read(self, name, columns, scale="time"):
        return wave.read(self.folder / name, columns, scale)


def _number(key, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{key} {text!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{key} {text!r} is not finite")
    return value
