* gt_comparator current comparator
.subckt gt_comparator vdd vss vc rst x trip

* input device
* W/L 1/4 at icmp near 0.43 I puts the trip at 0.48 V at tt in weak inversion; 16 um2 keeps sigma(VT) at 0.8 mV
XMN1 x vc vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58

* regenerative pull-down on x
* XSENSE starts to conduct as x leaves vdd, and its current, mirrored from the diode into XSNAP,
* takes x down. The diode load has no pull-down of its own to fight, so only XSENSE's current flows
* and it stays in the nA range until x falls away.
* minimum: opens the sense path only between resets
XSENSERST top rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: closes the sense path once trip has risen, so the diode carries no current while x is held low
XSENSECUT cut trip top vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum standard V_T: conducts from about 0.5 V below vdd, ahead of the hvt inverter on x
XSENSE sense x cut vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: holds sense near vss between edges, a few mV at the pA that XSENSE leaks
XDIODE sense sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the diode: the loop gain reaches one while XSENSE carries about half of icmp
XSNAP x sense vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum: empties sense within a few ns of rst rising
XEMPTY sense rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch on x
* The inverter on x is the output, so trip rises within a nanosecond of x snapping.
* minimum hvt: off until x is well below the point where XSENSE starts, so the inverter carries
* no crowbar while x moves slowly
XXBP trip x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: as its partner
XXBN trip x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: holds x low from the trip until rst
XHOLD x trip hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: lets go of x while rst is high
XHOLDRST hold rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clear
* minimum: rst has a sharp edge from the one-shot
XRSTBP rstb rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: as its partner
XRSTBN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: lifts x to vdd within a few ns against XMN1, whose gate is still near the trip
XLIFT x rstb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends gt_comparator
