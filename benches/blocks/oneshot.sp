gt_oneshot block bench

.param control=16n kos=0.45 tscale=1
.param thigh={300n*tscale} t0={0.1u*tscale} t1={2.5u*tscale} t2={6u*tscale} t3={9u*tscale} tedge=60n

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

* trip cleared through rst, as the comparator does, for the first pulse only
* The inverters and the 2 ns RC between them end trip 2 to 5 ns after rst rises.
venable enable 0 pwl(0 0 {t1-0.2u*tscale} 0 {t1-0.2u*tscale+1n} {vdd} {t2-0.5u*tscale} {vdd}
+ {t2-0.5u*tscale+1n} 0)
xrstbarp rstbar rstload sup sup sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstbarn rstbar rstload 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rdelay rstbar rstdelay 100k
cdelay rstdelay 0 20f
xclearp clear rstdelay sup sup sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclearn clear rstdelay 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear trip clear clearstack 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearenable clearstack enable 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ios from a PMOS copy like the mirror's
* The copy has the drain of the mirror's ios device, whose charge reaches the timing node at every
* pulse. cgate stands for the mirror's gates on iin, which hold the copy's gate against that swing.
iref gate 0 {kos*control}
xmref gate gate refsup refsup sky130_fd_pr__pfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=5.58 ps=5.58
cgate gate refsup 5p
xmout ios gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=6 ad=0.725 as=0.725 pd=5.58 ps=5.58

xdut vdd 0 trip ios rst clk gt_oneshot

* rst load of the ramp's reset switch and its wiring, and clk load
vmrst rst rstload 0
xresetgate 0 rstload 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
crst rstload 0 3f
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
save v(vdd) v(trip) v(rst) v(clk) v(qsupply) v(qload) v(xdut.timing) v(xdut.empty) i(vdd)
let okall = 1

* rst-cleared pulse, then trip held high for 3 us, at three currents
foreach current 16 48 160
  echo "running $current nA"
  let scale = 16/$current
  alterparam control = {$current}n
  alterparam tscale = $&scale
  reset
  let tstop = 11u*scale
  let tmax = 1n*scale
  tran 0.5n $&tstop 0 $&tmax

  * thresholds and windows
  let half = v(vdd)[0]/2
  let tenth = v(vdd)[0]/10
  let quarter = v(vdd)[0]/4
  let start = 2.4u*scale
  let mid = 5.9u*scale
  let held = 6.2u*scale + 100n
  let late = 9u*scale
  let after = 9.4u*scale + 100n

  * rst-cleared pulse, and the start voltage once empty has fallen to a tenth of vdd
  meas tran set{$current} trig v(trip) val=$&quarter rise=1 td=$&start targ v(rst) val=$&half rise=1 td=$&start
  meas tran clear{$current} trig v(rst) val=$&half rise=1 td=$&start targ v(trip) val=$&half fall=1 td=$&start
  meas tran width{$current} trig v(rst) val=$&half rise=1 td=$&start targ v(rst) val=$&half fall=1 td=$&start
  meas tran timing{$current} find v(xdut.timing) when v(xdut.empty)=$&tenth fall=1 td=$&start

  * trip held high past t_os
  meas tran hold{$current} min v(rst) from=$&held to=$&late
  meas tran end{$current} find v(rst) at=$&after

  * report this current
  let set{$current}_ns = set{$current}*1e9
  let clear{$current}_ns = clear{$current}*1e9
  let tos{$current}_ns = width{$current}*1e9
  let start{$current}_mv = timing{$current}*1e3
  print set{$current}_ns clear{$current}_ns tos{$current}_ns start{$current}_mv
  let okall = okall*(hold{$current} gt 0.9*v(vdd)[0])*(end{$current} lt 0.1*v(vdd)[0])

  * charge of the rst-cleared pulse at 16 nA
  if $current = 16
    meas tran supplystart find v(qsupply) at=$&start
    meas tran supplyend find v(qsupply) at=$&mid
    meas tran loadstart find v(qload) at=$&start
    meas tran loadpeak max v(qload) from=$&start to=$&mid
    meas tran rest avg i(vdd) from=1u to=$&start
    let q16_fc = (supplyend-supplystart)*1e3
    let qload16_fc = (loadpeak-loadstart)*1e3
    let q16_own_fc = q16_fc - qload16_fc
    let rest16_pa = -rest*1e12
    print q16_fc qload16_fc q16_own_fc rest16_pa
  end
end

* rst held by trip at every current
let hold_ok = okall
print hold_ok
.endc

.end
