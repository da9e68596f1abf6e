# Layout: LVS of the core without the leaf subcircuits

## What failed

`signoff extract signoff/gt_osc_core.toml gt_osc` stopped with "the schematic of gt_osc has no .subckt
gt_mirror, which gt_osc uses", because cells/gt_osc.spice only wires the leaves, and listing the
leaves as cells of the core configuration did not supply them.

## Fix

cells/gt_osc_core.spice includes the five leaves and gt_osc.spice, and is the core's schematic.
cells/gt_osc.spice stays without includes, because the benches of gt_osc.toml include it and take
the leaves, extracted, from signoff. The core then matches with 74 devices and 6 ports.
