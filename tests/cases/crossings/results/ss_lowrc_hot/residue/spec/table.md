| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-band residue at 2 MHz | at most -20 | -35.5 | dB | ss_lowrc_hot | -35.5 | -35.5 | met on the schematic |
| Low-band residue at 2 MHz, under mismatch | at most -20 | -29.875 | dB | ss_lowrc_hot sample 3 | -34.75 | -29.875 | met on the schematic |
