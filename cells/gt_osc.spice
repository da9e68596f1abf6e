* gt_osc current-tuned relaxation oscillator
.subckt gt_osc vdd vss iin clk phi1 phi2
xmirror vdd iin vc x ios gt_mirror
xramp vc rst vss gt_ramp
xcomparator vdd vss vc rst x trip gt_comparator
xoneshot vdd vss trip ios rst clk gt_oneshot
xphases vdd vss rst phi1 phi2 gt_phases
.ends gt_osc
