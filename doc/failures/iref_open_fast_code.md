# Search with iref open ends on a valid code at fast

With iref open in test mode, the search must end on code 0 or 31, which the tester rejects. The failure-mode bench met that at tt and slow (code 31, chain 43 nA and 0.26 nA, rail 0.33 and 0.31 V). At fast (ff, 1.98 V, 125 C) the search ended with done high on code 16, the nominal code, with 62 uA in the chain, 99 uA from the supply and the rail at 0.51 V. A tester would accept that part.

Without the reference, the comparator and its reference branch run on leakage alone, and at 125 C on fast transistors that leakage is large enough to make the comparator switch, but not in a way that follows the sense drop. The search kept the MSB and then cleared every lower bit. The chain stays at a safe current, so case L10 holds. Case R7 does not hold at fast.

No fix was tried here, because the comparator and the logic belong to other cells. The search needs a defined answer when the reference is missing, for example a weak pull-up on the comparator output that only a biased comparator can overcome, so that every bit is cleared and the search ends on code 0, or a detector on nbias that forces the same. The case is held at tt by the row iref_open_rejected, and the failure-mode record shows it at fast.
