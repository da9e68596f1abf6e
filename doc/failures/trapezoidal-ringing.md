# Supply current rang under trapezoidal integration

The first freq runs reported supply currents that swung by microamps either way around each reset,
which made the charge per cycle meaningless.

Cause: ngspice's default trapezoidal rule rings on the stiff nodes of the reset (the MIM discharging
through a few kilohms while the gates switch in nanoseconds), and the current through the vdd source
carries that ringing.

Fix: every bench sets `option method=gear`, and the supply current no longer swings negative.
