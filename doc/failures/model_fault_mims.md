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
