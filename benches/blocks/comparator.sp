gt_comparator block bench
.include $ROOT/benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vsup sup 0 {vdd}
vbench vbench 0 1.8

* control current through the bench sink
iref vbench ref dc 16n
xsink iin ref 0 gt_sink

* ramp, icmp and reset from the kit blocks on their own supply
xmirror sup iin vc x ios gt_mirror
xramp vc rst 0 gt_ramp
xtrim vc 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_trim
xcode sup 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_code code=32
xoneshot sup 0 trip ios rst clk gt_oneshot
cclk clk 0 20f

xdut vdd 0 vc rst x trip gt_comparator

* start from a reset ramp
* The operating point can leave trip between the rails, so skip the first microsecond.
.ic v(vc)=0 v(rst)=0

.option method=gear

.control
set num_threads=1
save v(vdd) v(vc) v(x) v(trip) v(rst) i(vdd)

* three ramps at 16 nA
echo "running 16 nA"
tran 10n 140u 0 2n
let half = v(vdd)[0]/2
meas tran start16 when v(trip)=$&half rise=2 td=1u
meas tran end16 when v(trip)=$&half rise=3 td=1u
meas tran trip16 find v(vc) when v(trip)=$&half rise=2 td=1u
let lead16 = start16 - 2u
meas tran delay16 trig v(x) val=$&half fall=1 td=$&lead16 targ v(trip) val=$&half rise=1 td=$&lead16
meas tran release16 trig v(rst) val=$&half rise=1 td=$&start16 targ v(trip) val=$&half fall=1 td=$&start16
meas tran charge16 integ i(vdd) from=$&start16 to=$&end16

* report 16 nA
let trip16_mv = trip16*1e3
let delay16_ns = delay16*1e9
let release16_ns = release16*1e9
let period16_us = (end16-start16)*1e6
let q16_fc = -charge16*1e15
print trip16_mv delay16_ns release16_ns period16_us q16_fc
set trip16 = $&trip16_mv
set release16 = $&release16_ns

* three ramps at 160 nA
* 20 us holds them at slow_cold with the drawn blocks, whose periods reach 5.8 us (freq bench, extracted)
echo "running 160 nA"
alter iref dc=160n
tran 1n 20u 0 0.5n
let half = v(vdd)[0]/2
meas tran start160 when v(trip)=$&half rise=2 td=0.1u
meas tran end160 when v(trip)=$&half rise=3 td=0.1u
meas tran trip160 find v(vc) when v(trip)=$&half rise=2 td=0.1u
let lead160 = start160 - 200n
meas tran delay160 trig v(x) val=$&half fall=1 td=$&lead160 targ v(trip) val=$&half rise=1 td=$&lead160
meas tran release160 trig v(rst) val=$&half rise=1 td=$&start160 targ v(trip) val=$&half fall=1 td=$&start160
meas tran charge160 integ i(vdd) from=$&start160 to=$&end160

* report 160 nA
let trip160_mv = trip160*1e3
let delay160_ns = delay160*1e9
let release160_ns = release160*1e9
let period160_us = (end160-start160)*1e6
let q160_fc = -charge160*1e15
print trip160_mv delay160_ns release160_ns period160_us q160_fc

* trip shift over the decade, and the slower clear
let trip_decade_mv = trip160_mv - $trip16
let clear_ns = max(release160_ns, $release16)
print trip_decade_mv clear_ns
.endc

.end
