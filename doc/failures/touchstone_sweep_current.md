# Touchstone bench: the code sweep left out the input coil

## Failure

The touchstone bench checks its DC sweep of every code against an operating point at the trimmed code, within
0.05%. On the chain sized again for the drawn network, `make datasheet-plots` stopped at every corner: the sweep gave
5.9961 mA at code 16 at tt and the operating point 6.0024 mA (6.0067 and 6.0123 mA at slow, 6.0770 and 6.0835 mA at
fast).

## Cause

The sweep summed the two drain coils, while the operating point reads the chain's whole current through all three
coils, as every row does. The input coil carries the DC current of the stage-1 feedback resistor, from d1 to g1
and on to the rail. With the longer resistor of the earlier picks that current was under 3 uA, inside the
agreement; the new pick's 52.1 um of poly passes about 6 uA.

## Fix

The sweep reads the same three-coil current as the operating point (benches/touchstone.py), and the stage currents
stay the drain coils'.
