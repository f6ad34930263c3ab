# Layout: vss_rf joined to vss through the substrate

## Failure

With the gain row's tap strips moved to vss_rf and every other tap on vss, LVS of ligain_core failed with "the ports vss and vss_rf are shorted (that net is the substrate's)". Magic extracts one substrate node under the whole core, and every p tap joins it, so the two grounds became one net.

## Fix

The gain row and its two vss_rf tap strips are drawn under the kit's substrate marker (GDS 81/53, isosub in Magic's tech file). The marker ends halfway between the upper vss_rf strip and the resistor row, well clear of the p wells that Magic grows around the vss taps. The extracted core then holds vss and vss_rf as separate nets, with the bodies of xm1, xm2 and both replicas on vss_rf and every DAC and mirror device on vss.
