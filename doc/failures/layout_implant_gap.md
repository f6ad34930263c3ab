# Layout: implant gaps between neighbouring islands

## Failure

The first drawing of ligain_core put each island's nsdm or psdm 0.125 um beyond its diffusion, the implant's
enclosure rule. Islands sit 0.27 um apart, so two neighbours' implants were 20 nm apart instead of touching. The
kit's KLayout deck found 14 nsdm.1 and 76 psdm.1 violations (implant spacing under 0.38 um) in the logic rows and
between the DAC's unit slots (`signoff run signoff/ligain_core.toml --only drc`, working tree of 2026-12-22).
Magic's rules don't check implant spacing, so only the KLayout deck caught it.

## Fix

An island's implant reaches half the island spacing (0.135 um) to its left and right, so the implants of
neighbours abut and merge. Above and below the diffusion it keeps the 0.125 um enclosure.
