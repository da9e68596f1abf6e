* gt_phases two-phase clock

.subckt gt_phases vdd vss rst phi1 phi2

* master
* While rst is low, m follows phi2 and mb follows phi1 through NMOS followers, so their high level is
* a V_T below the supply. Both phases are low while rst is high, so m and mb float through the pulse
* and keep the state from before its rising edge.
* minimum: m drives two gates only, and L = 0.5 keeps the leakage off m at 2.4 pA at fast_hot
* (sizing/phases.py)
XMFOLLOW vdd phi2 m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: as the follower
XMCLEAR m phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: as its partner
XMBFOLLOW vdd phi1 mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: as its partner
XMBCLEAR mb phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave latch
* q = not (qb or (rst and mb)) and qb = not (q or (rst and m)), a static latch while rst is low.
* While rst is high, the side whose master node is high is pulled down, and the same node turns off
* that side's hvt pull-up, whose gate then sits only a V_T below the supply. The write draws no
* crowbar current and holds for the whole pulse, so the state changes once per pulse.
* standard V_T: with the lvt XQBHOLD, skews the latch so that at its balance point phi2 reads high
* and phi1 low, and the next rst pulse writes a rail state. A symmetric latch could start at its
* balance point from an operating point and stay there at a 2 ns step.
XQUP qup qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: passes the pull-up while rst is low
XQRST q rst qup vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: passes the pull-up while rst is high and mb is low
XQMASTER q mb qup vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: holds q low
XQHOLD q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: pulls q low 4.7 ns after rst rises at slow_cold, with mb at 1.1 V (sizing/phases.py)
XQWRITE q mb tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum hvt: as its partner
XQBUP qbup q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: as its partner
XQBRST qb rst qbup vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: as its partner
XQBMASTER qb m qbup vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low V_T: the other half of the skew, leaking 10.6 pA at fast_hot (sizing/phases.py)
XQBHOLD qb q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: as its partner
XQBWRITE qb m tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: shared by both writes, because m and mb are never high together; it ends the write as rst falls
XTAIL tail rst late vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: starts the write only once rst is late high
XTAILLATE late rstlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* late copy of rst
* The write waits until rst has cut the pull-ups of both NOR gates. A write that began as rst passed
* V_T of XTAIL, with the NOR's hvt pull-up still on, gave a 3.6 ns glitch on the phase that was low
* (freq bench at fast_hot, 16 nA, schematic).
* minimum hvt: strong against the long pull-down below
XLATEBP rstlateb rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 4: the weak pull-down raises the threshold to about two thirds of the supply, so the write waits
* for the level of rst and not only for two gate delays, which a slow start of rst can use up
XLATEBN rstlateb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: rstlateb has a sharp edge
XLATEP rstlate rstlateb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: as its partner
XLATEN rstlate rstlateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phases
* phi1 = q and not rst, and phi2 = not q and not rst. The slave changes only while rst is high, so the
* gap between the phases is the rst pulse, and the slave's slow edges land only on NOR gates that
* rst already holds off. Each NOR drives its 20 fF load directly, because buffers on the phases
* would cost more charge than the series pull-up saves.
* minimum hvt: the state device sits next to vdd, so the node under it moves only with the state
XPHI1UP phi1up qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum hvt: with XPHI1UP, raises phi1 in 3.4 ns at tt and 5.3 ns at slow_cold (sizing/phases.py)
XPHI1RST phi1 rst phi1up vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: holds phi1 low
XPHI1HOLD phi1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: empties phi1 in about 1 ns as rst rises (sizing/phases.py)
XPHI1CLEAR phi1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum hvt: as its partner
XPHI2UP phi2up q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum hvt: as its partner
XPHI2RST phi2 rst phi2up vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: as its partner
XPHI2HOLD phi2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: as its partner
XPHI2CLEAR phi2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


.ends gt_phases
