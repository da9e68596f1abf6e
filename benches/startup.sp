gt_osc start-up from a 10 us supply ramp
.include $ROOT/cells/gt_osc.spice
.include $ROOT/benches/fixture.spice

* supplies: the IP's ramps, the bench's is up from the start
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vbench vbench 0 1.8

* control current through the bench sink
iref vbench ref dc 16n
xsink iin ref 0 gt_sink

* oscillator and its loads
xdut vdd 0 iin clk phi1 phi2 gt_osc
cclk clk 0 20f
cphi1 phi1 0 20f
cphi2 phi2 0 20f

* current enable, which marks the late arrival of the control current
ven enable 0 dc 0

.save v(clk) v(vdd) v(enable)

.control
option method=gear
set wr_singlescale
set wr_vecnames
option numdgt=9

* ramp at 16 nA
tran 10n 300u
let clk = v(clk)
let supply = v(vdd)
wrdata startup16.txt clk supply

* ramp at 160 nA
alter iref dc=160n
tran 1n 40u
let clk = v(clk)
let supply = v(vdd)
wrdata startup160.txt clk supply

* current arriving 30 us after the supply
alter iref pwl = [ 0 0 30u 0 31u 16n ]
alter ven pwl = [ 0 0 30u 0 31u {vdd} ]
tran 10n 330u
let clk = v(clk)
let supply = v(enable)
wrdata startlate16.txt clk supply
.endc
.end
