gt_phases block bench

.param period=2u width=90n rser=1 vstart={vdd} ramp=1n

* supplies
* Both start at vstart and reach the supply after ramp. The power-up cases start them at 0 V.
vdd vdd 0 pwl(0 {vstart} {ramp} {vdd})
vsup sup 0 pwl(0 {vstart} {ramp} {vdd})

* rst from a minimum kit inverter loaded by the reset switch gate, as the one-shot drives it
* rser = 68 kOhm slows the rst edges to 3.4 ns or more at every corner.
vrstin rstin 0 pulse({vdd} 0 {period/2} 1n 1n {width} {period})
xrp drive rstin sup sup sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn drive rstin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rrst drive rst {rser}
crst rst 0 15f

xdut vdd 0 rst phi1 phi2 gt_phases
cphi1 phi1 0 20f
cphi2 phi2 0 20f

.option method=gear

.control
set num_threads=1
save v(vdd) v(rst) v(phi1) v(phi2) i(vdd)

* eight rst pulses
echo "running eight rst pulses of 90 ns"
tran 0.1n 16u 0 0.5n
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*0.9

* gaps at half the supply, from each falling phase to the next rising one
meas tran fall1 when v(phi1)=$&half fall=2
meas tran rise2 when v(phi2)=$&half rise=1 td=$&fall1
meas tran fall2 when v(phi2)=$&half fall=2
meas tran rise1 when v(phi1)=$&half rise=1 td=$&fall2

* rails and alternation over the last four periods, phi1 at twice the 2 us rst period
meas tran phi1max max v(phi1) from=8u to=16u
meas tran phi1min min v(phi1) from=8u to=16u
meas tran phi2max max v(phi2) from=8u to=16u
meas tran phi2min min v(phi2) from=8u to=16u
meas tran phi1period trig v(phi1) val=$&half rise=3 targ v(phi1) val=$&half rise=4
let settled = time gt 4u
let overlap = vecmax(settled*v(phi1)*v(phi2)/v(vdd))

* charge per rst period, the two 20 fF loads included
meas tran supply integ i(vdd) from=8u to=16u

* report
let gap_ns = 1e9*min(rise2 - fall1, rise1 - fall2)
let rails_ok = (phi1max gt high)*(phi2max gt high)*(phi1min lt low)*(phi2min lt low)
let toggles_ok = rails_ok*(abs(phi1period - 4u) lt 10n)*(overlap lt half/2)
let q_fc = -supply/4*1e15
let q_own_fc = q_fc - 20e-15*v(vdd)[0]*1e15
print gap_ns toggles_ok q_fc q_own_fc

* short pulses, sharp and slow edges
* Every case judges its own last four periods with measures of their own names, so a failed
* measure voids the run instead of leaving a value from an earlier case.
echo "running eight rst pulses of 60 ns, sharp edges"
alterparam width=60n
reset
tran 0.1n 16u 0 0.5n
let half = vecmax(v(vdd))/2
let low = vecmax(v(vdd))/10
let high = vecmax(v(vdd))*0.9
meas tran sharpfall1 when v(phi1)=$&half fall=1 td=8u
meas tran sharprise2 when v(phi2)=$&half rise=1 td=$&sharpfall1
meas tran sharpfall2 when v(phi2)=$&half fall=1 td=8u
meas tran sharprise1 when v(phi1)=$&half rise=1 td=$&sharpfall2
meas tran sharpmax1 max v(phi1) from=8u to=16u
meas tran sharpmin1 min v(phi1) from=8u to=16u
meas tran sharpmax2 max v(phi2) from=8u to=16u
meas tran sharpmin2 min v(phi2) from=8u to=16u
meas tran sharpperiod trig v(phi1) val=$&half rise=1 td=8u targ v(phi1) val=$&half rise=2 td=8u
let overlap = vecmax((time gt 8u)*v(phi1)*v(phi2)/vecmax(v(vdd)))
let rails = (sharpmax1 gt high)*(sharpmax2 gt high)*(sharpmin1 lt low)*(sharpmin2 lt low)
let gap = 1e9*min(sharprise2 - sharpfall1, sharprise1 - sharpfall2)
let toggles = rails*(abs(sharpperiod - 4u) lt 10n)*(overlap lt half/2)
set sharpgap = $&gap
set sharptoggles = $&toggles

