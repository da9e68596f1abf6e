* gt_osc current-tuned relaxation oscillator
.subckt gt_osc vdd vss iin clk phi1 phi2 trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
xmirror vdd iin vc x ios gt_mirror
xramp vc rst vss gt_ramp
xtrim vc vss trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 gt_trim
xcomparator vdd vss vc rst x trip gt_comparator
xoneshot vdd vss trip ios rst clk gt_oneshot
xphases vdd vss rst phi1 phi2 gt_phases
.ends gt_osc
