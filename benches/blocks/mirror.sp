gt_mirror block bench
.include $ROOT/benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 1.8

* control current through the bench sink
iref vbench ref dc 16n
xsink sink ref 0 gt_sink
vmin iin sink 0

* small-signal current into the gate node, none at the operating point
iprobe 0 iin dc 0 ac 1

xdut vdd iin ichg icmp ios gt_mirror

* outputs held through meters
* The held levels are assumptions taken from the oscillator: ichg at vc, 0 V or a 0.5 V trip, icmp at x
* near half the supply, and ios at 0.3 V, the middle of the one-shot's 0 to 0.6 V timing ramp.
vmchg ichg chg 0
vchg chg 0 0
vmcmp icmp cmp 0
* Hold x with a controlled source, so it stays at half the supply through the supply sweep.
ecmp cmp 0 vdd 0 0.5
vmos ios os 0
vos os 0 0.3

* Keep gmin far below the nanoampere branch currents and the junction leakage.
.option gmin=1e-15

.control
set num_threads=1
save v(iin) i(vmin) i(vmchg) i(vmcmp) i(vmos)

* copy ratios at 16 nA
echo "running 16 nA"
op
let ichg_ratio16 = i(vmchg)/i(vmin)
let icmp_ratio16 = i(vmcmp)/i(vmin)
let ios_ratio16 = i(vmos)/i(vmin)
print ichg_ratio16 icmp_ratio16 ios_ratio16
alter vchg dc = 0.5
op
let ichg_trip_ratio16 = i(vmchg)/i(vmin)
print ichg_trip_ratio16

* gate node capacitance at 16 nA
* Read Im(Y)/omega at 10 kHz. It is flat from DC to past the node's pole (about 25 kHz at 16 nA and
* 190 kHz at 160 nA), then falls toward the bare gate capacitance once the cascode nodes stop following
* the gate, a decade above the pole at 160 nA, and there it would understate the settling.
* Subtract the probe current that enters the bench sink (about 60 fF), which is not part of the IP.
ac lin 1 1e4 1e4
let gate16_pf = 1e12*imag((1 - i(vmin))/v(iin))/(2*pi*1e4)
print gate16_pf

* supply from 1.62 to 1.98 V at 16 nA and the corner's temperature, ichg at the trip
echo "running the supply sweep"
dc vdd 1.62 1.98 0.09
let ratio = i(vmchg)/i(vmin)
let ichg_supply_pct = 100*(vecmax(ratio) - vecmin(ratio))/mean(ratio)
let ratio = i(vmcmp)/i(vmin)
let icmp_supply_pct = 100*(vecmax(ratio) - vecmin(ratio))/mean(ratio)
let ratio = i(vmos)/i(vmin)
let ios_supply_pct = 100*(vecmax(ratio) - vecmin(ratio))/mean(ratio)
print ichg_supply_pct icmp_supply_pct ios_supply_pct

* copy ratios and headroom at 160 nA
echo "running 160 nA"
alter iref dc = 160n
alter vchg dc = 0
op
let ichg_ratio160 = i(vmchg)/i(vmin)
let icmp_ratio160 = i(vmcmp)/i(vmin)
let ios_ratio160 = i(vmos)/i(vmin)
let iin_headroom160_mv = 1e3*v(iin)
print ichg_ratio160 icmp_ratio160 ios_ratio160 iin_headroom160_mv
alter vchg dc = 0.5
op
let ichg_trip_ratio160 = i(vmchg)/i(vmin)
print ichg_trip_ratio160

* gate node capacitance at 160 nA
ac lin 1 1e4 1e4
let gate160_pf = 1e12*imag((1 - i(vmin))/v(iin))/(2*pi*1e4)
print gate160_pf
.endc

.end
