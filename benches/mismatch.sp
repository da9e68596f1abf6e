gt_osc period at 16 nA under mismatch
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

* start from a trip with vc empty
* Set trip high, because an operating point with trip free can settle at the balance point of the
* comparator's latch, where a transient without noise stays.
.ic v(xdut.vc)=0 v(xdut.trip)={vdd}

.save v(clk)

.control
option method=gear
set wr_singlescale
set wr_vecnames
option numdgt=9
* Cap the step at 2 ns. A 10 ns step can take trip, rst and the toggle's feedback in one
* step, and the toggle then resolves to the wrong state.
* From the .ic start the first period is already settled, so 120 us holds the two measured periods
* after the first clk edge up to a period of 40 us (32 us at tt at the reset code).
tran 10n 120u 0 2n
let clk = v(clk)
wrdata mismatch.txt clk
.endc
.end
