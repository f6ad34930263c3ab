# Code switch check too tight at hot, low-supply crossings

The block bench logic_static shows that the trim code reaches the DAC pins in a DC operating point by hanging an nfet_01v8 switch (w 20, l 0.15) between two 50 ohm ports on c4 and on c3, with trim 10110. The crossings record held the open switch to an S21 of at least -3 dB. At 125 C and 1.62 V that switch gave -3.64 dB (fast) and -3.96 dB (slow), because its on-resistance rises to about 52 to 58 ohm, while the closed switch on c3 stayed below -83 dB.

The c4 pin is high at both crossings, so the logic works, and the closed switch on c3 stays more than 75 dB below the open one. The miss lies in the probe, whose nfet switch loses gate drive at 1.62 V and 125 C. The -3 dB target stays as it was set, and the miss stays listed in signoff/pending until the probe is given more drive (a wider or low-Vt switch) and the record is renewed.
