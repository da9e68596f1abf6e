* gt_comparator current comparator
.subckt gt_comparator vdd vss vc x trip

* input device
XMN1 x vc vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
* W/L 1/4 at icmp = I/2 puts the trip near 0.47 V in weak inversion; 16 um2 keeps sigma(VT) at 0.8 mV

* Schmitt trigger on x
XMP1 pm x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* small inputs keep x light, so icmp slews it quickly
XMP2 s x pm vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4 s x nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN5 nm x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 pm s vss vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak feedback: it alone carries the crowbar while x falls toward the lower threshold
XMN3 nm s vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak feedback: it alone carries the crowbar while x rises toward the upper threshold

* output buffer
XMPB1 sb s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB1 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* small: s snaps, so this stage sees a fast edge
XMPB2 trip sb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNB2 trip sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* drives the one-shot input

* estimated wire loads
Cwx x vss 2f
Cwtrip trip vss 3f
.ends gt_comparator
