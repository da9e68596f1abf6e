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

## Redraw with local wiring

The first drawing kept f16 above its limit, but by 6.7 % at slow_cold, and doubled the charge beyond
the mirror branches. Every leaf was redrawn on logic rows: P and N devices on either side of a channel
of met1 tracks, series stacks on shared diffusion, li1 straps between the nodes of a column, and
met2 and met3 only between leaves. The MIM's top plate is reached through met4 strips in place of a
met4 sheet, which the extraction counts as 28 fF more on vc.

Extracted wiring of every net that swings once a period, in fF, before (first drawing) and after
the redraw (`python3 -m gtosc.wiring` on `build/extracted/CELL.spice` after `signoff extract`):

| leaf | net | before | after |
|---|---|---|---|
| comparator | x | 12.3 | 4.43 |
| comparator | rst | 10.2 | 1.71 |
| comparator | trip | 9.4 | 2.54 |
| comparator | vc | 9.3 | 4.65 |
| comparator | sense | 9.1 | 2.14 |
| comparator | rstb | 7.8 | 2.46 |
| comparator | hold, cut, top | 3.3, 2.5, 2.4 | 0.06 each |
| one-shot | rst | 21.7 | 4.70 |
| one-shot | idle | 12.3 | 3.58 |
| one-shot | clk | 11.1 | 0.75 |
| one-shot | expired | 11.0 | 2.06 |
| one-shot | trip | 10.9 | 1.41 |
| one-shot | hold | 9.2 | 0.07 |
| one-shot | done | 9.0 | 2.09 |
| one-shot | clear | 9.0 | 0.06 |
| one-shot | empty | 8.7 | 1.03 |
| one-shot | stack | 7.1 | 0.70 |
| one-shot | timing | 4.0 | 1.39 |
| one-shot | feedback | 3.9 | 0.06 |
| one-shot | ios | 3.8 | 0.22 |
| one-shot | pulldown | 2.6 | 0.82 |
| phases | rst | 21.2 | 6.84 |
| phases | q | 18.2 | 4.19 |
| phases | qb | 16.8 | 4.21 |
| phases | phi1 | 12.2 | 3.52 |
| phases | phi2 | 12.0 | 3.13 |
| phases | rstlateb | 11.4 | 1.75 |
| phases | rstlate | 10.9 | 1.61 |
| phases | mb | 9.6 | 1.53 |
| phases | m | 6.7 | 1.54 |
| phases | tail | 5.7 | 2.15 |
| phases | late | 4.0 | 0.06 |
| phases | qbup, qup | 3.1, 2.7 | 0.99, 0.97 |
| phases | phi2up, phi1up | 2.6, 2.3 | 0.07 each |
| mirror | iin (static) | 76.7 | 35.2 |
| mirror | ain, achg (static) | 46.7, 41.0 | 12.0, 4.17 |
| mirror | ichg (vc) | 21.2 | 1.87 |
| mirror | icmp (x) | 14.5 | 0.79 |
| mirror | ios | 11.5 | 0.53 |
| mirror | acmp | 3.7 | 0.64 |
| ramp | vc | 48.2 | 19.0 |
| ramp | rst | 4.1 | 1.24 |
| core | vc | 104.7 | 32.8 |
| core | rst | 82.5 | 21.5 |
| core | iin (static) | 78.0 | 46.8 |
| core | x | 35.6 | 7.42 |
| core | trip | 25.2 | 8.31 |
| core | ios | 23.8 | 7.18 |
| core | phi1 | 14.3 | 3.54 |
| core | phi2 | 13.9 | 3.14 |
| core | clk | 12.3 | 0.75 |

The largest coupling of the phases' master node m to a moving net is 0.17 fF, to q (`python3 -m
gtosc.wiring --net m build/extracted/gt_phases.spice`), against the 1 fF that the master's state
allows.

The one-shot block bench at tt (`signoff sim signoff/gt_osc.toml oneshot --corner tt`, with and
without `--schematic`):

| figure | schematic | before, extracted | after, extracted |
|---|---|---|---|
| t_os at 16 nA | 882 ns | 1780 ns | 1038 ns (+18 %) |
| t_os at 160 nA | 106.3 ns | 221.9 ns | 127.8 ns (+20 %) |
| set delay at 16 nA | 4.08 ns | 10.4 ns | 5.14 ns |
| the one-shot's own charge a pulse at 16 nA | 47.7 fC | 218 fC | 80.4 fC |

## Where the frequency goes

The model's period is T = C (Vtrip - Vrst) / (k_chg I - I_leak) + C V_od / (k_chg I - I_leak) + t_os.
The table takes the model's parameters at tt from the schematic and from the extracted leaves (model
bench, `signoff sim signoff/gt_osc.toml model --corner tt`, with and without `--schematic`) and swaps
them in one group at a time, at the bench sink's 16.15 nA (`python3 -m gtosc.terms SCHEMATIC EXTRACTED`
on the two `model_parameters.txt`). The last two lines go from the leaves to the core: the wiring
that the core adds on vc (core's vc less the ramp's and comparator's, from the wiring report), and the
rest of the core's wiring between the leaves, mostly the ios line, which stands in parallel with the
one-shot's timing node while rst is high, and the x and trip lines. Those two lines are reckoned
against the core's freq bench and are not a model run. The freq bench gives 31.25 kHz on the schematic
core, 0.03 kHz above the model.

| step, f16 at tt | before: kHz | step | after: kHz | step |
|---|---|---|---|---|
| schematic, model | 31.22 | | 31.22 | |
| C on vc: 1031.8 fF schematic, 1099.6 before, 1053.0 after | 29.34 | -1.88 | 30.61 | -0.61 |
| swing Vtrip - Vrst | 29.21 | -0.13 | 30.39 | -0.22 |
| comparator delay, overdrive V_od: 37.1 mV schematic, 61.8 before, 44.1 after | 27.85 | -1.37 | 29.98 | -0.42 |
| one-shot t_os: 0.83 us schematic, 2.53 before, 1.08 after | 26.59 | -1.26 | 29.76 | -0.22 |
| charging current k_chg I - I_leak | 26.59 | 0.00 | 29.76 | 0.00 |
| extracted leaves, transistors (model bench's oscillator run) | 26.55 | -0.04 | 29.72 | -0.03 |
| core: wiring on vc between the leaves, +47.2 fF before, +9.1 fF after | 25.56 | -1.02 | 29.51 | -0.25 |
| core: the rest of the wiring between the leaves | 25.05 | -0.48 | 28.98 | -0.50 |

The redraw gives back 3.9 of the 6.2 kHz that the drawing took at tt. What remains is mostly C on vc,
19 fF of it beside the MIM in the ramp leaf, the comparator's delay through the wiring on x, and the
ios line of the core, which lengthens the reset pulse from 1.08 us (block runs) to 1.51 us (core's
clk high time, freq bench).
