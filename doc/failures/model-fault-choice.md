# Model fault: a one-shot copy drawn too long

## What failed

The first choice for the circuit fault that moves a figure of the model drew the mirror's one-shot
copy XMOS at L = 24 instead of 6, in the schematic and the layout. The freq bench at fast_hot stopped
with ngspice's "could not find a valid modelname", because pfet_01v8 has no bin above L = 20.

## Cause

Besides the missing bin, a slower ios lengthens t_os in proportion to 1/I, the same share of the
period at 16 and 160 nA, so the ratio row would barely move and f16 would fail only narrowly at
slow_cold.

## Fix

The planted fault draws the one-shot's timing capacitor XCAP at 4 um by 4 um instead of 1 um by 1 um.
It moves the model's Q_os and fails f16 at slow_cold with 18.9 kHz (freq bench, extracted leaves,
patched copy).