echo "running eight rst pulses of 60 ns, slow edges"
alterparam rser=68k
reset
tran 0.1n 16u 0 0.5n
let half = vecmax(v(vdd))/2
let low = vecmax(v(vdd))/10
let high = vecmax(v(vdd))*0.9
meas tran slowfall1 when v(phi1)=$&half fall=1 td=8u
meas tran slowrise2 when v(phi2)=$&half rise=1 td=$&slowfall1
meas tran slowfall2 when v(phi2)=$&half fall=1 td=8u
meas tran slowrise1 when v(phi1)=$&half rise=1 td=$&slowfall2
meas tran slowmax1 max v(phi1) from=8u to=16u
meas tran slowmin1 min v(phi1) from=8u to=16u
meas tran slowmax2 max v(phi2) from=8u to=16u
meas tran slowmin2 min v(phi2) from=8u to=16u
meas tran slowperiod trig v(phi1) val=$&half rise=1 td=8u targ v(phi1) val=$&half rise=2 td=8u
let overlap = vecmax((time gt 8u)*v(phi1)*v(phi2)/vecmax(v(vdd)))
let rails = (slowmax1 gt high)*(slowmax2 gt high)*(slowmin1 lt low)*(slowmin2 lt low)
let gap = 1e9*min(slowrise2 - slowfall1, slowrise1 - slowfall2)
let toggles = rails*(abs(slowperiod - 4u) lt 10n)*(overlap lt half/2)
set slowgap = $&gap
set slowtoggles = $&toggles

* long pulses in a 4 us period, slow and sharp edges
echo "running eight rst pulses of 1.5 us, slow edges"
alterparam period=4u
alterparam width=1.5u
reset
tran 0.1n 32u 0 0.5n
let half = vecmax(v(vdd))/2
let low = vecmax(v(vdd))/10
let high = vecmax(v(vdd))*0.9
meas tran longslowfall1 when v(phi1)=$&half fall=1 td=16u
meas tran longslowrise2 when v(phi2)=$&half rise=1 td=$&longslowfall1
meas tran longslowfall2 when v(phi2)=$&half fall=1 td=16u
meas tran longslowrise1 when v(phi1)=$&half rise=1 td=$&longslowfall2
meas tran longslowmax1 max v(phi1) from=16u to=32u
meas tran longslowmin1 min v(phi1) from=16u to=32u
meas tran longslowmax2 max v(phi2) from=16u to=32u
meas tran longslowmin2 min v(phi2) from=16u to=32u
meas tran longslowperiod trig v(phi1) val=$&half rise=1 td=16u targ v(phi1) val=$&half rise=2 td=16u
let overlap = vecmax((time gt 16u)*v(phi1)*v(phi2)/vecmax(v(vdd)))
let rails = (longslowmax1 gt high)*(longslowmax2 gt high)*(longslowmin1 lt low)*(longslowmin2 lt low)
let gap = 1e9*min(longslowrise2 - longslowfall1, longslowrise1 - longslowfall2)
let toggles = rails*(abs(longslowperiod - 8u) lt 10n)*(overlap lt half/2)
set longslowgap = $&gap
set longslowtoggles = $&toggles

echo "running eight rst pulses of 1.5 us, sharp edges"
alterparam rser=1
reset
tran 0.1n 32u 0 0.5n
let half = vecmax(v(vdd))/2
let low = vecmax(v(vdd))/10
let high = vecmax(v(vdd))*0.9
meas tran longsharpfall1 when v(phi1)=$&half fall=1 td=16u
meas tran longsharprise2 when v(phi2)=$&half rise=1 td=$&longsharpfall1
meas tran longsharpfall2 when v(phi2)=$&half fall=1 td=16u
meas tran longsharprise1 when v(phi1)=$&half rise=1 td=$&longsharpfall2
meas tran longsharpmax1 max v(phi1) from=16u to=32u
meas tran longsharpmin1 min v(phi1) from=16u to=32u
meas tran longsharpmax2 max v(phi2) from=16u to=32u
meas tran longsharpmin2 min v(phi2) from=16u to=32u
meas tran longsharpperiod trig v(phi1) val=$&half rise=1 td=16u targ v(phi1) val=$&half rise=2 td=16u
let overlap = vecmax((time gt 16u)*v(phi1)*v(phi2)/vecmax(v(vdd)))
let rails = (longsharpmax1 gt high)*(longsharpmax2 gt high)*(longsharpmin1 lt low)*(longsharpmin2 lt low)
let gap = 1e9*min(longsharprise2 - longsharpfall1, longsharprise1 - longsharpfall2)
let toggles = rails*(abs(longsharpperiod - 8u) lt 10n)*(overlap lt half/2)
set longsharpgap = $&gap
set longsharptoggles = $&toggles

