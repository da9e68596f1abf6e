gt_osc settling after control current steps
.include $ROOT/cells/gt_osc.spice
.include $ROOT/benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 1.8

* control current steps 16 to 160 nA at 150 us and back at 200 us, 1 us edges
iref vbench ref pwl(0 16n 150u 16n 151u 160n 200u 160n 201u 16n)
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

.save v(clk) i(viin)

.control
option method=gear
set wr_singlescale
set wr_vecnames
option numdgt=9
* Cap the step at 2 ns. A 10 ns step can take trip, rst and the toggle's feedback in one
* step, and the toggle then resolves to the wrong state.
tran 10n 400u 0 2n
let clk = v(clk)
let iin = i(viin)
wrdata step.txt clk iin
echo "t_up = 150e-6" > step_times.txt
echo "t_down = 200e-6" >> step_times.txt
.endc
.end
