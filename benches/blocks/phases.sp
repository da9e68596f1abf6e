gt_phases block bench

.param period=2u width=90n

* supplies
vdd vdd 0 {vdd}
vsup sup 0 {vdd}

* rst from a minimum kit inverter loaded by the reset switch gate, as the one-shot drives it
vrstin rstin 0 pulse({vdd} 0 {period/2} 1n 1n {width} {period})
xrp rst rstin sup sup sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn rst rstin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
crst rst 0 15f

xdut vdd 0 rst phi1 phi2 gt_phases
cphi1 phi1 0 20f
cphi2 phi2 0 20f

.option method=gear

.control
set num_threads=1
save v(vdd) v(rst) v(phi1) v(phi2) i(vdd)

* eight rst pulses
echo "running eight rst pulses"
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
.endc

.end
