# wakeup: time from pd release

Runs were `signoff sim signoff/pielo.toml wakeup --corner tt` on the schematic.

| Attempt | Change | t_wake |
|---|---|---|
| 0 | ncas pulled to vss in power-down, 13 uA chain | 1014 ns, missed |
| 1 | ncas pulled to vdd in power-down, so the cascodes conduct from release | 929 ns |
| 2 | The bias cell as delivered, with its slew kick on nbias | 944 ns; 1054 ns at ss_hot in the whole run |
| 3 | vcm chain four times stronger (51 uA), ncas chain twice (25.5 uA) and fed from vdd, so it sits at vdd in power-down without a path to vss | 332 ns; 360 ns at ss_hot |

The slow part was the vcm line. In power-down the outputs rise to vdd and vcm is pulled to
vss. After release the all-pass output nodes fall by about 1.8 V and drag the inputs, through
the feed-forward capacitors and the source resistors, 0.8 V below ground, and the vcm replica
pulls them back with its own current. The 300 ns stretch row still misses; a vcm buffer that
can sink as well as source, or a power-down state that holds the internal nodes near vcm, is
the next step.
| 4 | 0.6 pF MOS capacitor on vcm in every CMFB (4.2 pF on vcm, for the all-pass output's common-mode loop) | 299 ns at tt, 346 ns at ss_hot |
| 5 | The corner rework of the cells and the bias cell | 303 ns at tt, 354 ns at ss_hot (whole run) |

Attempt 4's figures are from `signoff sim` at tt and ss_hot. The capacitor on vcm is what
moved the stretch row out of reach again: vcm now carries 4.2 pF behind its replica's few
kilohm. A vcm output with a low impedance of its own (a buffer that sinks and sources) would
hold the all-pass loop without the capacitor and give the time back.
