# Supply current with enable low at fast

The failure-mode bench took the supply current with enable low from a 2 us transient, with test_en low and the clock stopped. The project's own row held it below 1 uA at tt, where it is 0.047 uA, and slow gives 0.0005 uA. At fast (ff, 1.98 V, 125 C) it was 64.9 uA, and the branch that carried it was not known.

## Cause

A run of the same case at fast with a 0 V source in every block's supply pin and the device currents saved (schematic, 63.8 uA in all) splits the current as follows.

| Path | Current at fast |
|---|---|
| Pass device, gate at vdd, into the rail and through both stages | 60.9 uA |
| DAC, mostly the five code-bit inverters (0.37 uA each) and the fixed part's cascode | 2.8 uA |
| Comparator | 0.13 uA |
| Logic | 0.04 uA |
| Error amplifier | 0.004 uA |

No bias branch is left on. The pass gate sits at vdd to within microvolts, so the pass device is off, and its 60.9 uA is the subthreshold leakage of 1000 um of pfet_01v8 at L = 0.15 um with 1.47 V across it, about 61 nA/um. The rail is not driven while off. It settles where that leakage equals the subthreshold current of the two stages and replicas, whose gates and drains both sit on the rail: 0.51 V at fast, 0.33 V at tt and 0.31 V at slow.

The kit's L = 0.15 um bin is the cause. The same 1000 um alone, at ff and 125 C with 1.47 V across, leaks as follows, against the current that it passes at ss, -40 C and 1.62 V with its gate at 0.49 V and 0.37 V across (the operating point at code 31).

| Pass device, 1000 um | Leakage at fast | Current at slow |
|---|---|---|
| pfet_01v8, L 0.15 um (as drawn) | 61 uA | 7.57 mA |
| pfet_01v8, L 0.16 um | 13 uA | 6.25 mA |
| pfet_01v8, L 0.17 um | 3.1 uA | 5.37 mA |
| pfet_01v8, L 0.18 um | 0.60 uA | 4.14 mA |
| pfet_01v8_hvt, L 0.15 um | 0.063 uA | 1.67 mA |

A longer device must be wider by the ratio of the last column to keep the gate's headroom at slow. The pass device is now twelve 100 um cells at L = 0.17 um (1200 um), whose gate sits at 0.47 V at slow and code 31 (startup bench). The extra gate capacitance and transconductance raised the rail loop's crossover to 10.4 to 11.5 MHz at the cold crossing with high supply, above the plan's 3 to 10 MHz, so the amplifier's Miller MIM grew from 4.2 to 5.0 pF, which gives 4.8 to 9.4 MHz and at least 79.7 deg over the corners and crossings (block bench loop_ac). L = 0.18 um at 1800 um was tried too and left 4.4 uA in all, because the DAC's inverters then dominate, for half again the gate capacitance.

## Fix

The idle bench (benches/idle.py) holds the current at every corner. The row idle_current keeps its 1 uA at tt and slow, and idle_leakage holds every corner to 15 uA. With the longer pass device the supply current with enable low is 7.6 uA at fast, 0.004 uA at tt and 0.0005 uA at slow (idle bench, extracted core), so a bias branch of 20 uA left on fails the row at every corner. While off, the rail sits at 0.18 V at tt, 0.31 V at slow and 0.36 V at fast, where the pass device's leakage equals the subthreshold current of the stages and replicas.
