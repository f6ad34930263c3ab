# RF chain: output current on the rail spoiled the input match

## Failure

The first sized chain returned its tank MIMs to vss and fed the input coil straight from the rail. The rail is an
AC ground only through the 100 pF decoupling (0.65 ohm at 2.45 GHz) and the 1 nH bond wire. The output coil's
circulating current and the output stage's drain current flowed through that impedance, and the rail voltage fed
back into the gate through the input coil. Compared with an ideal rail, the same design lost most of its match:

| Case | S11 at tt, 27 C | S11 at ff, -40 C |
|---|---|---|
| Ideal rail | -19.8 dB | -9.3 dB |
| Rail with bond wire and 100 pF | -10.3 dB | -5.2 dB |
| Gate bias filtered, tank MIMs returned to the rail | -14.1 dB | -7.3 dB |

## Fix

The input coil is fed from the rail through a poly and MIM filter (2 kohm and 10 pF in the comparison above,
about 735 ohm and 10 pF in the picked design). The gate draws no
current, so the filter drops nothing at DC. Each drain's tank MIM is returned to the rail, so the circulating
current stays between the coil and its capacitor. The sizing script's network model holds the rail stand-in of
the block bench (bond wire, 0.2 ohm and 100 pF of MIM), so the search sees this coupling, and the model agrees
with ngspice within 0.2 dB.
