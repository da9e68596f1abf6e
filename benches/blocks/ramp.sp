gt_ramp block bench
.include $ROOT/benches/fixture.spice

* The reset pulse is 90 ns wide, the shortest t_os at 160 nA (fast_hot), and starts 3 us into the
* ramp, when vc has reached 0.43 to 0.55 V (ramp bench at slow_cold and fast_hot, schematic). Both
* are assumptions taken from the oscillator. R_on C is about 3 ns, so vc at the end of the pulse does
* not depend on the start level.
.param width=90n start=3u

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 1.8

* switch on, rst from a kit inverter, 1 mV on vc
vonin onin 0 0
xonp rston onin vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonn rston onin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
von vcon 0 1m
xon vcon rston 0 gt_ramp

* switch off, rst from a kit inverter, vc at an assumed 0.5 V trip
voffin offin 0 {vdd}
xoffp rstoff offin vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn rstoff offin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
voff vcoff 0 0.5
xoff vcoff rstoff 0 gt_ramp

* ramp charged by ichg at 160 nA through the bench sink
iref vbench ref dc 160n
xsink iin ref 0 gt_sink
xmirror vdd iin vc icmp ios gt_mirror
vcmp icmp 0 {vdd/2}
vos ios 0 0.3

* reset pulse through the one-shot's output stages
* The first inverter stands in for the one-shot's latch node (idle), loaded by the clk driver.
vpulse pulse 0 pulse(0 {vdd} {start} 2n 2n {width} 10u)
xidlep idle pulse vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidlen idle pulse 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cidle idle 0 1.5f
xclkp clk idle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkn clk idle 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cclk clk 0 21f
xrstp rst idle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstn rst idle 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rst loads: the phases, and the one-shot's and comparator's own gates
* 10 fF is an estimate: five gates and wiring in the one-shot, and about two in the comparator.
xphases vdd 0 rst phi1 phi2 gt_phases
cphi1 phi1 0 20f
cphi2 phi2 0 20f
crst rst 0 10f

xdut vc rst 0 gt_ramp

.ic v(vc)=0

* Keep gmin far below the switch's off leakage.
.option method=gear gmin=1e-15

.control
set num_threads=1
save v(vdd) v(vc) v(rst) i(von) i(voff)

* switch on and off
echo "running the operating point"
op
let ron_kohm = -1e-3/i(von)/1e3
let leak_pa = -i(voff)*1e12
print ron_kohm leak_pa

* ramp and reset at 160 nA
echo "running 160 nA"
tran 0.1n 3.4u 0 0.5n
let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
let vc_mv = v(vc)*1e3
meas tran vstart160_mv find vc_mv when v(rst)=$&half rise=1
* Read vc where rst falls through half the supply, as the freq bench does, and again at a tenth of
* the supply, once the switch is off and has injected its channel charge.
meas tran vrst160_mv find vc_mv when v(rst)=$&half fall=1
meas tran vrst160_off_mv find vc_mv when v(rst)=$&tenth fall=1
.endc

.end
