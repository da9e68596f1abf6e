* gt_trim capacitor trim bank on vc
.subckt gt_trim vc vss trim0 trim1 trim2 trim3 trim4 trim5

* Each unit square has its own bottom-plate switch beside it, so that an off unit floats only on its
* own plate and switch drain: every unit then carries the same parasitic whichever bits are on, and
* no plate net runs across the array. Bit k is 2^k units, each its own instance with its own mismatch draw.
*
* unit square, 2.4 x 2.4 um: 13.0 fF at nominal and 10.6 fF at the low cap corner, where the oscillator
* runs fastest and needs the most C from the bank; an off unit still loads vc through its plate's
* parasitic, which leaves a step of about 11.7 fF
* switch, W = 0.42, L = 0.15: R_on 3 kOhm at slow_cold empties a unit in 30 ps against the shortest reset,
* 70 ns; off at fast_hot it leaks 1.2 pA with 0.5 V on the plate, the least of L = 0.15 to 2 (sizing
* table), 0.07 fF of equivalent charge a period; its drain adds about 0.4 fF in series with an off unit,
* and its gate takes about 1 fC only when the code changes
* bit 0
XC0_0 vc plate0_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS0_0 plate0_0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
XC1_0 vc plate1_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS1_0 plate1_0 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1 vc plate1_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS1_1 plate1_1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
XC2_0 vc plate2_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS2_0 plate2_0 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_1 vc plate2_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS2_1 plate2_1 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_2 vc plate2_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS2_2 plate2_2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_3 vc plate2_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS2_3 plate2_3 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
XC3_0 vc plate3_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS3_0 plate3_0 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_1 vc plate3_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS3_1 plate3_1 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_2 vc plate3_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS3_2 plate3_2 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_3 vc plate3_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS3_3 plate3_3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_4 vc plate3_4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS3_4 plate3_4 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_5 vc plate3_5 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS3_5 plate3_5 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_6 vc plate3_6 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS3_6 plate3_6 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_7 vc plate3_7 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS3_7 plate3_7 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4
XC4_0 vc plate4_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_0 plate4_0 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_1 vc plate4_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_1 plate4_1 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_2 vc plate4_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_2 plate4_2 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_3 vc plate4_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_3 plate4_3 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_4 vc plate4_4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_4 plate4_4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_5 vc plate4_5 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_5 plate4_5 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_6 vc plate4_6 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_6 plate4_6 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_7 vc plate4_7 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_7 plate4_7 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_8 vc plate4_8 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_8 plate4_8 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_9 vc plate4_9 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_9 plate4_9 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_10 vc plate4_10 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_10 plate4_10 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_11 vc plate4_11 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_11 plate4_11 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_12 vc plate4_12 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_12 plate4_12 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_13 vc plate4_13 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_13 plate4_13 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_14 vc plate4_14 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_14 plate4_14 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_15 vc plate4_15 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS4_15 plate4_15 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5
XC5_0 vc plate5_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_0 plate5_0 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_1 vc plate5_1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_1 plate5_1 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_2 vc plate5_2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_2 plate5_2 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_3 vc plate5_3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_3 plate5_3 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_4 vc plate5_4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_4 plate5_4 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_5 vc plate5_5 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_5 plate5_5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_6 vc plate5_6 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_6 plate5_6 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_7 vc plate5_7 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_7 plate5_7 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_8 vc plate5_8 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_8 plate5_8 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_9 vc plate5_9 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_9 plate5_9 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_10 vc plate5_10 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_10 plate5_10 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_11 vc plate5_11 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_11 plate5_11 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_12 vc plate5_12 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_12 plate5_12 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_13 vc plate5_13 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_13 plate5_13 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_14 vc plate5_14 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_14 plate5_14 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_15 vc plate5_15 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_15 plate5_15 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_16 vc plate5_16 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_16 plate5_16 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_17 vc plate5_17 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_17 plate5_17 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_18 vc plate5_18 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_18 plate5_18 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_19 vc plate5_19 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_19 plate5_19 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_20 vc plate5_20 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_20 plate5_20 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_21 vc plate5_21 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_21 plate5_21 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_22 vc plate5_22 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_22 plate5_22 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_23 vc plate5_23 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_23 plate5_23 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_24 vc plate5_24 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_24 plate5_24 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_25 vc plate5_25 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_25 plate5_25 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_26 vc plate5_26 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_26 plate5_26 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_27 vc plate5_27 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_27 plate5_27 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_28 vc plate5_28 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_28 plate5_28 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_29 vc plate5_29 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_29 plate5_29 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_30 vc plate5_30 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_30 plate5_30 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_31 vc plate5_31 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XS5_31 plate5_31 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gt_trim
