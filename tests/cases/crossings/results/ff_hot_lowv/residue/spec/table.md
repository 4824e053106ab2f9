| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-band residue at 2 MHz | at most -20 | -38.121 | dB | ff_hot_lowv | -38.121 | -38.121 | met on the schematic |
| Low-band residue at 2 MHz, under mismatch | at most -20 | -31.042 | dB | ff_hot_lowv sample 2 | -40.396 | -31.042 | met on the schematic |
