# Fault F2 not caught by model_s21

## Failure

Fault F2 exchanges the input and output series MIMs in cells/ligain_rf.spice (tests/faults/mims_exchanged.patch), and it must fail model_s21, the model's lowest S21 after a 27 C trim from -40 to 125 C. The fault was chosen on the first circuit, where the output MIM was a 12.7 um square and the same exchange took the trimmed S21 at slow and 125 C to 10.34 dB. Since the output match was added (rf_output_match.md), the output MIM is a 23.5 um square and the input MIM a 19.6 um one, so the exchange changes each capacitance by only 1.44 times and both matches stay close to tune.

The model bench with the patch applied to a copy of the working tree (`signoff sim signoff/ligain.toml model --corner C`, working tree of 2026-12-22 on top of commit 1a2b87a) gave:

| Corner | model_s21 without the fault | model_s21 with F2 | model_error with F2 |
|---|---|---|---|
| tt | 14.23 dB (125 C) | 13.84 dB (125 C) | 0.07 dB |
| slow | 13.99 dB (125 C) | 13.71 dB (125 C) | 0.03 dB |
| fast | 14.18 dB (125 C) | 13.68 dB (125 C) | 0.11 dB |

The fault moves the model's figure by 0.3 to 0.5 dB, and the model still follows the transistors within 0.11 dB, but the figure stays above the 12 dB limit at every corner. Catching it would need a design with less gain margin, which is not an option.

## Other slips tried

Three other single slips in ligain_rf were run the same way at slow, where the margin is smallest:

| Slip | model_s21 at slow |
|---|---|
| Feedback resistors of the two stages exchanged (19.3 and 14.8 um of poly) | 13.77 dB |
| Input coil exchanged with stage 1's drain coil (7.65 and 9 nH) | 13.34 dB |
| The two drain coils exchanged (9 and 5.45 nH) | 11.03 dB, trim code 12 |

## Outcome

F2 stays in signoff/ligain.toml as it was planned, and its miss stands in signoff/pending with the figures above. The drain coils exchanged is a second model fault (tests/faults/drain_coils_exchanged.patch, fault drain_coils_exchanged), which detunes both tanks and fails model_s21 at slow. It is the fault that shows a circuit slip moving a figure of the model past its limit.

## Caught after the resize for the package ground

The sizing search with the package ground and the crossed passives made the input MIM an 18 um square and the output MIM a 41.2 um one, 5.2 times apart in area. With them exchanged, the model's lowest S21 after trim falls to 10.55 dB at tt, 10.05 dB at slow and 9.72 dB at fast on the model bench before it fitted its timing (commit 43c3aad), and to 9.72 dB at tt, 10.02 dB at slow and 9.09 dB at fast on the bench that fits it (commit 467de06), below 12 dB at every corner in both, with the patch applied to a copy. The resize was made for the ground, not for the fault.

The same resize brought the two drain coils to 9.85 and 7.0 nH, 1.4 times apart. With them exchanged the model's lowest S21 after trim falls only to 14.28 dB at tt, 13.60 dB at slow and 14.72 dB at fast, so that second fault is no longer caught by model_s21 (CI run of commit dd74746). It stays in the configuration and stands in signoff/pending.

## Missed again after the resize for the drawn network

The chain sized again on the network as drawn, with a MIM from stage 1's drain to vss_rf, made the input MIM an 18.4 um square and the output MIM a 22.7 um one (1.52 times apart in area), and the drain coils 8.7 and 5.0 nH. The model bench with each slip applied to a copy of the working tree (`signoff sim signoff/ligain.toml model --corner tt,slow,fast -j 3`, working tree of 2026-12-23 on top of commit ecd1189, every drawn block extracted) gave the model's lowest S21 after trim:

| Slip | tt | slow | fast |
|---|---|---|---|
| None (`make model-params` on the same tree) | 16.33 dB | 15.49 dB | 16.81 dB |
| F2: the input and output series MIMs exchanged | 15.39 dB | 14.83 dB | 15.55 dB |
| The two drain coils exchanged | 14.08 dB | 13.12 dB | 15.02 dB |
| The two feedback resistors exchanged (52.1 and 15.5 um of poly) | 15.30 dB | 14.81 dB | no figure: the bench's load fit did not converge |

Each slip moves the model's figure, by 0.7 to 2.4 dB, and the model follows the transistors within 0.13 dB with each, but none takes it below the 12 dB of model_s21: the new pick has 3.5 dB of margin at slow, where the previous one had 1.1 dB. A crash of the fit is no catch, so the third slip was not added as a fault. F2 and the drain coils' fault stay in the configuration as listed misses in signoff/pending; the design is not made weaker to catch them.
