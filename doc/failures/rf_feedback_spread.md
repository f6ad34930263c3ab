# RF chain: shunt feedback could not hold the gain spread

## Failure

The first plan gave each common-source stage a poly feedback resistor with a loop gain near 3, so that the
loop would divide the swing of gm (1.44 times from -40 to 125 C at a fixed current) by about 4. The input stage
cannot have that loop gain. With a source conductance Gs at the gate, a shunt-feedback stage has a loop gain T
of at most Gin/Gs, and a matched input (Gin equal to Gs) keeps T below 1. T = 3 would need Gin of 3Gs, an S11
of -6 dB against the specification's -7 dB.

The deck `benches/blocks/rf_feedback_swing.sp` shows the gain swing with ideal transconductors: two tuned stages
with gm of 16 mS, gds of 1.3 mS, coil losses of 0.65 to 0.7 mS, feedback resistors of 2 and 1 kohm, a 2 mS load
and a matched input. Run it with `ngspice -b benches/blocks/rf_feedback_swing.sp`.

| gm | S21 |
|---|---|
| 13.3 mS | 14.03 dB |
| 16.0 mS | 16.40 dB |
| 19.2 mS | 18.68 dB |

That is 4.65 dB from temperature alone, against 4 dB for every corner and temperature.

## What was tried

A differential-evolution search over the sizing script's network model (run during design, not part of the
script) looked for two-stage designs at all nine points with a minimum S21 of 14 dB:

| Variant | Best spread |
|---|---|
| Shunt feedback, interstage coil small enough for a 1% current drift | 3.75 dB |
| Diode-connected nfet loads at the drains, same coil limit | 4.6 to 4.9 dB |
| Shunt feedback, 10 nH coils with the drop reproduced in the replica | 2.9 dB |

Diode loads lose because a small coil with a Q of 10 puts 3 to 4 mS of fixed loss at each drain, so a diode
big enough to set the gain takes most of the 6 mA and leaves stage gains near 1.

## Fix

The chain keeps shunt feedback on both stages and uses 9.8 nH drain coils. The drop that their metal puts on
stage 2's gate is reproduced in the replica (see rf_interstage_drop.md). The sizing script searches the complete
loaded network at the nine points, with the kit's resistor and capacitor corners, and picks a large first stage
with strong feedback (37 fingers, about 590 ohm) and a smaller second stage with light feedback (23 fingers, about
6.1 kohm). The first stage's low input resistance is matched by the series MIM and shunt coil, and part of the
swing of gm is taken up by the poly resistors, which move the same way as gm at the slow and fast corners
(high resistance with ss, low with ff) and rise 0.09%/K with temperature.

The block bench rf_chain, run through `signoff sim` at tt, slow and fast, each at -40, 27 and 125 C after a 27 C
trim to 6.0 mA:

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 16.69 dB | 15.51 dB | 14.39 dB |
| ss, 1.62 V, high R and C | 17.14 dB | 15.64 dB | 14.19 dB |
| ff, 1.98 V, low R and C | 16.03 dB | 15.17 dB | 14.27 dB |

The spread is 2.95 dB and the lowest S21 is 14.19 dB. S11 is -10.03 dB or better from 2.4 to 2.5 GHz, K is at
least 4.6 and |delta| at most 0.9973 (at 0.1 GHz, where both series MIMs block) from 0.1 to 10 GHz.

The spread rests partly on the corners pairing slow transistors with high-resistance poly. With the passives
crossed against the transistors (plain ngspice, the same bench), ss with low R and C reaches 13.61 dB at 125 C and
ff with high R and C 17.11 dB at -40 C, so the spread over all of these is 3.53 dB, inside the 4 dB limit but over
the 3 dB design target.
