* gt_oneshot reset pulse

.subckt gt_oneshot vdd vss trip ios rst clk

* The logic NMOS are drawn at L = 0.15 except XSET. Each gate then costs 0.95 fC a swing against
* 2.6 fC at L = 0.5, and leaks 6 pA when off at fast_hot (one-shot sizing table).

* timing node
* The ios node rises to vdd between pulses and shares its charge as XSWITCH closes. XEMPTY therefore
* lets go of the timing node about 3 ns after rst rises, once that charge has gone to vss.
* minimum at L = 0.15: passes ios while rst is high, with small junctions on ios and timing
XSWITCH ios rst timing vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 x 1 PMOS, 7.6 fF at 0.3 V: t_os near 1.0 us at 16 nA on the schematic and 1.8 us with the drawn
* wiring (oneshot bench, tt, extracted), with less corner spread than a MIM
XCAP vdd timing vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum at L = 0.15: empties the timing and ios nodes together in under 1 ns
XEMPTY timing empty vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* empty gate, rst inverted and delayed
* XDELAY sits below XEMPTYN, so its capacitance is charged from empty at each pulse and never from vdd.
* Only XEMPTY reads the slow fall of empty, and it has no pull-up to conduct against.
* minimum: lifts empty within 1 ns of rst falling
XEMPTYP empty rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum at L = 0.15: XDELAY below it sets the fall
XEMPTYN empty rst pulldown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 440 kOhm: holds XEMPTY on for 2.3 to 3.3 ns after rst rises, six times the 0.5 ns ios takes to empty
XDELAY pulldown vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=60

* threshold detector
* L = 1 puts the trip near 0.53 V and keeps V_T mismatch near 8 mV, 1.5% of t_os
XDETECT done timing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: restores done within 1 ns of rst falling
XPRECHARGE done rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: conducts only once done is below vdd - |V_T|, into a node with no pull-down
XSENSE expired done vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum at L = 0.15: clears expired once done is restored
XCLEARDONE expired done clear vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum at L = 0.15: leaves expired floating low during the pulse
XCLEARIDLE clear idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum at L = 0.15: pulls done down in about 1 ns once expired passes V_T
XREGEN done expired feedback vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum at L = 0.15: releases done as rst falls
XREGENON feedback rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch
* An operating point with trip low can settle at the balance point of this latch, so start a bench with
* trip high or from a supply ramp.
* XSET stays at L = 0.5. At L = 0.15 a trip left at the comparator latch's balance, 0.72 V, held rst
* half-way in the comparator bench, and the ramp never started.
* minimum: pulls idle low within 1 ns of trip passing V_T, against any pull-up
XSET idle trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum at L = 0.15: holds idle low while rst is high, after trip has fallen
XHOLDRST idle rst hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum at L = 0.15: drops the hold once done falls
XHOLDDONE hold done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: trip high cuts every pull-up of idle
XTRIPUP stack trip vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: keeps idle high in rest
XRSTUP idle rst stack vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum follower at L = 0.15: lifts idle past the rst inverter threshold once expired rises
XEXPIREDUP stack expired idle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
* minimum: charges 15 fF and the internal gates on rst in about 1.5 ns
XRSTP rst idle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum at L = 0.15: discharges rst in under 1 ns
XRSTN rst idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: charges 20 fF in about 1.5 ns
XCLKP clk idle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum at L = 0.15: discharges clk in under 1 ns
XCLKN clk idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


.ends gt_oneshot
