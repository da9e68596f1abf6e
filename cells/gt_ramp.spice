* gt_ramp timing capacitor and reset switch
.subckt gt_ramp vc rst vss

* 0.97 pF at nominal: with the 0.5 V trip and the reset and comparator delays this gives 30 kHz at 16 nA.
* 40 x 12 um, the area of a 21.9 um square, so that it lies over the mirror's matched units
XC vc vss sky130_fd_pr__cap_mim_m3_1 w=40 l=12
* R_on 2.9 kOhm at slow_cold and 3.4 kOhm at ff, 70 C, 1.62 V; L = 1 keeps the off leakage at 2 pA when hot
XMRST vc rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends gt_ramp
