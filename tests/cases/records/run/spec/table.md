| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chain supply current after trim, fixed-seed mismatch samples (transistors) | at least 5.64, at most 6.36 | 5.9 | mA | tt sample 1 | 5.9 | 6.1 | met on the schematic |
| Rollett \|delta\| from 0.1 to 10 GHz, highest (locked row delta) | at most 1 | 0.99867 |  | ss_hot_low_rc | 0.99842 | 0.99867 | met on the schematic |
