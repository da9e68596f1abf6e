# Model: the slopes deck started with a reset pulse

## What failed

The first model bench run at tt with the slopes deck stopped with "slope0.txt: rst rises 99.3 mV
before the static trip" (`signoff sim signoff/gt_osc.toml model --corner tt`, leaves extracted). The
same deck had passed at fast_hot and slow_cold.

## Cause

The deck starts each ideal ramp 100 mV below the trip from an operating point. At tt that operating
point left the one-shot half way, with rst at 0.71 V, so rst crossed half the supply at the first time
step and the reader took that crossing for the comparator's answer.

## Fix

The reader takes only an rst rise after vc has come within 20 mV of the static trip, and fails if rst
is still high there. The pulse left by the operating point ends within about 1 us, while the ramp takes
at least 3.5 us to cover those 80 mV. The overdrives at tt then read 58.5, 45.7 and 39.1 mV at codes 0,
32 and 63. Two known-answer cases cover the reader.
