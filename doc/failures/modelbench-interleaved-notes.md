# Model bench: ngspice's notes inside a printed line

## What failed

The model bench on the extracted leaves at tt stopped at the 1.98 V point with "could not convert string
to float: 'Note:'" (`signoff sim signoff/gt_osc.toml model --corner tt`, redrawn leaves).

## Cause

Each block deck's stdout and stderr went to one log file. ngspice writes "Doing analysis at TEMP = " on
stdout and its gmin-stepping notes on stderr, and a note landed between the two halves of that line, so
the temperature check read "Note:" as the analysis temperature.

## Fix

gtosc.modelbench reads stdout and stderr apart: the figures and the analysis temperature come from
stdout alone, the check for ngspice's problems reads both, and the log keeps both, stderr after stdout.
