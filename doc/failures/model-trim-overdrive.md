# Model: the comparator's overdrive taken as fixed along the code

## What failed

The first model of the trim took every parameter but C at code 32, so the comparator's term
t_cmp = C V_od / (k_chg I - I_leak) grew in proportion to C(code). Against the transistors at 16 nA
the model ran 3.0 % fast at code 0 and 1.7 % slow at code 63 at tt, and 4.0 % fast and 2.2 % slow at
fast_hot (model bench with the leaves extracted, model_trim 3.02 % and 3.99 % against 3 %).

## Cause

The comparator needs a time of its own to answer, and a steeper ramp passes further beyond the trip
in that time. At code 0 the ramp is 1.7 times steeper than at code 32 and V_od is larger, at code 63 it
is smaller, so t_cmp changes with the code by about half of what C alone gives.

## Fix

The model bench runs a short deck in which a source drives vc with ideal ramps of the slopes of codes
0, 32 and 63 at 16 nA, from 100 mV below the static trip, through the comparator and the one-shot, and
reads vc past the trip when rst rises. The model keeps code 32's V_od from the timing deck and scales
it along the code by the ratio of each end's overdrive to code 32's (vodratio0 and vodratio63, 1.26 and
0.86 at fast_hot). model_trim at fast_hot fell to 1.21 %. The ramps are ideal, so the comparator's own
kick on vc is left out of them, which is why only their ratio is used.
