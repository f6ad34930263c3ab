# Layout: odd fingers outside the dummies

## Failure

The gain stages and their replicas are drawn in pairs of fingers around a shared drain. When ligain_gm moved to
replicas of three fingers, the odd finger of each replica was drawn as an island of its own after the right-hand
dummy. DRC and LVS passed, but a third of each replica sat outside the row that the dummies bound, at a different
density from the gain fingers that it copies.

## Fix

Odd fingers are drawn between the two stages, two at a time around a shared source (the last one alone if their
number is odd), so that every finger has a poly neighbour on both sides and both stages stay between the
dummies.
