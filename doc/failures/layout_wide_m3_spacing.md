# Layout: trunks beside the wide return plates

## Failure

The m3 return plates of the gain stages are over 3 um wide, and the kit then asks 0.4 um to other m3
(m3.3cd in KLayout, met3.3d in Magic). The trunk placement kept its usual 0.3 um from them, and the d1 trunk
between the stages failed both DRC decks at 0.3 um from stage 1's plate.

## Fix

The plates and the vss pin enter the trunk placement 0.1 um wider on each side.
