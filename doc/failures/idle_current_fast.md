# Supply current with enable low at fast

The failure-mode bench takes the supply current with enable low from a 2 us transient, with test_en low and the clock stopped. The project's own row holds it below 1 uA at tt, where it is 0.047 uA, and slow gives 0.0005 uA. At fast (ff, 1.98 V, 125 C) it is 64.9 uA.

The specification sets no limit on this current, and the bench saves only the supply current, so the branch that carries it was not identified in this run. The likely source is subthreshold leakage of the largest devices, mainly the 1000 um pass device with its gate at vdd and the logic's kit cells, which grows steeply with temperature on fast transistors. A run that saves the pass device's drain current would tell whether a branch is left on instead. The row stays at tt, and the failure-mode record shows the figure at fast.
