# Trim: C on vc read at 10 Hz counts off bits as on

## What failed

The first trimdnl run with mismatch (tt, seed 7, the bank on the schematic) read the steps of C on vc
between neighbouring codes from -1.43 to 4.21 C_unit. Solved bit by bit, bit 3 came out 28 % small
and bit 5 5 % large. The same deck without mismatch gave 0.94 to 1.23 C_unit, and twenty separate
2 x 2 um MIM squares in one mismatch run spread by only 0.27 %, as the kit's matching of 0.47 % over
the square root of the area predicts.

## Cause

The deck read C as Im(Y)/omega at 10 Hz, the frequency the model bench had used for the capacitance
before the bank existed. A unit that is off floats on its bottom plate, which reaches vss only through
its switch's subthreshold conductance. At 10 Hz a 74 fF bit has an admittance of about 5 pS, the same
order as that conductance, so part of an off bit was read as on. The conductance follows the switch's
threshold exponentially, and under mismatch each switch drew its own, so each bit read differently.
In the oscillator the ramp lasts about 30 us, and the leakage moves an off plate by far less over it.

## Fix

trimdnl and the model bench's capacitance deck read C at 10 kHz, near 1/(pi T) for a 30 us ramp. The
same seed then gives steps of 0.96 to 1.16 C_unit. The remaining pattern is systematic: every bit that
is off adds its switch's drain, about 0.4 fF, in series with a large plate, so the step from 31 to 32,
where five bits turn off, is the largest.
