* gt_ramp timing capacitor and reset switch
.subckt gt_ramp vc rst vss

* 411 fF at nominal, so that at code 32 and 16 nA the drawn core runs near 31.4 kHz, 4 % below
* 32.768 kHz, which leaves the trim's upper half for fast_hot; it lies over the mirror's matched units
XC vc vss sky130_fd_pr__cap_mim_m3_1 w=18.05 l=11.15
* R_on 2.9 kOhm at slow_cold and 3.4 kOhm at ff, 70 C, 1.62 V; L = 1 keeps the off leakage at 2 pA when hot
XMRST vc rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends gt_ramp
