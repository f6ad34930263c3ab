# S21 spread over the crossings

The specification holds S21 after trim within a 4 dB spread, and the locked rows judge it at tt, slow and fast, each at -40, 27 and 125 C. The block bench rf_chain at the four crossings gave 13.20 dB at slow transistors, 125 C and the low resistor and capacitor corner, and 17.64 dB at fast transistors, -40 C and the high corner. That is a spread of 4.43 dB, while every crossing keeps S21 above the 12 dB floor.

The cause is the one described in the note "RF chain: shunt feedback could not hold the gain spread". Part of the swing of gm is taken up by the poly feedback resistors, which follow the transistors at the locked corners (high resistance with slow transistors) and work against them when the passives are crossed. With the chain of that note the crossed corners gave 3.53 dB. The chain has been retuned since (input and interstage coils, feedback resistors and the output match), and the crossings now exceed the limit.

Nothing in the chain was changed for this record. The sizing script could add the two crossed corners to the nine points that it searches, and the case can be held by a row of the project's own on rf_chain (S21 at each crossing, with a spread goal) in a configuration with the two crossed corners.
