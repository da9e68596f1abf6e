gt_oneshot block bench

.param control=16n kos=0.5 tscale=1 thigh=300n
.param t0={0.1u*tscale} t1={2.5u*tscale} t2={6u*tscale} t3={9u*tscale} tedge=60n

* supplies
vdd vdd 0 {vdd}
vsup sup 0 {vdd}
vref refsup 0 {vdd}

* trip from a kit inverter with 5 fF of wiring
* Start with trip high, because with trip low the operating point can settle at the latch's balance.
vtin tin 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t1} {vdd} {t1+tedge} 0 {t1+tedge+thigh} 0 {t1+2*tedge+thigh} {vdd}
+ {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd})
xtp trip tin sup sup sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn trip tin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ctrip trip 0 5f

* ios from a PMOS mirror
* Keep the copy small and without a cascode, because the charge on its drain enters the timing node at every pulse.
iref gate 0 {kos*control}
xmref gate gate refsup refsup sky130_fd_pr__pfet_01v8_hvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmout ios gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut vdd 0 trip ios rst clk gt_oneshot

* reset switch gate and clk load
vmrst rst rstload 0
xresetgate 0 rstload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
crst rstload 0 5f
vmclk clk clkload 0
cclk clkload 0 20f

* charge meters, 1 V per pC, leaking 0.1% per us
fsupply 0 qsupply vdd -1
cqsupply qsupply 0 1p
rqsupply qsupply 0 1e9
floadrst 0 qload vmrst 1
floadclk 0 qload vmclk 1
cqload qload 0 1p
rqload qload 0 1e9

* Keep gmin far below the junction leakage, which the default 1 pS per junction would swamp.
.option method=gear gmin=1e-15

.control
set num_threads=1
save v(vdd) v(trip) v(rst) v(clk) v(qsupply) v(qload) i(vdd)

* short trip pulse, then trip held high for 3 us
echo "running 16 nA"
tran 0.5n 11u 0 1n
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*0.9
let quarter = v(vdd)[0]/4
meas tran tripedge trig v(trip) val=$&low rise=1 td=2.4u targ v(trip) val=$&high rise=1 td=2.4u
meas tran setdelay16 trig v(trip) val=$&quarter rise=1 td=2.4u targ v(rst) val=$&half rise=1 td=2.4u
meas tran clkedge trig v(clk) val=$&low rise=1 td=2.4u targ v(clk) val=$&high rise=1 td=2.4u
meas tran width16 trig v(rst) val=$&half rise=1 td=2.4u targ v(rst) val=$&half fall=1 td=2.4u
meas tran supplystart16 find v(qsupply) at=2.4u
meas tran supplyend16 find v(qsupply) at=5.9u
meas tran loadstart16 find v(qload) at=2.4u
meas tran loadend16 find v(qload) at=3u
meas tran rest16 avg i(vdd) from=1u to=2.4u
meas tran hold16 min v(rst) from=6.2u to=9u
meas tran after16 find v(rst) at=9.4u
meas tran rstlow16 min v(rst) from=4.5u to=5.9u
meas tran rsthigh16 max v(rst) from=6.2u to=9u

* report 16 nA
let trip_rise_ns = tripedge*1e9
let set16_ns = setdelay16*1e9
let clk_rise_ns = clkedge*1e9
let tos16_ns = width16*1e9
let q16_fc = (supplyend16-supplystart16)*1e3
let qload16_fc = (loadend16-loadstart16)*1e3
let q16_own_fc = q16_fc - qload16_fc
let rest16_pa = -rest16*1e12
let ok16 = (hold16 gt 0.9*v(vdd)[0])*(after16 lt 0.1*v(vdd)[0])
print trip_rise_ns set16_ns clk_rise_ns tos16_ns q16_fc qload16_fc q16_own_fc rest16_pa rstlow16 rsthigh16
set ok16 = $&ok16

* same sequence ten times faster
echo "running 160 nA"
alterparam control=160n
alterparam tscale=0.1
alterparam thigh=50n
reset
tran 0.1n 1.2u 0 0.2n
let half = v(vdd)[0]/2
let quarter = v(vdd)[0]/4
meas tran setdelay160 trig v(trip) val=$&quarter rise=1 td=240n targ v(rst) val=$&half rise=1 td=240n
meas tran width160 trig v(rst) val=$&half rise=1 td=240n targ v(rst) val=$&half fall=1 td=240n
meas tran hold160 min v(rst) from=700n to=900n
meas tran after160 find v(rst) at=1u

* report 160 nA
let set160_ns = setdelay160*1e9
let tos160_ns = width160*1e9
let hold_ok = $ok16*(hold160 gt 0.9*v(vdd)[0])*(after160 lt 0.1*v(vdd)[0])
print set160_ns tos160_ns hold_ok
.endc

.end
