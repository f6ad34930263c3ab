# Comparator vss joint over the current-density limit

## Failure

The first current-density record of ligain_cmp rated the joint of the nmos row's vss track at 1.36 times its limit. That track collects both tails, the bias diode and the mirrors, 0.244 mA at code 31 and the fast corner in test mode. It met the 0.4 um vss trunk through a single via2 cut, which carries 0.180 mA at 125 C (0.48 mA at 90 C, derated by 0.374).

## Fix

The vss trunk is 0.8 um wide, so every vss joint and tap strip takes two via2 cuts. The joint now reads 0.68, and the block's worst piece is a load bar's single via1 at 0.93. Nothing else in the drawing moved.
