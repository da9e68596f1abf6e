* gt_mirror control current mirror
.subckt gt_mirror vdd iin ichg icmp ios

* input branch
* 288 um2 in weak inversion at 16 nA: 0.8% ichg/I sigma over 30 seeds, input 0.53 V above vss at 160 nA slow_cold
XMBIN ain iin vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Sooch top: W/L eight times the bottom's, so the bottom keeps about UT ln 9 across it
XMTIN iin iin ain vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* charging copy, k = 1
* same as the input device, placed beside it in one row
XMBCHG achg iin vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
* same as the input's top device
XMTCHG ichg iin achg vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* comparator copy, k near 0.43
* W/L 5/8 against the L = 12 input gives 0.41 to 0.44 (mirror bench, schematic); a small copy, whose 5 % copy error moves the trip by under 2 mV
XMBCMP acmp iin vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.450 as=1.450 pd=10.58 ps=10.58
* W/L 16 times the bottom's; a narrow drain keeps x light
XMTCMP icmp iin acmp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.450 as=1.450 pd=10.58 ps=10.58

* one-shot copy, k near 0.45
* single device, no cascode: the ios node charge is dumped into the one-shot's 17 fF timing node
* at each pulse, so the drain must stay small; L = 6 gives k of 0.44 to 0.46 at 16 nA and
* 0.41 to 0.42 at 160 nA (mirror bench, schematic), and its 4 % copy error moves t_os, a few % of the period
XMOS ios iin vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends gt_mirror
