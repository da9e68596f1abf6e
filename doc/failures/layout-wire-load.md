# Layout: wiring several times the estimated loads

## What failed

The estimated wire loads of the schematics were 0.5 to 5 fF a node. Extracted, the first drawing gave
12 fF on the one-shot's done node, 19 fF on idle, 17 fF on the comparator's x and 10 to 21 fF on most
logic nets. The one-shot's t_os at 16 nA grew from 882 ns to 2384 ns, its set delay from 4.1 to
12.3 ns and its own charge a period from 48 to 259 fC (one-shot block bench, tt, schematic against
extracted).

## Cause

Every terminal rises on its own met1 stub to a met2 track that runs the length of the row, so a net
that joins a PMOS to an NMOS spans the whole row, and a stub passes every track below its own. The
timing node charges more slowly with the extra wiring, and the detector, which pulls done down with
a few nanoamps, needs several times the charge before its regeneration starts.

## Fix

The devices of each leaf were reordered so that the nets that set a delay are short. In the one-shot
the NMOS on idle stand left of the PMOS and those on timing and done right of them, next to the timing
capacitor and the precharge. The comparator's input device sits next to its snap device. Extracted,
done fell to 9.0 fF, timing to 4.0 fF and x to 12.3 fF, and t_os at 16 nA to 1780 ns (one-shot block
bench, tt). The lower frequency this leaves still meets f16 with 6.7 % to spare at slow_cold (21.3 kHz
on the extracted core, freq bench). The charge beyond the mirror branches grew to 114 to 224 % of C
times the swing, against 47 to 89 % on the schematic, and stays listed as missed.
