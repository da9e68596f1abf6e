gt_trim capacitance on vc at every trim code
.include $ROOT/benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 1.8

* control current through the bench sink
iref vbench ref dc 16n
xsink iin ref 0 gt_sink

* the rest of vc: charging copy, reset switch held off, comparator before its trip
xmirror vdd iin vc held ios gt_mirror
vheld held 0 {vdd/2}
vos ios 0 0.3
irefcmp vbench refcmp dc 16n
xsinkcmp iincmp refcmp 0 gt_sink
xmirrorcmp vdd iincmp chgheld x ioscmp gt_mirror
vchgheld chgheld 0 0.25
voscmp ioscmp 0 0.3
xramp vc rst 0 gt_ramp
xcomparator vdd 0 vc rst x trip gt_comparator
vrst rst 0 0

* mid-ramp on vc
vvc vc 0 dc 0.25 ac 1

* trim bank and its code
.param code=0
xtrim vc 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_trim
xcode vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 gt_code code={code}

* x high and trip low, the state along the ramp
.nodeset v(x)={vdd} v(trip)=0
.option gmin=1e-15 itl1=1000

.control
set num_threads=1
save i(vvc)

* Step the code, one AC point each. Probe at 10 kHz, near 1/(pi T) for a 30 us ramp, because at 10 Hz
* the leakage of an off switch shunts its floating plate and reads part of the bit as on.
let index = 0
while index < 64
  alterparam code = $&index
  reset
  ac lin 1 10k 10k
  let c = imag(-i(vvc))/(2*pi*10k)
  echo "$&index $&c" >> trimdnl.txt
  let index = index + 1
end
.endc
.end
