# Layout: the DAC's inner nets shorted to the gain stages

## Failure

layout/ligain_core.py first named each strap after the net in the block's own schematic. ligain_dac has inner
nets g1 and d1 (bit 1's steering gates), which are also the names of the core's ports g1 and d1 at the gain
stages. The drawing joined them, and LVS reported 49 nets in the layout against 52 in the schematic, with g1, d1
and d2 each carrying a DAC cascode gate and steering switches (`signoff run signoff/ligain_core.toml --only lvs`,
working tree of 2026-12-22).

## Fix

The script reads each block as ligain_core places it. A net that is one of the block's ports takes the core's
net name, and every inner net is named after the instance (xdac/g1, xgm/vrep1), as in the extracted netlist.
