# S21 spread above the 3 dB aim

## Aim

The resize on the drawn network aimed at a spread of S21 after trim of at most 3 dB over every corner and temperature,
inside the specification's 4 dB.

## Attempts

Each line is a whole `make sizing`, judged by its transistor check at the nine corner and temperature points and the
two crossings of passives against transistors (the search's cost weighs a dB of spread once and a dB of S21 under its
target three times):

| Pick | Check: S21 | Spread |
|---|---|---|
| One vss_rf pin, no damper, S21 target 14 dB | 14.76 dB at worst | 3.53 dB |
| The same, S21 target 15.5 dB, K at 0.5 nH at 6 mA (commit 32d3491) | 15.54 to 19.05 dB | 3.51 dB |
| The same, K target of 1.5 at 0.5 nH (not adopted) | 15.70 dB at worst | 3.83 dB |
| K at 0.5 nH at code 31's density | 15.42 to 19.02 dB | 3.60 dB |
| Series poly and MIM from d1 to vss_rf | 16.06 to 19.51 dB | 3.52 dB |
| MIM from d1 to vss_rf, the drawn source metal (commit d50aad3) | 15.79 to 19.24 dB | 3.45 dB |

The crossings record on commit d50aad3 reads the whole circuit, every drawn block extracted, from 15.61 to 19.22 dB
over the four crossings at -40, 27 and 125 C, a spread of 3.61 dB (doc/crossings.md).

## Cause

Most of the spread is temperature at a fixed current. The chain is trimmed to 6.0 mA and held there from -40 to
125 C, and at a fixed current the stages' gm falls with the carriers' mobility: at tt alone the check reads 18.87 dB
at -40 C and 16.49 dB at 125 C, 2.4 dB apart. Process and the passives' corners add about 1 dB. Flattening the
temperature slope would take a chain current that rises by about a third from -40 to 125 C, which the current rows
(5.64 to 6.36 mA at every temperature) do not allow; a gain that falls with temperature in the network would need a
loss that rises with it in the band, which costs the worst-case S21 that the same search must hold.

## Outcome

The spread stays within the specification's 4 dB and above the 3 dB aim. It is no row of the specification, so it is
not listed in signoff/pending; the goal s21_spread_db of signoff/ligain.toml prints it in every CI run.
