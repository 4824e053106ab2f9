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

## The vcm driver

The waveforms of the whole run's wakeup folders (saved again with vcm, the bias lines and the
all-pass nodes) showed the cause: a 9 times overshoot of the reference current with a 200 ns
tail, pcas pulled to 0.13 V, and the all-pass stuck at ground with vcm dragged below ground
(doc/failures.md, "Wake-up held by the all-pass at ground"). Attempts 6 to 8 are dev decks at
tt on those folders' netlists (extracted first biquad); attempt 9 is `signoff sim` of the
wakeup bench at each corner.

| Attempt | Change | t_wake |
|---|---|---|
| 6 | Ideal buffers between the core's pg and pcg and the consumers' gates | bias settled by 150 ns, bank over 600 ns: the all-pass stayed at ground |
| 7 | 6, and the all-pass nodes and both bands' pins at vss in power-down | 179 ns |
| 8 | The buffers built: a second mirror line with a four-unit diode, a four times stronger pcg line, and a unity-gain driver on the replica | 116 ns at tt; 91 to 148 ns at the other corners |
| 9 | 8 with the core at three times the unit for matching, an lvt driver mirror, the replica back on pg, and the subtractor's gate line held in power-down | 77 to 134 ns at the five corners (whole run, 2026-12-21), 89 to 118 ns at the seven crossings |

The stretch row is met. The 4.2 pF of MOS capacitance on vcm stays: it makes the driver's
dominant pole (68 to 70 degrees, cmfb_loop's vcm loop), and the driver slews it in a few
nanoseconds.
