# Code switch check too tight at hot, low-supply crossings

The block bench logic_static shows that the trim code reaches the DAC pins in a DC operating point by hanging an nfet_01v8 switch (w 20, l 0.15) between two 50 ohm ports on c4 and on c3, with trim 10110. The crossings record held the open switch to an S21 of at least -3 dB. At 125 C and 1.62 V that switch gave -3.64 dB (fast) and -3.96 dB (slow), because its on-resistance rises to about 52 to 58 ohm, while the closed switch on c3 stayed below -83 dB.

The c4 pin is high at both crossings, so the logic works. The -3 dB target was set tighter than the switch's own on-resistance allows, and S21 of -6 dB (100 ohm) would still separate an open switch from a closed one by more than 75 dB. The target stays at -3 dB in the record of this run, and the next renewal of the crossings record should use -6 dB.
