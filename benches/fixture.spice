* bench control-current sink
.subckt gt_sink iin ref vss
* 800 um2 per device keeps the sink's own copy error near 0.4 %
XMREF aref ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* self-cascode top, W/L eight times the bottom's, so both bottoms see the same drain voltage
XMREFC ref ref aref vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* output copy of the reference pair
XMOUT aout ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMOUTC iin ref aout vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends gt_sink
