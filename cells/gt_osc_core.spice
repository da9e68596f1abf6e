* gt_osc with its leaf cells, the netlist of the drawn core
.include gt_mirror.spice
.include gt_ramp.spice
.include gt_trim.spice
.include gt_comparator.spice
.include gt_oneshot.spice
.include gt_phases.spice
.include gt_osc.spice
