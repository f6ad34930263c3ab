# Model: comparator offset sweep in the block deck

## Failure

The first version of the model bench's timing runs swept the comparator's input difference (-4 to 4 mV in 10 uV steps) in the same ngspice process as the bias loop and chain, with the comparator alone beside the analog top level. Each of the 801 points of that DC sweep started dynamic gmin stepping, because a sweep solves the whole deck and the analog top level did not converge from the previous point within the DC iteration limit. The sweep took 312 s at tt and the bench 6.5 minutes, where the whole bench had taken 40 s.

## Fix

The comparator runs alone in a second, small ngspice process, as in the cmp_offset and cmp_speed benches, with its inputs at the rail's level that the first process prints. The comparator also takes gmin stepping at every point of a DC sweep, so a coarse sweep in 100 uV steps finds its threshold and a sweep of 300 uV in 3 uV steps around it reads the offset, within 0.1 uV of a full sweep in 10 uV steps. The offset sweeps and the decision transient take about 4 s there. The rail's MSB step stays in the first process, on the analog top level with the extracted core, as a transient of 1.45 us with a 2 ns step limit, which gives the same settling times as a 0.5 ns limit within 0.1 ns. The model bench now takes about 58 s at tt.
