# Crossed corners

Each run is `signoff sim signoff/crossed.toml BENCH --corner CORNER` in its own folder. A row that holds at named corners alone is still judged at each crossing, and the table says where it holds.

| Corner | Process | Supply (V) | Temperature (C) | Res and cap |
| --- | --- | --- | --- | --- |
| ff_hot_lowv | ff | 1.62 | 85 | low |
| ss_lowrc_hot | ss | 1.62 | 85 | low |

| Corner | Bench | Figure | Value | Unit | Row | Limit | Row holds at | Netlist | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff_hot_lowv | residue | residue_db | -38.1207 | dB | residue | at most -20 | every corner | schematic | met on the schematic |
| ff_hot_lowv | residue | residue_db | -31.042 (worst of 3) | dB | residue_mismatch | at most -20 | every corner | schematic | met on the schematic |
| ff_hot_lowv | wakeup | t_wake_ns | 251.733 | ns | wakeup | at most 1000 | every corner | schematic | met on the schematic |
| ff_hot_lowv | wakeup | t_wake_ns | 251.733 | ns | wakeup_fast | at most 300 | every corner | schematic | met on the schematic (stretch) |
| ff_hot_lowv | supply | idd_ma | 4.92929 | mA | supply_current | at most 4 | tt | schematic | missed on the schematic |
| ff_hot_lowv | thd | thd_dbc |  | dBc | thd | at most -34 | every corner |  | failed: not measured (1 of 1 runs gave no value: at ff_hot_lowv, the command of bench thd exited with 1: thd: ngspice failed (exit 1); see run.log) |
| ff_hot_lowv | headroom |  |  |  |  |  |  |  | failed: no results; signoff sim said 'SIGNOFF ERROR: there is no bench headroom; there are: residue, wakeup, supply, thd' (see results/ff_hot_lowv/headroom.out) |
| ss_lowrc_hot | residue | residue_db | -35.5 | dB | residue | at most -20 | every corner | schematic | met on the schematic |
| ss_lowrc_hot | residue | residue_db | -29.875 (worst of 3) | dB | residue_mismatch | at most -20 | every corner | schematic | met on the schematic |
| ss_lowrc_hot | wakeup | t_wake_ns | 1204.5 | ns | wakeup | at most 1000 | every corner | schematic | missed on the schematic |
| ss_lowrc_hot | wakeup | t_wake_ns | 1204.5 | ns | wakeup_fast | at most 300 | every corner | schematic | missed on the schematic (stretch) |
| ss_lowrc_hot | supply | idd_ma | 3.25 | mA | supply_current | at most 4 | tt | schematic | met on the schematic |
| ss_lowrc_hot | thd | thd_dbc | -35.125 | dBc | thd | at most -34 | every corner | schematic | met on the schematic |
| ss_lowrc_hot | headroom |  |  |  |  |  |  |  | failed: no results; signoff sim said 'SIGNOFF ERROR: there is no bench headroom; there are: residue, wakeup, supply, thd' (see results/ss_lowrc_hot/headroom.out) |

8 met, 3 missed (1 on rows that hold at every corner and are not stretch), 3 failed.
