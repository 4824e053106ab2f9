| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-band THD at 5 MHz | at most -34 |  | dBc |  |  |  | not measured |
