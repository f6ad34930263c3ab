# RF chain: interstage coil drop moved the chain current with temperature

## Failure

The first inductor model put 0.1 ohm per nH in series and the rest of the Q = 10 loss in a parallel resistor,
where it carries no DC. A real spiral's loss at 2.45 GHz is mostly its metal. ligain_ind now has about 1 ohm per
nH of metal in series, with the temperature coefficients of the kit's thick top metal (tc1 = 3.5e-3, tc2 =
-7.5e-7 for res_generic_m5 in models_resistors.spice), and a parallel resistor that brings the total Q to 10 at
2.45 GHz and 27 C.

With that model, stage 1's 3.8 mA through the 9.8 nH interstage coil puts stage 2's gate 36 mV below the rail at
27 C, and stage 1's gate sits 20 mV below it through its feedback resistor. The trim corrects the chain current at
27 C, but the metal's resistance rises 34% by 125 C and falls 24% by -40 C. The bench rf_chain with the replica's
series metal removed (plain ngspice, trim at 27 C to 6.0 mA):

| Corner | Drift at -40 C | Drift at 125 C | Replica feed for 6.0 mA |
|---|---|---|---|
| tt | +2.26% | -2.80% | 0.728 mA |
| ss, high R and C | +1.98% | -2.45% | 0.715 mA |
| ff, low R and C | +2.62% | -3.06% | 0.742 mA |

The drift budget for this item is 1.5%, and the untrimmed current sat 18 to 19% low, which the trim range would
have had to absorb.

## Fix

The replica in ligain_gm is fed through 43.6 ohm of met4 (rcomp), so the rail sits above the replica's Vgs by the
chain's width-weighted mean gate drop, 26 mV at 27 C. Its temperature coefficients are the kit's met4 values
(tc1 = 3.424e-3, tc2 = -7.739e-7), close to the coils', so the lift follows the drop over temperature. The sizing
script computes the value from the coils' DC resistance, the gate-bias filter, the feedback resistors and the
stage currents, and writes it to the pick.

The same bench with rcomp in place:

| Corner | Drift at -40 C | Drift at 125 C | Replica feed for 6.0 mA |
|---|---|---|---|
| tt | +0.11% | -0.18% | 0.609 mA |
| ss, high R and C | +0.16% | -0.21% | 0.605 mA |
| ff, low R and C | +0.07% | -0.13% | 0.613 mA |

The single rcomp reproduced only the chain's mean drop, and was an ideal resistor with met4's coefficients. It is
now one replica a stage, each fed through its own kit met4 resistor (sky130_fd_pr__res_generic_m4, w 0.4 um) that
reproduces its own stage's gate drop, and the coils' series metal is the kit's met5 card, so lift and drop follow
the same resistor corner (the note "Trimmed current drifts at fast and 125 C" has the figures). Both met4 resistors
must be drawn with the met4 resistor marker, so that extraction keeps them. A capacitance-only extraction of a
plain met4 wire shorts them, and the drift above returns.
