# RF chain: output port unmatched and gain peak below the band

## Failure

A Touchstone export of the whole circuit at code 16 (commit b956582) gave S22 of -2.1 to -4.6 dB from 2.4 to
2.5 GHz at the three corners, an output impedance of 195 to 287 ohm, and S21 peaking at 2.0 to 2.29 GHz. The
sizing search scored S21 at 2.45 GHz and S11 only. Nothing held the output to 50 ohm or the gain's peak to the band,
so the search chose a small series output MIM (12.7 um) that left stage 2's drain lightly loaded and tuned low.

## Fix

The search now scores the loaded network at every point on a 25 MHz grid from 2.0 to 2.9 GHz. S22 is held below
-12 dB over the band, and the frequency of the S21 peak within 50 MHz of 2.45 GHz at every point. Stage 2's drain
coil and tank MIM form the shunt arm of the output match and the series output MIM its other arm. The passive
probes of the sweep cover the same grid.

The pick (`make sizing`, working tree of 2026-12-22) moved to 30 and 30 fingers, a 5.45 nH drain coil with a 7 um
tank MIM on stage 2, and a 23.5 um series output MIM. The trimmed bench on the same tree
(`signoff sim signoff/ligain.toml trimmed --corner C --at temp=-40,27,125`):

| Corner | S21 at -40, 27, 125 C | S11, worst | S22, worst |
|---|---|---|---|
| tt | 16.71, 15.48, 14.38 dB | -11.56 dB | -15.16 dB |
| fast | 15.80, 14.99, 14.32 dB | -12.83 dB | -20.07 dB |
| slow | 17.41, 15.75, 14.11 dB | -10.36 dB | -12.51 dB |

The price is a wider gain spread, 3.31 dB over the nine points (14.11 to 17.41 dB) against 2.9 dB for the unmatched
pick. Searches with a stronger weight on the spread, a lower gain target, a looser S22 target, 40 and 20 fingers,
or a wider met5 line in the coils all stayed between 3.19 and 3.48 dB. The gain peak also moves with temperature,
from 2.375 GHz at -40 C to 2.525 GHz at 125 C, so it leaves the band at both ends of the temperature range although
it sits at 2.45 GHz at 27 C.
