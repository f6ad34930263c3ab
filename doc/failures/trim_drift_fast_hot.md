# Trimmed current drifts at fast and 125 C

The trimmed bench holds the code found at 27 C and 1.8 V and measures the chain at -40 and 125 C, still at 1.8 V (row temperature_drift). At fast and 125 C the chain current rose 1.52% against the 1.5% drift term of the current budget, while tt and slow stayed within 0.40% (CI run of commit 34faebe).

The cause is in the stages, not the DAC. Stage 1 rose 2.3% (3.86 to 3.95 mA) while stage 2 held at 2.17 mA. Stage 1's gate sits at the rail, and stage 2's gate sits below it by the interstage coil's metal drop. The 43.6 ohm of metal in the replica's feed reproduces only the mean of the two drops, so stage 1 runs above the replica's density and stage 2 below it. How far a fixed offset moves a stage's current depends on gm/Id, which changes with temperature, and at the fast corner the two errors no longer cancel.

No fix has been tried yet, and the row stands in signoff/pending. Giving each stage its own matched drop would remove the cause, for example a replica split in the ratio of the two stages, each half fed through its stage's drop.
