# Trim: the range ran out at fast_hot

## What failed

With 2.2 um unit squares (11.0 fF at nominal) and the main MIM sized for about 965 fF on vc at code 32,
the trim bench with the leaves extracted found code 31 at tt and code 13 at slow_cold, but at fast_hot
code 63 still ran at 33.13 kHz, 1.1 % above 32.768 kHz, so trim_error and trim_spare both failed there
(`signoff sim signoff/gt_osc.toml trim --corner fast_hot`, leaves extracted).

## Cause

The sizing took the corners' spread from the released core, where the MIM was one large plate. A
unit square moves more with the cap corner than a large plate does, because the kit's MIM width
offset (0.15 um at nominal, 0.055 um at the low corner) is a larger part of a small square. At
fast_hot each 2.2 um unit gave 75 % of its tt capacitance, not the 88 % of the main plate, and the
trip swing is lowest there too. The period against code read 0.295 us a code at tt and 0.205 us at
fast_hot, so fast_hot needed code 64.6 on the straight line through codes 0 and 63. Code 32 had to
stay within 5 % of 32.768 kHz at tt on the drawn core, so the range could not be moved up instead.

## Fix

The units grow to 2.4 um (13.0 fF at nominal), which makes every code's step larger at every corner,
and the main MIM shrinks from 19 x 12 um to 17.2 x 11.15 um to keep code 32 where it was at tt. The
trim bench then finds code 60 at fast_hot with the leaves extracted (3 codes to spare) and code 57 on
the drawn core (6 to spare). The price is a larger step at slow_cold, 1.59 % of f at the code found
there, so the worst case there is 0.8 % from 32.768 kHz, against the 0.5 % of trim_error. The rows are
met at the three corners (errors of 0.04 to 0.46 %) because of where each corner's target falls
between two codes, not by margin. The main MIM was also moved off a width with an even number of met4
strips, where the trim's vc spine missed the centre strip and LVS found vc split in two.
