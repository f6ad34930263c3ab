# Current density: the bench under signoff

## Failure

The first run of the density bench in signoff/ligain_core.toml gave no value: signoff refuses a command bench that never reads $SIGNOFF_NETLIST, and then one that prints the same figure at every corner without saying why.

## Fix

benches/density.py reads the extraction it is given and fails unless it holds the block and the same transistor fingers as the drawing. The bench carries no_corners, because its currents are the fast corner's at code 31 from the committed record and its limits are the kit's derated to 125 C.