* power-up from 0 V over 10 and 100 us, 90 ns pulses every 2 us from the start
* The toggle may come up in either state, so only the four periods after the ramp are judged.
echo "running a 10 us supply ramp"
alterparam period=2u
alterparam width=90n
alterparam vstart=0
alterparam ramp=10u
reset
tran 0.1n 20u 0 0.5n uic
let half = vecmax(v(vdd))/2
let low = vecmax(v(vdd))/10
let high = vecmax(v(vdd))*0.9
meas tran rampfall1 when v(phi1)=$&half fall=1 td=12u
meas tran ramprise2 when v(phi2)=$&half rise=1 td=$&rampfall1
meas tran rampfall2 when v(phi2)=$&half fall=1 td=12u
meas tran ramprise1 when v(phi1)=$&half rise=1 td=$&rampfall2
meas tran rampmax1 max v(phi1) from=12u to=20u
meas tran rampmin1 min v(phi1) from=12u to=20u
meas tran rampmax2 max v(phi2) from=12u to=20u
meas tran rampmin2 min v(phi2) from=12u to=20u
meas tran rampperiod trig v(phi1) val=$&half rise=1 td=12u targ v(phi1) val=$&half rise=2 td=12u
let overlap = vecmax((time gt 12u)*v(phi1)*v(phi2)/vecmax(v(vdd)))
let rails = (rampmax1 gt high)*(rampmax2 gt high)*(rampmin1 lt low)*(rampmin2 lt low)
let gap = 1e9*min(ramprise2 - rampfall1, ramprise1 - rampfall2)
let toggles = rails*(abs(rampperiod - 4u) lt 10n)*(overlap lt half/2)
set rampgap = $&gap
set ramptoggles = $&toggles

echo "running a 100 us supply ramp"
alterparam ramp=100u
reset
tran 0.1n 110u 0 0.5n uic
let half = vecmax(v(vdd))/2
let low = vecmax(v(vdd))/10
let high = vecmax(v(vdd))*0.9
meas tran softfall1 when v(phi1)=$&half fall=1 td=102u
meas tran softrise2 when v(phi2)=$&half rise=1 td=$&softfall1
meas tran softfall2 when v(phi2)=$&half fall=1 td=102u
meas tran softrise1 when v(phi1)=$&half rise=1 td=$&softfall2
meas tran softmax1 max v(phi1) from=102u to=110u
meas tran softmin1 min v(phi1) from=102u to=110u
meas tran softmax2 max v(phi2) from=102u to=110u
meas tran softmin2 min v(phi2) from=102u to=110u
meas tran softperiod trig v(phi1) val=$&half rise=1 td=102u targ v(phi1) val=$&half rise=2 td=102u
let overlap = vecmax((time gt 102u)*v(phi1)*v(phi2)/vecmax(v(vdd)))
let rails = (softmax1 gt high)*(softmax2 gt high)*(softmin1 lt low)*(softmin2 lt low)
let gap = 1e9*min(softrise2 - softfall1, softrise1 - softfall2)
let toggles = rails*(abs(softperiod - 4u) lt 10n)*(overlap lt half/2)
set softgap = $&gap
set softtoggles = $&toggles

* report each case as the worse of its two runs
let gap_short_ns = min($sharpgap, $slowgap)
let toggles_short_ok = $sharptoggles*$slowtoggles
let gap_long_ns = min($longslowgap, $longsharpgap)
let toggles_long_ok = $longslowtoggles*$longsharptoggles
let gap_ramp_ns = min($rampgap, $softgap)
let toggles_ramp_ok = $ramptoggles*$softtoggles
print gap_short_ns toggles_short_ok gap_long_ns toggles_long_ok gap_ramp_ns toggles_ramp_ok
.endc

.end
