| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up from pd release | at most 1000 | 1204.5 | ns | ss_lowrc_hot | 1204.5 | 1204.5 | missed on the schematic |
| Wake-up as above, stretch | at most 300 | 1204.5 | ns | ss_lowrc_hot | 1204.5 | 1204.5 | missed on the schematic (stretch) |
