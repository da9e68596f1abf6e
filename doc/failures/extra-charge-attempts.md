# Supply charge beyond the mirror branches: three attempts

The stretch row on supply charge per cycle at 16 nA beyond the mirror's input and charging branches
allows 50 % of C times the swing, about 255 fC a period at tt. Every figure below is from the
schematic with estimated wire loads. The split by block comes from the charge bench, which puts each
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

## Why the row is still missed

The loads alone take a large share. clk charges 20 fF once a period (36 fC at 1.8 V) and each phase
charges 20 fF once every two periods (36 fC together). The rst net carries the reset switch's gate,
about 12 fF, and the gates of four blocks. Every node that swings once a period costs about 1.5 fC for
each minimum hvt PMOS gate on it and 2.6 fC for each NMOS gate at L = 0.5 um. At fast_hot the supply is
1.98 V and C is 11.5 % low, so the same nodes cost more against a smaller C times the swing, which is
why fast_hot stays far above the row. Further savings would come from a smaller reset switch, whose R_on
leaves margin (ramp bench), fewer gates on rst, and an output stage on clk that the integrator can
drop where clk is not needed.

## With the layout

Drawn and extracted, the row moves further away, because the wiring of every logic net swings with
it. The freq bench gives 148 % at tt, 114 % at slow_cold and 211 % at fast_hot with the leaf cells
extracted, and 159 %, 124 % and 224 % on the extracted core (`signoff sim` at each corner). The one-shot's
own charge at 16 nA grew from 48 fC to 218 fC and the phases' from 36 fC to 171 fC (block benches,
tt). Short local wiring in li1 between neighbouring devices, in place of a met2 track for every net,
is the next step for this row.
