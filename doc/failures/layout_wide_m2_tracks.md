# Layout: wide m2 tracks at the usual track spacing

## Failure

The tracks widened for current density (3.2 um for d1, 3 um for d2, 4.4 um for pass_out and 8 um for the pass row's vdd) kept the stack's 0.18 um from their neighbours and from the gain stages' m2 plates. The kit asks 0.28 um next to m2 over 3 um wide, and both decks failed (m2.3ab in KLayout, met2.3b in Magic, 190 places).

## Fix

The stack keeps 0.3 um on both sides of a track over 3 um wide. No block had such a track before, so the other blocks draw exactly as they did.
