gt_osc clk edges after a 100 us supply ramp at 48 and 160 nA
.include $ROOT/cells/gt_osc.spice
.include $ROOT/benches/fixture.spice

* supplies: the IP's ramps, the bench's is up from the start
vdd vdd 0 pwl(0 0 1u 0 101u {vdd})
vbench vbench 0 1.8

* control current through the bench sink and its enable switch
* The sink is biased from the start and its output switch ramps with the supply, as in the start-up
* bench, so the current flows through the whole ramp.
.param control=48n
iref vbench ref dc {control}
xsink sink ref 0 gt_sink
xenable iin enable sink 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
venable enable 0 pwl(0 0 1u 0 101u 1.8)

* oscillator and its loads
xdut vdd 0 iin clk phi1 phi2 trim0 trim1 trim2 trim3 trim4 trim5 gt_osc
cclk clk 0 20f
cphi1 phi1 0 20f
cphi2 phi2 0 20f

* reset code
xcode vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_code code=32

.save v(clk) v(vdd)

* integration
* Set the options in the netlist. ngspice's reset reloads the circuit and drops what the option
* command set, so the 160 nA run would fall back to the trapezoidal rule at reltol 1e-3.
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* run through the ramp and 16 periods beyond
* Cap the step at 2 ns. A 10 ns step can take trip, rst and the toggle's feedback in one
* step, and the toggle then resolves to the wrong state.
* The 359 us after the ramp hold about 21 periods at slow_cold (near 16.6 us with the blocks drawn,
* edges bench at tt and freq bench at slow_cold, extracted), so 16 follow up to 5 of start-up.
tran 10n 460u 0 2n
let clk = v(clk)
let supply = v(vdd)
wrdata edges.txt clk supply

* ramp again at 160 nA
* The 139 us after the ramp hold 23 periods at slow_cold (5.9 us on the extracted core, freq bench),
* so 16 settled ones follow up to 7 of start-up.
alterparam control=160n
reset
tran 1n 240u 0 1n
let clk = v(clk)
let supply = v(vdd)
wrdata edges160.txt clk supply
.endc
.end
