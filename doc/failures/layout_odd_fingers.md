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

This arrangement was later replaced, because it left one finger of each replica in an island between the stages with no dummies at the stages' inner edges. Each stage is now an island of its own with a dummy at both ends, and an odd finger ends its island at its drain, where the dummy beside it stands on its own diffusion.
