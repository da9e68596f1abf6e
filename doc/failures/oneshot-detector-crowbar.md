# One-shot: crowbar on the slow detector node

## What failed

Gates that read the detector node (done) directly cost far more supply charge per pulse than the
one-shot budget. A first cut with ratioed keepers on the latch drew about 400 fC in its reset edge at
16 nA, tt. A complex-gate latch whose reset pull-up was an hvt PMOS on done drew 72 fC per pulse at tt,
beyond the loads, but 184 fC at fast_hot. A static inverter on done drew about 36 fC per pulse more
than the present design at tt.

## Cause

The detector NMOS discharges its precharged node (done) with a current that grows by e each time the
timing node rises by n U_T. The slope of done where it crosses a gate threshold is therefore about
1 V per e-fold time of that current, about 100 ns at 16 nA, whatever the sizes. Every gate that read
done with both an NMOS and a PMOS sat near its balance point for tens of nanoseconds, with both devices
on. At fast_hot the hvt PMOS turns on earlier on the falling done while the NMOS on done is still
strong, so that balance lasts longer and carries more current. A ratioed keeper on the latch made the
reset edge creep for tens of nanoseconds while the output inverters conducted.

## Fix

done is now read by a PMOS alone (XSENSE), which charges a node (expired) that has no pull-down during
the pulse, so it conducts into a capacitor and not against an NMOS. expired drives XREGEN, which pulls
done to ground within a few nanoseconds, so every other gate on done sees a sharp edge. The latch is a
complex gate in which trip, rst and done switch the pull-up and pull-down networks off instead of
fighting them, and the reset pull-up is a follower on expired. The block now draws 75 fC per pulse at
tt and 93 fC at fast_hot beyond the loads (see the note on the charge budget), and the slow part of
the reset costs about 5 fC at tt, most of it the charge that expired needs to reach V_T.
