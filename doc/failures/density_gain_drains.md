# Current density: the gain drains' m1 drops

## Failure

Each drain region of the gain row reaches its m2 track through an m1 drop 0.26 um wide, which carries 0.272 mA at 125 C. At code 31 and the fast corner stage 1's drain regions carry 0.269 mA (ratio 0.99) and the stage-1 replica's single drain region 0.275 mA (ratio 1.01). Widening the drain diffusion for a wider strap would add junction capacitance on d1 and d2.

## Fix

The gain row's drain straps and drops are 0.32 um wide on the same 0.28 um regions, the most that keeps 0.14 um of m1 from the two-column source straps beside them. The ratios fall to 0.80 and 0.82.
