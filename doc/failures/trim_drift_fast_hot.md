# Trimmed current drifts at fast and 125 C

The trimmed bench holds the code found at 27 C and 1.8 V and measures the chain at -40 and 125 C, still at 1.8 V
(row temperature_drift, within 1.5%). At fast and 125 C the chain current rose 1.52% (CI run of commit 34faebe),
while tt and slow stayed within 0.40%. Stage 1 rose 2.3% (3.86 to 3.95 mA) and stage 2 held at 2.17 mA.

## First reading of the cause

One replica was fed through the chain's mean gate drop, 43.6 ohm for 26 mV. Stage 1's gate sits above that mean
and stage 2's below it, so stage 1 ran above the replica's density and stage 2 below, and how far a fixed offset
moves a stage depends on gm/Id, which changes with temperature.

## Attempts

| Attempt | Change | Drift at -40 C | Drift at 125 C |
|---|---|---|---|
| 1 | ligain_gm split into one replica a stage (4 and 2 fingers under 40 and 20), each fed from vrep through its own met4 resistor (446 and 1598 um at w 0.4 um) for its stage's gate drop; ligain_rf as before | -0.18% | +1.76% |
| 2 | The new pick (30 and 30 fingers, replicas of 3 and 3), each met4 length found by operating points until every replica sits below the rail by its own stage's gate drop (321 and 797 um) | -0.31% | +1.92% |
| 3 | The DAC's 77 units from W 4 um, L 1 um to W 6 um, L 1.5 um, and every PMOS cascode of the DAC from L 0.35 um to 0.7 um at the same width; the chain as in attempt 2 | +0.01% | +0.60% |

All three are fast-corner runs of `signoff sim signoff/ligain.toml trimmed --corner fast --at temp=...` (attempt 1
on the working tree of 2026-12-22 before the new pick, attempts 2 and 3 after it, attempt 3 with the core as
extracted).

## Cause

The split removed the chain's own part of the drift, and what remains comes from the DAC. In attempt 1 at fast and
125 C the two replicas together carried 1.83% more current than at 27 C (0.6130 to 0.6242 mA, read from rcomp1
and rcomp2 in the bench's operating point), and each stage followed its own replica to within 0.1 mV of gate
drop. The DAC's own bench gives the same rise at code 16:

| Corner | 27 C | 125 C | Change |
|---|---|---|---|
| tt | 601.12 uA | 605.91 uA | +0.80% |
| slow | 596.53 uA | 596.72 uA | +0.03% |
| fast | 604.72 uA | 615.78 uA | +1.83% |

(`signoff sim signoff/ligain.toml loop_dac --corner C --at temp=T --samples 0`, working tree of 2026-12-22.) The
comparator's 20 uA copy (itest_ua) stays at 20.00 uA, so the NMOS side is not the source, and the rise lies in the
PMOS units and their reference. With an ideal replica feed (bench rf_chain, trimmed at 27 C) the chain alone
drifts by -0.16% and +0.12% at fast, +0.06% and -0.14% at tt, and +0.21% and -0.27% at slow.

Shaping the replicas' lift to cancel the DAC's drift was not tried, because it would move the cause into the
chain and leave the DAC's drift in every other use of its current.

## Fix in the DAC

In the DAC's reference branch the cascode (xmprc) has only the units' Vsg less their Vsd across it. At ff and
125 C that was 0.07 V against a vdsat of 0.26 V, so the cascode left saturation, and the reference units ran at
0.48 V of Vsd while the output units ran at 0.60 V. The L = 1 um units turned that difference into current (10.26 uA
in an output unit against 9.99 uA in the reference). A wider cascode-bias diode (xmpb at W 4 and 6 um) lowered the
units' Vsd and gave the reference cascode room, but code 16 still rose 1.21% and 1.27% from 27 to 125 C. The
reference cascode then sat at a far lower Vsd than the output cascodes, and at L = 0.35 um the drain-induced shift
of Vsg between them still held the two sets of units 44 mV apart.

Attempt 3 changes lengths only, so the array keeps its common-centroid plan. The units keep W/L 4 at L = 1.5 um,
which lowers their output conductance, and every cascode gets L = 0.7 um, which reduces the shift of Vsg with
Vsd. xmpb is unchanged. At ff, 1.8 V and 125 C the reference and output units now differ by 20 mV of Vsd. Code 16
in the DAC's own bench, at each corner's supply:

| Corner | 27 C | -40 C | 125 C | Change to -40 C | Change to 125 C |
|---|---|---|---|---|---|
| tt | 600.57 uA | 599.87 uA | 602.31 uA | -0.12% | +0.29% |
| slow | 598.20 uA | 597.62 uA | 598.58 uA | -0.10% | +0.06% |
| fast | 602.77 uA | 602.08 uA | 606.75 uA | -0.11% | +0.66% |

The step stays at 1.66% of the code-16 current, code 0 and code 31 at 441 and 750 uA at tt, and the supply
sensitivity at code 16 falls from 0.53 to 0.70% to 0.40 to 0.47%. At the slow corner the output cascodes keep
0.30 V of Vsd at code 31, where they had 0.17 V. The longer devices grow the drawn core from 55.2 x 198.1 um to
69.7 x 203.1 um (`make layout`), and `signoff run signoff/ligain_core.toml -j 1` still passes with no DRC error,
an LVS match and dac_lsb at 1.67%. These are runs of `signoff sim signoff/ligain.toml loop_dac --corner C --at
temp=T --samples 0` and of the layout script, working tree of 2026-12-22.

The whole circuit with the core as extracted, `signoff sim signoff/ligain.toml trimmed --corner C --at temp=T
--samples 0` (working tree of 2026-12-22), all at trim code 16:

| Corner | temp_drift_pct at -40 C | temp_drift_pct at 125 C | current_ma at 125 C | supply_drift_pct | s21_db at 125 C |
|---|---|---|---|---|---|
| tt | not run | -0.01% | 5.967 | 0.00% | 14.35 |
| slow | +0.11% | -0.16% | 5.956 | -0.29% | 14.10 |
| fast | +0.01% | +0.60% | 6.049 | +0.22% | 14.29 |

The row temperature_drift is met at every point that was run, with 0.9% of margin left at fast and 125 C.
