# Stability dip with 0.5 nH on each ground

## The dip and the first cure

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

The last line, a poly resistor and MIM from g1 to vss_rf, was the first cure. It cost 0.4 to 0.5 dB of S21 in the band, and its resistor on the input gate raised the estimated noise figure from 3.78 to 4.34 dB at tt: worst S21 after trim fell from 13.96 to 13.10 dB (CI run of commit 3cefbe0).

## The cure in the sizing search

The sizing search now holds the network as drawn (both package grounds, the stages' shared vss_rf pin, the gate filter, the tank capacitors returned to the rail, the poly bodies) and K with 0.5 nH on each ground among its constraints. Its attempts, each a whole `make sizing` and then the whole circuit with every drawn block extracted:

1. The search's own default, each stage on its own ground pin and no damper: the transistor check gave S21 of 14.80 dB at worst, a spread of 4.45 dB, and K of 0.98 at 0.2 nH and 0.47 at 0.5 nH. Separate pins do not cure the dip once the matches are retuned around them: each stage's own inductance still degenerates it, and the gate filter and bodies return to stage 1's pin. Rejected.
2. One shared pin, no damper, S21 target 14 dB: check 14.76 dB at worst, spread 3.53 dB, NF 3.11 dB.
3. One shared pin, no damper, S21 target 15.5 dB, K at 0.5 nH checked at the trimmed 6 mA only (commit 32d3491): check 15.54 to 19.05 dB, spread 3.51 dB, K at 0.5 nH at least 1.13. In the whole circuit at tt, S21 after trim 16.08 to 18.53 dB, NF 3.04 dB, K 1.82, but stability_ground failed: K 0.958 at tt, -40 C and code 31, near 4 GHz, and 0.935 at slow. The bench runs codes 0, 16 and 31, and code 31 carries 1.25 times the trimmed current, where the dip is deepest (code 16 read 1.09, code 0 1.33).
4. The same, with K at 0.5 nH taken at code 31's density (a second two-port sweep at 62.4 uA/um): the search reached K of 1.00 in its model against a target of 1.25, and the check 1.06 at ff with high passives, -40 C. The whole circuit still read 0.966 at tt, 0.936 at slow and 0.967 at fast (-40 C, code 31, 4.22 GHz).

Three differences between the check and the part were found by editing copies of the tt run deck of attempt 4, each change alone:

| Change to the whole circuit's deck (tt, -40 C, code 31) | K |
|---|---|
| None | 0.966 |
| The rail shorted to vss_rf by 1 nF | 1.77 |
| vss's inductance at 0.2 nH, vss_rf's at 0.5 nH | 0.971 |
| vss_rf's inductance at 0.2 nH, vss's at 0.5 nH | 1.69 |
| The core as its schematic in place of its extraction | 0.917 |
| The RF network as its schematic | 0.963 |
| 100 ohm and 0.15 pF from d1 to vss_rf | 1.18 |
| 100 ohm and 0.1 pF from d1 to the rail | 0.97 |
| 100 ohm and 0.1 pF from d2 to vss_rf | 0.74 |

| Change to the check's deck of the same pick (tt, -40 C, code 31) | K |
|---|---|
| The check as it was | 1.152 |
| 40 points a decade in place of 10 | 1.122 |
| The rail's stand-in without its bond wire | 1.064 |
| The cells as written (no 20 fF of wiring a node, no poly bodies) | 0.959 |

- The check and the search sampled K at 10 points a decade, and the dip at 4.22 GHz fell between 3.98 and 5.01 GHz. Both now take 40 points a decade, as the stability benches do.
- The rail's stand-in in the check and the search had a bond wire of 1 nH from an ideal source, an RF path to ground that the part does not have: the pass device holds the rail at DC only. The stand-in is now the sense network's 25 ohm into pass_out's capacitance (1 pF, estimated), with the rail held at DC through an inductor that is open at RF.
- The check counts 20 fF of wiring and the poly bodies on each RF node, which hold K up by about 0.09 at this point. The extraction's own wiring on those nodes is not the 20 fF to vss_rf that the check assumes, and the split of that budget belongs to the drawing of the top level (design review E4).

The dip lives in vss_rf's inductance, and a load on d1 to vss_rf damps it where one on g1's side or d2's does not.

5. The search given a series poly and MIM from d1 to vss_rf, its resistance and capacitance free: it drove the resistance to its lower bound (0.7 um of poly, about 35 ohm, drawn at 1 um, which failed LVS) and the MIM to 0.15 pF. The whole circuit read K at 0.5 nH of 1.23 at tt, 1.27 at slow and 1.17 at fast, S21 after trim 16.49 to 18.92 dB at tt and NF 3.28 dB. The same deck with the resistor shorted read 1.18 at tt, and S21 0.15 dB higher.
6. The search given a plain MIM from d1 to vss_rf, part of stage 1's tank capacitance returned to the RF ground in place of the rail: the pick (xcshunt, 9.6 um), with the source metal at the core's drawn 0.091 ohm for each stage. The check reads S21 of 15.79 to 19.24 dB, a spread of 3.45 dB and K at 0.5 nH and code 31 of at least 1.22 (ff with high passives, -40 C), NF 3.23 dB. The whole circuit reads K at 0.5 nH of at least 1.10 at tt, 1.12 at slow and 1.05 at fast (-40 C, code 31), NF 3.24 dB at tt and supply ripple at rfout -39.6 dB at tt (`signoff sim signoff/ligain.toml BENCH --corner CORNER` on the working tree before its commit, and the same K, NF and ripple in the CI run of commit 08fe658, whose worst S21 after trim is 15.59 dB at slow and 125 C).

The MIM on d1 stands, with no resistor on the input gate.
