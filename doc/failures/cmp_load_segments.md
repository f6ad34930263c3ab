# Comparator loads in short bars

The first drawing of ligain_cmp split each 800 um poly load into eight 100 um bars in series, ABBA across a bank of sixteen. Extracted, each join between two bars became a node with its own wiring capacitance, 14 such nodes in all, which turn each load into an RC line with time constants near 50 ps. Every decision of the comparator then forced the simulator into picosecond steps, and a whole-circuit search took 128 s instead of 64 s with the comparator on the schematic (search deck of trimmed at tt, one ngspice process, reltol 1e-3). With every other block extracted, CI took 41 minutes (commit a8a622c).

Each load is now four bars of 200 um, ABBA across a bank of eight between dummy bars, so the two loads still share one centre. The same search takes 62 s, and the block grows from 173 to 269 um in height. The offset sigma over 40 samples reads 0.41 mV against 0.5 mV.
