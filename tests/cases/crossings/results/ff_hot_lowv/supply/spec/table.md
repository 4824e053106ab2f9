| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled | at most 4 | 4.9293 | mA | ff_hot_lowv | 4.9293 | 4.9293 | missed on the schematic |
