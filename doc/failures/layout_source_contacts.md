# Layout: one column of source contacts

## Failure

The first drawing of the separate stage returns kept the source regions at 0.28 um with one column of contacts.
The metal in series with each stage's sources came to 0.164 ohm at the typical resistor corner and 0.341 ohm at
the high one (27 C, the layout script's own print), against a budget of 0.3 ohm. The mcons alone gave 0.18 ohm at
the high corner, where the kit's cut resistance doubles, and the via1s 0.10 ohm.

## Fix

The gain stages' source regions are 0.62 um wide and take two columns of licons, mcons and via1s, which halves
both terms. The same drawing gives 0.091 ohm at typical and 0.184 ohm at high, 27 C.
