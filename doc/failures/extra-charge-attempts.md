# Supply charge beyond the mirror branches: six attempts

The stretch row on supply charge per cycle at 16 nA beyond the mirror's input and charging branches
allows 50 % of C times the swing, about 255 fC a period at tt. The first three attempts were made on
the schematic with estimated wire loads, and their figures come from it. The split by block comes from the charge bench, which puts each
block on its own supply (`signoff sim signoff/gt_osc.toml charge --corner tt`).

| attempt | change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | first cut: armed-stack latch comparator, one-shot with a MIM timing node, three-latch toggle | 72 % | 54 % | 104 % |
| 2 | comparator cleared by rst with a diode-loaded sense path and trip taken from the inverter on x; one-shot with a gate-capacitor timing node, NMOS at L = 0.15 and a delayed empty | 68 % | 49 % | 102 % |
| 3 | phases with a follower master, an AOI slave written late in the rst pulse and NOR outputs | 61 % | 47 % | 89 % |

Attempts 1 and 3 are the freq bench in `signoff run`; attempt 2 is the freq bench in `signoff sim` at
each corner, before the phases changed. At tt the charge bench split the charge per period as follows.

| block | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|
| mirror's comparator and one-shot copies | 41 fC | 41 fC | 41 fC |
| comparator | 79 fC (the first rst version) | 65 fC | 61 fC |
| one-shot, clk load included | 142 fC | 146 fC before the one-shot changed, 124 fC after | 124 fC |
| phases, both loads included | 101 fC | 101 fC | 61 fC |
| beyond the two branches | 362 fC (71 %) | 353 fC (69 %) before the one-shot changed | 287 fC (56 %) |

The attempt 1 split was taken with the charge bench on the first rst comparator, which is the closest
run that the project keeps to the first cut. The charge bench and the freq bench reckon C times the
swing the same way, from ichg and the ramp time, but over different periods, so they differ by a few
percent.

## Why the row was missed on the schematic

The loads alone take a large share. clk charges 20 fF once a period (36 fC at 1.8 V) and each phase
charges 20 fF once every two periods (36 fC together). The rst net carries the reset switch's gate,
about 12 fF, and the gates of four blocks. Every node that swings once a period costs about 1.5 fC for
each minimum hvt PMOS gate on it and 2.6 fC for each NMOS gate at L = 0.5 um. At fast_hot the supply is
1.98 V and C is 11.5 % low, so the same nodes cost more against a smaller C times the swing, which is
why fast_hot stays far above the row. Further savings would come from a smaller reset switch, whose R_on
leaves margin (ramp bench), fewer gates on rst, and an output stage on clk that the integrator can
drop where clk is not needed.

## With the layout

Drawn and extracted, the row moved further away, because the wiring of every logic net swings with
it. The first drawing gave 148 % at tt, 114 % at slow_cold and 211 % at fast_hot with the leaf cells
extracted, and 159 %, 124 % and 224 % on the extracted core (`signoff sim` at each corner). The one-shot's
own charge at 16 nA grew from 48 fC to 218 fC and the phases' from 36 fC to 171 fC (block benches,
tt).

## Attempts on the drawn core

Three more attempts were made on the extracted core. Each figure is the freq bench's
extra_charge_pct from `signoff sim signoff/gt_osc_core.toml freq --corner CORNER`, and each split
is the charge bench at tt on the extracted leaves (`signoff sim signoff/gt_osc.toml charge --corner
tt`), whose C times the swing is 526 to 539 fC.

| attempt | change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 4 | every leaf redrawn with local wiring (logic rows with a met1 channel, shared diffusion, met2 and met3 only between leaves), MIM top plate under a met4 sheet | 82.1 % | 62.6 % | 118.6 % |
| 4, kept | the same, with the MIM's top plate reached through met4 strips, which takes 28 fF of extracted wiring off vc, and the delay resistor drawn as one body | 84.1 % | 63.9 % | 121.9 % |
| 5 | on attempt 4: reset switch as one finger of 0.84 / 1 in place of two of 0.75 / 1, and the phases' late inverter with a pull-down of L = 2 under a pull-up twice the minimum in place of L = 4 | 78.9 % | 60.2 % | function lost at 16 nA with the segmented delay resistor; 114.3 % with the step capped at 0.5 ns, and 117.0 % on the kept drawing's plate and one-body resistor |
| 6 | on attempt 5: the five NMOS on rst in the comparator and the phases at L = 0.15 in place of 0.5 | 77.3 % | 59.0 % | 111.9 % |

At fast_hot, attempt 5's two changes were also run apart on attempt 4: the reset switch alone gave
117.3 % and the late inverter alone 115.3 %.

| block, charge a period at tt | attempt 4 | attempt 4, kept | attempt 5 | attempt 6 |
|---|---|---|---|---|
| mirror's comparator and one-shot copies | 44.0 fC | 43.3 fC | 43.8 fC | 43.4 fC |
| comparator | 81.5 fC | 82.0 fC | 81.3 fC | 81.1 fC |
| one-shot, clk and rst loads included | 179.3 fC | 182.2 fC | 153.5 fC | 154.5 fC |
| phases, both loads included | 94.5 fC | 94.5 fC | 93.5 fC | 91.9 fC |
| beyond the two branches | 399.3 fC (74.1 %) | 402.0 fC (76.4 %) | 372.0 fC (69.5 %) | 370.9 fC (69.3 %) |

The redraw halves the charge that the drawing had added, but the schematic itself is above the row
at tt and fast_hot. The one-shot drives rst, so every gate and wire on rst counts in its line:
attempt 5 took about 1.5 um2 of gate off rst and saved 26 fC there. Attempt 6's five shorter gates
saved about 1 fC, so the overlap and junction charge of those devices, not their channel, is what rst
pays for. Attempt 5 first lost its function at fast_hot, which traced to the delay resistor drawn as
eleven devices (failure notes "One-shot: empty node lost at fast_hot with a lighter rst" and
"One-shot: the folded delay resistor stopped a long run"); with the resistor as one body it ran.

Neither attempt 5 nor 6 is kept. Together they take 5 to 7 points off a row that stays 10 to 70
points away at every corner. The smaller reset switch's R_on, about 5 kOhm at tt by its W/L against
the 2.8 kOhm of the kept switch (model bench, tt), was not measured at the corners, and it would leave
less margin under the 7 kOhm that the design review set at slow_cold just as the trim bank that comes
next raises C on vc to about 1125 fF. The late inverter's threshold and the five shorter gates would
need their own runs of the phases and the comparator at every corner for 1 to 3 points. The kept
drawing is attempt 4 with the strip-fed plate and the one-body resistor.

## Why the row is still missed on the drawn core

The loads that the specification puts on clk, phi1 and phi2 alone take 72 fC a period, 14 % of C times
the swing at tt. The rst net, with about 21 fF of wiring on the core and the gates of four blocks,
takes about as much again, and the comparator, whose inverter on x and regenerative path switch once
a period, 82 fC. At fast_hot the supply is 1.98 V and C is low, so the same nodes cost more against a
smaller C times the swing. Meeting 50 % at every corner needs a different reset and edge scheme, with
far fewer gates on rst and the one-shot's and comparator's internal nodes switched at lower swing,
which is beyond a redraw and beyond resizing the devices that are there. The row stays in
`signoff/pending` with the kept drawing's figures and the best attempt's.
