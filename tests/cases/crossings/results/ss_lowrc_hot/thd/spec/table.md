| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-band THD at 5 MHz | at most -34 | -35.125 | dBc | ss_lowrc_hot | -35.125 | -35.125 | met on the schematic |
