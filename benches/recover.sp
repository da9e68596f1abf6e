gt_osc recovery from a lost trip edge
.include $ROOT/cells/gt_osc.spice
.include $ROOT/benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 1.8

* control current through the bench sink
iref vbench ref dc 16n
xsink iin ref 0 gt_sink

* oscillator and its loads
xdut vdd 0 iin clk phi1 phi2 trim0 trim1 trim2 trim3 trim4 trim5 gt_osc
cclk clk 0 20f
cphi1 phi1 0 20f
cphi2 phi2 0 20f

* reset code
xcode vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_code code=32

* start with vc at the supply, trip high and rst low
.ic v(xdut.vc)={vdd} v(xdut.trip)={vdd} v(xdut.rst)=0 v(clk)=0

* marker of the start, counted from as a supply ramp would be
vstart start 0 pwl(0 0 10n {vdd})

.save v(clk) v(start)

.control
option method=gear
set wr_singlescale
set wr_vecnames
option numdgt=9
* Cap the step at 2 ns. A 10 ns step can take trip, rst and the toggle's feedback in one
* step, and the toggle then resolves to the wrong state.
tran 10n 300u 0 2n
let clk = v(clk)
let supply = v(start)
wrdata recover16.txt clk supply
.endc
.end
