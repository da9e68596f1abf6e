# Layout: what DRC and LVS found in the redraw

## What failed

The first builds of the redrawn leaves and core failed the checks of `signoff run` on the leaves and
on the core (`--only drc,lvs`, scratch configurations of the five leaves and of gt_osc):

- the one-shot's resistor implant stood 0.31 um from the row's P implant (psdm.1, 0.38 um), and 0.45
  um from the next leaf's N implant, where Magic asks 0.525 um from the resistor to N+ diffusion;
- the met3 tab that grounds the MIM's bottom plate missed the plate once the plate moved with the
  mirror, so LVS found the bottom plate on a net of its own and DRC found the tab 0.12 um from it;
- the met2 strap that joins the mirror's vdd to the row's came within 0.14 um of a port's met2 drop,
  and a 0.5 um met3 pad on vc within 0.3 um of the trip line;
- a gate of L = 0.15 shared with a P gate of 0.35 left a 0.15 um poly neck beside its 0.27 um contact
  pad, a notch that fails poly.2;
- the met4 feed to the top plate's strips stood 0.27 um from the strips' bar (met4.2, 0.3 um);
- the serpentine resistor extracted as L = 56.475 um against 60 um in the schematic, because the
  extraction counts each of a turn's two corners as half a square;
- the fault patch that lengthens the one-shot's timing capacitor to 40 um gave a device with no model
  bin ("could not find a valid modelname").

## Cause

Each came from placing a shape by its own cell's outline and not by its neighbour's, or from a rule
read from memory rather than from the kit's deck.

## Fix

The resistor's leaf edge stands 0.75 um past its implant; the ground tab runs along the plate's lower
edge to the switch's vss node wherever the plate lies; the vdd strap sits on a dummy's node clear of
the ports; the vc pad is 0.72 by 0.34 um; a shared gate's neck is as wide as its pad between the end
caps; the met4 feed joins the bar; the run length of the serpentine is computed with half-square
corners and extracts as 59.995 um; the fault capacitor is 20 um long, inside the model's bins.
