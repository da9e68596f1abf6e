# Fault: the large one-shot capacitor no longer fails f16

## What failed

The planted fault oneshot_large_capacitor draws the one-shot's timing capacitor at 1 x 20 um, which
lengthens t_os by about 10 us a period at slow_cold. Before the trim bank it was caught only at
slow_cold, where f16 fell to 19.68 kHz against the 20 kHz limit. With the trim bank at code 32 the
same fault gives 20.68 kHz at slow_cold (`signoff sim signoff/gt_osc.toml freq --corner slow_cold` on
a copy with the patch applied, leaves extracted), so f16 passes and the fault is missed.

## Cause

The centring raises f16 at code 32 and slow_cold from 24.5 to about 26.5 kHz, which is what it is
for. f16 is a wide window, 20 to 50 kHz, and no other row bounds t_os: the fault lengthens the pulse
in proportion to 1/I, so the ratio holds, and the model follows the fault because its block runs
include it.

## Status

The fault stays planted and is listed as a miss in `signoff/pending`. It is not made larger and the
design is not changed to catch it.
