* gt_trim capacitor trim bank on vc
.subckt gt_trim vc vss trim0 trim1 trim2 trim3 trim4 trim5

* The units of bits 2 to 5 stand in groups of four on one bottom plate with one switch, bit 1 is a
* pair and bit 0 a single unit. An off group floats only on its own plate and switch drain, so every
* group of four carries the same parasitic whichever bits are on, and no plate net runs across the
* array. Each unit is its own instance with its own mismatch draw.
*
* unit square, 2.4 x 2.4 um: 13.0 fF at nominal and 10.6 fF at the low cap corner, where the oscillator
* runs fastest and needs the most C from the bank
* switch, W = 0.42, L = 0.15: R_on 3 kOhm at slow_cold empties a group of four in 0.2 ns against the
* shortest reset, 70 ns; off at fast_hot it leaks 1.2 pA with 0.5 V on the plate, the least of L = 0.15
* to 2 (sizing table), 0.07 fF of equivalent charge a period; its drain adds about 0.4 fF to its floating
* plate, and its gate takes about 1 fC only when the code changes. A switch for every unit would keep
* bits 0 and 1 as linear, but its 63 devices nearly double the time of every transient bench.
* bit 0
XC0_0 vc plate0_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS0_0 plate0_0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
XC1_0 vc plate1_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC1_1 vc plate1_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS1_0 plate1_0 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
XC2_0 vc plate2_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2_1 vc plate2_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2_2 vc plate2_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC2_3 vc plate2_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS2_0 plate2_0 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
XC3_0 vc plate3_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3_1 vc plate3_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3_2 vc plate3_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3_3 vc plate3_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3_4 vc plate3_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3_5 vc plate3_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3_6 vc plate3_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC3_7 vc plate3_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS3_0 plate3_0 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3_1 plate3_1 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4
XC4_0 vc plate4_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_1 vc plate4_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_2 vc plate4_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_3 vc plate4_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_4 vc plate4_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_5 vc plate4_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_6 vc plate4_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_7 vc plate4_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_8 vc plate4_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_9 vc plate4_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_10 vc plate4_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_11 vc plate4_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_12 vc plate4_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_13 vc plate4_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_14 vc plate4_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC4_15 vc plate4_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_0 plate4_0 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4_1 plate4_1 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4_2 plate4_2 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4_3 plate4_3 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5
XC5_0 vc plate5_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_1 vc plate5_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_2 vc plate5_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_3 vc plate5_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_4 vc plate5_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_5 vc plate5_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_6 vc plate5_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_7 vc plate5_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_8 vc plate5_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_9 vc plate5_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_10 vc plate5_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_11 vc plate5_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_12 vc plate5_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_13 vc plate5_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_14 vc plate5_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_15 vc plate5_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_16 vc plate5_4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_17 vc plate5_4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_18 vc plate5_4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_19 vc plate5_4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_20 vc plate5_5 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_21 vc plate5_5 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_22 vc plate5_5 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_23 vc plate5_5 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_24 vc plate5_6 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_25 vc plate5_6 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_26 vc plate5_6 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_27 vc plate5_6 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_28 vc plate5_7 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_29 vc plate5_7 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_30 vc plate5_7 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC5_31 vc plate5_7 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_0 plate5_0 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5_1 plate5_1 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5_2 plate5_2 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5_3 plate5_3 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5_4 plate5_4 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5_5 plate5_5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5_6 plate5_6 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5_7 plate5_7 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gt_trim
