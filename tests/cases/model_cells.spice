* extracted cells, capacitors only
.subckt gt_mirror vdd iin ichg icmp ios
Cw0 ichg vdd 1.1e-14
Cw1 iin vdd 3e-14
.ends gt_mirror
.subckt gt_ramp vc rst vss
Cw0 vc vss 4.7e-14
.ends gt_ramp
.subckt gt_comparator vdd vss vc rst x trip
Cw0 rst vc 2.5e-15
Cw1 x trip 1e-15
.ends gt_comparator
.subckt gt_phases vdd vss rst phi1 phi2
Cw0 vc rst 9e-15
.ends gt_phases
