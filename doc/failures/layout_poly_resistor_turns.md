# Layout: unmarked turns in the bias resistor

## Failure

xrbias (res_generic_po, w 1 um, l 400 um) was first drawn like the met4 resistors: ten straight runs under the
poly resistor marker, joined by unmarked poly turns. Unmarked poly has the same sheet resistance as the marked
runs (about 48 ohm a square), but a capacitance-only extraction keeps it as wire. By the drawn geometry the nine
turns held about 20 squares, so the drawn resistor was some 5% above what the extracted netlist simulates.

## Fix

The snake is now drawn as the kit's generator draws one, with the turns marked too. Magic extracts it as one
device and counts each corner square as half a square, near the true value. The script chooses the straight runs
so that this length is the schematic's 400 um, and the extracted netlist holds xrbias at w = 1 um, l = 400 um
(`signoff extract signoff/ligain_core.toml`, working tree of 2026-12-22).

The met4 resistors keep unmarked turns, and their marked runs add up to the schematic's length. Magic measures
a bent met4 resistor by its area, which counts every corner square as a whole square. By the drawn geometry each
turn holds about 1.9 squares, which adds about 1.6% to rcomp1 and to rcomp2 beyond what the extracted netlist
simulates.
