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

* bench trim code
* Each bit follows vdd or vss through 2 kOhm, about the output resistance of a small kit logic gate, so
* the bank's gates see a register's source impedance and rise with the supply as its outputs would. A
* controlled source stands in for the gate itself, whose twelve devices would slow every transient bench
* by a sixth.
.subckt gt_code vdd vss trim0 trim1 trim2 trim3 trim4 trim5 code=32
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
eout0 out0 vss vdd vss {bit0}
eout1 out1 vss vdd vss {bit1}
eout2 out2 vss vdd vss {bit2}
eout3 out3 vss vdd vss {bit3}
eout4 out4 vss vdd vss {bit4}
eout5 out5 vss vdd vss {bit5}
rout0 out0 trim0 2k
rout1 out1 trim1 2k
rout2 out2 trim2 2k
rout3 out3 trim3 2k
rout4 out4 trim4 2k
rout5 out5 trim5 2k
.ends gt_code
