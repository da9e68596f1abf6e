gt_osc frequency, current and phases at 16 and 160 nA
.include $ROOT/cells/gt_osc.spice
.include $ROOT/benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 1.8

* control current through the bench sink
iref vbench ref dc 16n
xsink iin_sink ref 0 gt_sink
viin iin iin_sink 0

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

.save v(clk) v(phi1) v(phi2) v(xdut.rst) v(xdut.trip) v(xdut.vc) i(vdd) i(viin)

.control
option method=gear
* Tighten reltol to 1e-4. At the default 1e-3 the level that the reset leaves on vc scatters by
* 0.7 mV from period to period, which alone spreads the 16 nA period by 0.09 %.
option reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9

* Run each current for 12 whole periods at slow_cold (25.1 and 206 kHz, this bench, schematic),
* so the 8 measured ones follow up to 4 of start-up.

* run at 16 nA
* Cap the step at 2 ns. A 10 ns step can take trip, rst and the toggle's feedback in one
* step, and the toggle then resolves to the wrong state.
tran 10n 540u 0 2n
let rst = v(xdut.rst)
let trip = v(xdut.trip)
let vc = v(xdut.vc)
let idd = -i(vdd)
let iin = i(viin)
wrdata freq16.txt clk phi1 phi2 rst trip vc idd iin

* run at 160 nA
alter iref dc=160n
tran 1n 66u
let rst = v(xdut.rst)
let trip = v(xdut.trip)
let vc = v(xdut.vc)
let idd = -i(vdd)
let iin = i(viin)
wrdata freq160.txt clk phi1 phi2 rst trip vc idd iin
.endc
.end
