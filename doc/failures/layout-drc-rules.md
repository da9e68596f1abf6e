# Layout: rules met on the first DRC runs

## What failed

The first leaf cells failed the kit's rules in four places (signoff DRC, Magic and KLayout):

| rule | where | seen |
|---|---|---|
| licon.9 + psdm.5a | every PMOS gate contact | the poly contact stood 0.21 um from P-diffusion, under 0.235 |
| LU.3 | gt_mirror | P-diffusion of the 12 um units more than 15 um from a well tap |
| LU.2 | gt_phases | N-diffusion more than 15 um from a substrate tap |
| met3.6, m4.3 | gt_ramp, gt_osc | a via3 landing of 0.4 um square and the single-via spines were under the 0.24 um2 area of met3; the MIM's via3 array stood 0.005 um inside met4 |

## Fix

Gate contacts stand 0.25 um above the diffusion for both kinds. A well tap stands between every unit
of the mirror's rows, which also gives each unit the same neighbours, and gt_phases has a substrate
tap in the middle of its NMOS. Via3 landings are 0.5 um square, every spine is at least 0.8 um long,
and the MIM's via array keeps 0.2 um inside met4. All six cells then pass DRC with no violation.
