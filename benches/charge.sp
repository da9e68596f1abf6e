gt_osc supply charge of each block per period at 16 nA
.include $ROOT/benches/fixture.spice

* supplies, one for each block
* The blocks are wired as in gt_osc, but each draws from its own source, so the charge of each can be
* read apart. Each output load is charged from the supply of the block that drives it.
vmirror supmirror 0 {vdd}
vcomparator supcomparator 0 {vdd}
voneshot suponeshot 0 {vdd}
vphases supphases 0 {vdd}
vtrim suptrim 0 {vdd}
vbench vbench 0 1.8

* control current through the bench sink
iref vbench ref dc 16n
xsink iin_sink ref 0 gt_sink
viin iin iin_sink 0

* blocks and their loads
xmirror supmirror iin vc x ios gt_mirror
xramp vc rst 0 gt_ramp
xtrim vc 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_trim
xcode suptrim 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_code code=32
xcomparator supcomparator 0 vc rst x trip gt_comparator
xoneshot suponeshot 0 trip ios rst clk gt_oneshot
xphases supphases 0 rst phi1 phi2 gt_phases
cclk clk 0 20f
cphi1 phi1 0 20f
cphi2 phi2 0 20f

* start from a trip with vc empty
.ic v(vc)=0 v(trip)={vdd}

.save v(supmirror) v(clk) v(rst) v(trip) i(vmirror) i(vcomparator) i(voneshot) i(vphases) i(viin)

.control
option method=gear

* run at 16 nA
* Count four periods after five, so the start-up has settled at every corner.
tran 10n 420u 0 2n
let half = v(supmirror)[0]/2
meas tran start when v(clk)=$&half rise=6
meas tran end when v(clk)=$&half rise=10
meas tran qmirror integ i(vmirror) from=$&start to=$&end
meas tran qcomparator integ i(vcomparator) from=$&start to=$&end
meas tran qoneshot integ i(voneshot) from=$&start to=$&end
meas tran qphases integ i(vphases) from=$&start to=$&end
meas tran qinput integ i(viin) from=$&start to=$&end

* time the ramp from rst falling to trip rising
meas tran rampstart when v(rst)=$&half fall=1 td=$&start
meas tran rampend when v(trip)=$&half rise=1 td=$&rampstart

* report per period
* The ramp charge is ichg times the ramp, as the freq bench reckons C times the swing.
let period_us = (end - start)/4*1e6
let input_fc = qinput/4*1e15
let mirror_fc = -qmirror/4*1e15
let copies_fc = mirror_fc - 2*input_fc
let comparator_fc = -qcomparator/4*1e15
let oneshot_fc = -qoneshot/4*1e15
let phases_fc = -qphases/4*1e15
let ramp_fc = input_fc*(rampend - rampstart)/((end - start)/4)
let extra_fc = copies_fc + comparator_fc + oneshot_fc + phases_fc
let extra_pct = 100*extra_fc/ramp_fc
print period_us input_fc ramp_fc mirror_fc copies_fc comparator_fc oneshot_fc phases_fc extra_fc extra_pct
.endc
.end
