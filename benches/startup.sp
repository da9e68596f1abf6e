gt_osc start-up from a 10 us supply ramp
.include $ROOT/cells/gt_osc.spice
.include $ROOT/benches/fixture.spice

* supplies: the IP's ramps, the bench's is up from the start
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vbench vbench 0 1.8

* control current through the bench sink and its enable switch
* The sink is biased from the start and only its output is switched, because its own 1600 um2 gate
* would take hundreds of microseconds to charge at 16 nA. The switch ramps with the supply, or over
* 1 us at the late arrival, so the operating point starts from a dead IP.
.param control=16n late=0 arrival=30u
.param enable_start={1u + late*(arrival - 1u)} enable_rise={10u - late*9u}
iref vbench ref dc {control}
xsink sink ref 0 gt_sink
xenable iin enable sink 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
venable enable 0 pwl(0 0 {enable_start} 0 {enable_start + enable_rise} 1.8)

* oscillator and its loads
xdut vdd 0 iin clk phi1 phi2 trim0 trim1 trim2 trim3 trim4 trim5 gt_osc
cclk clk 0 20f
cphi1 phi1 0 20f
cphi2 phi2 0 20f

* reset code
xcode vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_code code=32

.save v(clk) v(vdd) v(enable)

* integration
* Set the method in the netlist. ngspice's reset reloads the circuit and drops what the option
* command set, so the later runs would fall back to the trapezoidal rule.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* ramp at 16 nA
* Cap the step at 2 ns. A 10 ns step can take trip, rst and the toggle's feedback in one
* step, and the toggle then resolves to the wrong state.
tran 10n 300u 0 2n
let clk = v(clk)
let supply = v(vdd)
wrdata startup16.txt clk supply

* ramp at 160 nA
alterparam control=160n
reset
tran 1n 40u
let clk = v(clk)
let supply = v(vdd)
wrdata startup160.txt clk supply

* current arriving 30 us after the supply
* 420 us holds the start and two settled periods at slow_cold, where a period takes 45 us with the
* blocks drawn (freq bench, extracted)
alterparam control=16n
alterparam late=1
reset
tran 10n 420u 0 2n
let clk = v(clk)
let supply = v(enable)
wrdata startlate16.txt clk supply
.endc
.end
