| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled | at most 4 | 3.25 | mA | ss_lowrc_hot | 3.25 | 3.25 | met on the schematic |
