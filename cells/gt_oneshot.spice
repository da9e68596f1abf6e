* gt_oneshot reset pulse

.subckt gt_oneshot vdd vss trip ios rst clk

* timing node
* minimum: passes ios only while rst is high, and its small junction limits the charge shared from ios
XSWITCH ios rst timing vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 17.4 fF, about 23 fF with the detector gate and wiring: t_os near 1.0 us at 8 nA
XCAP timing vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
* minimum: empties the timing node within a few ns while idle is high
XEMPTY timing idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold detector
* L = 1 puts the trip near 0.53 V and keeps V_T mismatch near 8 mV, 1.5% of t_os
XDETECT done timing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: restores done within 1 ns of rst falling
XPRECHARGE done rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: conducts only once done is below vdd - |V_T|, into a node with no pull-down
XSENSE expired done vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: clears expired once done is restored
XCLEARDONE expired done clear vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: leaves expired floating low during the pulse
XCLEARIDLE clear idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: pulls done down in about 1 ns once expired passes V_T
XREGEN done expired feedback vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: releases done as rst falls
XREGENON feedback rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch
* An operating point with trip low can settle at the balance point of this latch, so start a bench with
* trip high or from a supply ramp.
* minimum: pulls idle low within 1 ns of trip passing V_T, against any pull-up
XSET idle trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: holds idle low while rst is high
XHOLDRST idle rst hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: drops the hold once done falls
XHOLDDONE hold done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: trip high cuts every pull-up of idle
XTRIPUP stack trip vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: keeps idle high in rest
XRSTUP idle rst stack vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum follower: lifts idle past the rst inverter threshold once expired rises
XEXPIREDUP stack expired idle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
* minimum: charges 15 fF and the internal gates on rst in about 1.5 ns
XRSTP rst idle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: discharges rst in under 1 ns
XRSTN rst idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: charges 20 fF in about 1.5 ns
XCLKP clk idle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: discharges clk in under 1 ns
XCLKN clk idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
CTIMING timing vss 2f
CDONE done vss 1f
CEXPIRED expired vss 1f
CIDLE idle vss 1.5f
CRST rst vss 1f
CCLK clk vss 1f

.ends gt_oneshot
