# Stability dip with 0.5 nH on each ground

With the gain stages moved to vss_rf, the stability case with 0.5 nH and 0.05 ohm on each ground pin gave K = 0.38 at slow (code 31, -40 C, 5.96 GHz), 0.78 at tt and 0.92 at fast, on the schematic. With one shared ground the same case gave 0.49 at slow on the schematic (0.86 on the drawn blocks). At 0.2 nH K stays at 1.56 or more.

Both stages return their current through vss_rf's one package inductance. Stage 2's current is about twice stage 1's and in antiphase with it, so the common inductance lifts stage 1's source against its gate. The gate then shows a negative resistance near 5 to 6 GHz, where |S11| reached 1.05 with 0.5 nH.

Four changes were tried on the slow deck at 0.5 nH (code 31, -40 C), by editing a copy of the run deck of `signoff sim signoff/ligain.toml stability_ground --corner slow --schematic`:

| Change | K | S21 at 2.45 GHz | S11 at 2.45 GHz |
|---|---|---|---|
| None | 0.38 | 15.9 dB | -14.3 dB |
| The rail decoupling returned to vss_rf | 0.14 | 14.8 dB | -10.7 dB |
| Each stage on its own ground pin | 1.27 | 20.4 dB | -2.1 dB |
| 10 ohm and 10 pF from vss_rf to vss | 0.88 | 18.0 dB | -22.0 dB |
| 200 ohm and 0.1 pF from g1 to vss_rf | 1.23 | 15.9 dB | -9.9 dB |

Separate stage grounds remove the coupling but also the degeneration that the sizing search tuned the input match with, so S11 falls apart. The cure is the last line, a series poly resistor and MIM from g1 to vss_rf in ligain_rfnet (xrdamp and xcdamp). Its 0.1 pF is a high impedance in the band and loads the gate above it. In the band it costs 0.4 to 0.5 dB of S21 at code 16 and 0.2 nH. With it the stability case reads K of at least 1.06 at every corner and both temperatures on the schematic, the lowest at fast, -40 C, code 31, near 4.7 GHz, a dip that neither a larger resistor nor a larger capacitor moves.
