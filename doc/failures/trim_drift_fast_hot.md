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

Both are fast-corner runs of `signoff sim signoff/ligain.toml trimmed --corner fast --at temp=...` (attempt 1 on the
working tree of 2026-12-22 before the new pick, attempt 2 after it).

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

The row stays in signoff/pending. It needs the DAC's output to hold within about 1.3% from 27 to 125 C at the
fast corner. Shaping the replicas' lift to cancel the DAC's drift was not tried, because it would move the cause
into the chain and leave the DAC's drift in every other use of its current.
