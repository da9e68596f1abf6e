gt_osc frequency against control current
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
* Tighten reltol to 1e-4, as the freq bench does. At the default 1e-3 ngspice stopped with "timestep
* too small" at 158 us of the 16 nA run at 70 C on the redrawn leaves at fast_hot.
option reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=9

* sweep the control current over a decade, each run about eight periods long
foreach current 16 25 40 63 100 160
  let amps = $current*1e-9
  alter iref dc = $&amps
  let stop = 320e-6*16/$current
  * Cap the step at 2 ns, as in the other benches, so the toggle resolves every edge.
  tran 10n $&stop 0 2n
  let clk = v(clk)
  wrdata curve_{$current}.txt clk
end
.endc
.end
