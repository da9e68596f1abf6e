# One-shot: the folded delay resistor stopped a long run

## What failed

The redrawn one-shot first folded its 60 um xhigh_po delay resistor into eleven runs, each with its own
contact heads, joined in series through li1. A long run of the extracted core from a supply ramp at
fast_hot stopped with "Timestep too small" at the source of XEMPTYN, the pulldown node, at 679 us at
16 nA and at 500 us at 160 nA (scratch deck read edge by edge, extracted core). The freq and edges
benches at fast_hot had run, but were short enough to miss it.

## Cause

The extraction gave the folded resistor as eleven devices of the kit's model, each a resistance that
moves with the voltage across it, with ten nodes of about 1 fF between them. Each time rst rises, the
empty node dumps its charge into pulldown through XEMPTYN, and the solver had to settle that chain of
small nodes and voltage-dependent resistors within one step.

## Fix

The resistor is drawn as one serpentine body of 0.35 um poly under the resistor marker, eleven runs
joined by poly turns, with a contact head only at each end, so the extraction gives one device of
L = 60 um (59.995 um, with each turn's two corners counted as half a square). The layout script
computes the run length from that count.
