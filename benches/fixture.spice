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
* Each bit comes from a kit inverter on vdd, the size of the kit's smallest logic inverter, so the bank's
* gates see a register's source impedance and its edges. The code sets each inverter's input to vss or vdd.
.subckt gt_code vdd vss trim0 trim1 trim2 trim3 trim4 trim5 code=32
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
ein0 in0 vss vdd vss {1 - bit0}
ein1 in1 vss vdd vss {1 - bit1}
ein2 in2 vss vdd vss {1 - bit2}
ein3 in3 vss vdd vss {1 - bit3}
ein4 in4 vss vdd vss {1 - bit4}
ein5 in5 vss vdd vss {1 - bit5}
xp0 trim0 in0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0 trim0 in0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp1 trim1 in1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 trim1 in1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp2 trim2 in2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 trim2 in2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp3 trim3 in3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 trim3 in3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp4 trim4 in4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 trim4 in4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp5 trim5 in5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 trim5 in5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends gt_code
