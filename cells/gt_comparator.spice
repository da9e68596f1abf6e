* gt_comparator current comparator
.subckt gt_comparator vdd vss vc x trip

* input device
XMN1 x vc vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
* W/L 1/4 at icmp near 0.43 I puts the trip at 0.48 V at tt in weak inversion; 16 um2 keeps sigma(VT) at 0.8 mV

* state latch
* The set stack works only while hold is low and the clear stack only while hold is high, so the
* slow x never meets two conducting stacks. Between edges state is kept by leakage alone.
* Draw the hvt PMOS at L = 0.35, not 0.5. At ss the 0.42/0.5 bin conducts 11 nA at |VGS| = 0.4 V,
* over ten thousand times its neighbours, and the latch then loses its state.
XSET setstack x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: one small gate on x, and hvt keeps it off until x is below about 1 V
XSETENABLE state hold setstack vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: its off leakage is the only pull-up on state while the clear stack is armed
XCLEARENABLE state hold clearstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: its off leakage holds state low through the ramp
XCLEAR clearstack x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: one small gate on x, placed away from state so the x edges do not couple into it

* inverter on state
XINVERSEP inverse state vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum hvt: stays off while state sags to 1 V before the clear regenerates
XINVERSEN inverse state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: keeps the load on state small

* pulses on x
* Each pulse runs from the state edge to the idle edge, three gates later, and leaves x at a rail
* before the latch changes its armed stack. The enable devices sit on x, so the x edges do not
* couple into state.
XPULLDOWN downstack state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: a few nA at state = 0.3 V already outweighs the small excess of icmp over XMN1
XPULLDOWNENABLE x idle downstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: empties x within a nanosecond
XPULLUP upstack state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum standard V_T: conducts once state is below 1.2 V, before XINVERSEP; the hvt device in
* series keeps the leakage low
XPULLUPENABLE x idle upstack vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: fills x within a nanosecond, as XMN1 is off once vc is reset

* output and its delayed copies
XTRIPP trip inverse vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* twice minimum: drives the one-shot input and the latch inverters
XTRIPN trip inverse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: inverse has a sharp edge
XIDLEP idle trip vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: sets the end of the pulses
XIDLEN idle trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: sets the end of the pulses
XHOLDP hold idle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: a gate later than idle, so the latch changes its armed stack after the pulse
XHOLDN hold idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: as its partner

* estimated wire loads
Cwx x vss 2f
Cwtrip trip vss 3f
.ends gt_comparator
