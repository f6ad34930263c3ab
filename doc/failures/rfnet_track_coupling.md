# RF network tracks side by side

The first drawing of ligain_rfnet placed the MIM plates largest first and ran one m2 track a net, each over the whole span of its terminals, in a single stack 0.6 um apart. The d2 and g1 tracks then ran side by side for about 150 um. The extraction put 5.5 fF from d2 to g1 and 8.6 fF from d1 to g1, a reverse path around both stages, and the block bench rf_chain at tt read a Rollett K of 0.83 where the schematic gives 1.79, and S11 of -11.4 dB instead of -13.0 dB.

The plates now sit in signal order (xcin, xct1, xct2, xcout, then the gate filter's plate), each snake resistor sits over the plates of its two nets, and the tracks are packed into lanes so that two nets share a lane where their spans do not overlap. Each net then stays within a few plates. d2 to g1 fell below 1 fF and d1 to g1 to 2.4 fF, and rf_chain at tt reads K of 1.82 and S11 of -11.8 dB.
