| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up from pd release | at most 1000 | 251.73 | ns | ff_hot_lowv | 251.73 | 251.73 | met on the schematic |
| Wake-up as above, stretch | at most 300 | 251.73 | ns | ff_hot_lowv | 251.73 | 251.73 | met on the schematic (stretch) |
