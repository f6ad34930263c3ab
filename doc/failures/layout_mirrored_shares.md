# Layout: the mirrored stage's current shares

## Failure

The core draws stage 2 as a mirror of stage 1, so that the two stages meet at their sources. The function that
mirrors an island reversed its gates, regions and names, but not the share of the stage's current that each region
carries nor which regions end the island. When the chain was sized again with two stages of 30 fingers, the
current-density pieces of stage 2's drain straps were rated with the shares of the regions at the island's other
end: the straps near the middle of the island, which carry the most current, were rated for the least. DRC, LVS and
the density row all passed on the wrong shares.

## Fix

layout/ligain_core.py mirrors the shares and the ends with the rest of the island (commit 32d3491). With the shares
in their places the widest drain straps of the gain row were too narrow for the kit's derated limit, and the gain
row's d1 and d2 straps went to 4.4 um and the d1 trunk to 2.4 um. The density bench now simulates the currents that
it rates (signoff sim signoff/ligain.toml density --corner fast), and the core reads 0.906 of the limit there on the
working tree of the drain-shunt pick.
