"""PDK corners and model set-up of the sizing scripts."""

import os
import sys

# name, transistors, passives, supply, temperature
CORNERS = [
    ("tt", "tt", "nom", 1.8, 27),
    ("slow_cold", "ss", "high", 1.62, 0),
    ("fast_hot", "ff", "low", 1.98, 70),
]

MODELS = """.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {pdk}/continuous/parameters_fet_{fet}.spice
.include {pdk}/continuous/parameters_res_{rescap}.spice
.include {pdk}/continuous/parameters_cap_{rescap}.spice
.include {pdk}/continuous/models_global.spice
.include {pdk}/continuous/models_fet.spice
.include {pdk}/continuous/models_capacitors.spice
.include {pdk}/corners/{fet}.spice
"""


def pdk():
    """Folder of the sky130A ngspice models under PDK_ROOT, or stop with the reason."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        sys.exit("error: PDK_ROOT is not set. Set it to the folder that holds sky130A.")
    folder = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isfile(os.path.join(folder, "sky130.lib.spice")):
        sys.exit(f"error: PDK_ROOT={root} does not hold sky130A ({folder}/sky130.lib.spice is missing).")
    return folder


def library():
    """Path of the sky130A corner library."""
    return os.path.join(pdk(), "sky130.lib.spice")


def models(fet, rescap):
    """Model lines of one corner, read piece by piece to skip the slow .lib call."""
    return MODELS.format(pdk=pdk(), fet=fet, rescap=rescap)


def spiceinit(folder):
    """Write the ngspice settings that signoff uses into a run folder."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
