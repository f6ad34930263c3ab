# Search with iref open ends on a valid code at fast

With iref open in test mode, the search must end on code 0 or 31, which the tester rejects. The failure-mode bench met that at tt and slow (code 31, chain 43 nA and 0.26 nA, rail 0.33 and 0.31 V). At fast (ff, 1.98 V, 125 C) the search ended with done high on code 16, the nominal code, with 62 uA in the chain, 99 uA from the supply and the rail at 0.51 V. A tester would accept that part.

Without the reference, the comparator and its reference branch run on leakage alone, and at 125 C on fast transistors that leakage is large enough to make the comparator switch, but not in a way that follows the sense drop. The search kept the MSB and then cleared every lower bit. The chain stays at a safe current, so case L10 holds. Case R7 does not hold at fast.

The search needs a defined answer when the reference is missing, one that only a biased comparator can overcome.

## Fix

ligain_cmp now has a weak keeper on its second-stage output, four pfet_01v8 of w 0.42 um and l 8 um in series with their gates on vss. It sources under 1 uA into o2, which the biased second stage overrides with its 20 uA, so that an unbiased comparator reads low (chain current below the trip point) on every bit and the search keeps every bit. With iref open at fast the search then ended on code 31 with done high, 62 uA in the chain and the rail at 0.51 V (`signoff sim signoff/ligain.toml failure_modes --corner fast`, working tree of 2026-12-22). The keeper moved the comparator's systematic offset at tt from -0.067 mV to +0.092 mV (block bench cmp_offset), about 0.1% of the 150 mV sense drop, and left its decision time at 78 to 90 ns (cmp_speed).
