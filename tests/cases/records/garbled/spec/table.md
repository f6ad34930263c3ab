| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Chain supply current after trim | at least 5.64 | 5.9 | mA |
