# One-shot: supply charge per pulse above its budget

## What failed

The one-shot line of the budgets in "gt_osc: architecture and budgets" allows 1.0 nA at 16 nA, tt,
about 30 fC per 33 us period with ios included. The block testbench measures 75 fC per pulse at tt
(70 fC at slow_cold, 93 fC at fast_hot) beyond the 57 fC that goes into the rst and clk loads.

## Cause

The charge is spread over the whole block. Measured at tt through each device that takes it from vdd:

| device (node it charges) | charge per pulse |
|---|---|
| ios mirror (timing node, then the ios node back to vdd) | 11 fC |
| XRSTP (rst), beyond the rst load | 14 fC |
| XCLKP (clk), beyond the clk load | 4 fC |
| XTRIPUP (idle and stack) | 24 fC |
| XPRECHARGE (done) | 14 fC |
| XSENSE (expired) | 9 fC |

The gates and wiring on idle account for about 17 fC of the 24 fC, and those on done for about 9 fC of
the 14 fC. The rest of those two lines, about 12 fC, flows while XPRECHARGE overlaps the regeneration
and while idle rises. Every NMOS gate at L = 0.5 um costs 2.6 fC per swing and every hvt PMOS gate
1.5 fC. The set and reset logic, the regenerative detector and two output drivers need about twenty
gates, so the leakage rules alone put the floor near 50 fC.

## Fix

None yet. The excess is about 45 fC, or 1.4 nA, so the total current at 16 nA stays far below the
specification's 100 nA. It is more than the planned margin of about 36 fC under the stretch row on
extra charge. Options not tried are a weaker precharge device, to shorten its overlap with the
regeneration, and shorter NMOS in the gates where the leakage at fast_hot allows it.
