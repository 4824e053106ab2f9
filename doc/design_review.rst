Design review
=============

The plan was reviewed before any circuit was designed. Each finding below is a failing
case worked through the plan, with its severity, the fix now in the design and the test or
run that covers it. The result column says what that run gave on the schematic; a run not yet
made is written as such. Every sign-off run named here is ``signoff run signoff/pielo.toml``
or ``signoff sim signoff/pielo.toml BENCH --corner CORNER``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - At ss, 1.62 V, -40 C a cascode gate fed from the CMFB would need about 0.05 V, so the
       loads could not be steered and a node whose tails outrun its loads collapses.
     - blocking
     - The CMFB drives the load PMOS gates (``cmc``), and the cascodes sit on ``pcas``. The
       loads are lvt PMOS, so ``cmc`` sits near 1.0 V at tt and the CMFB's lvt NMOS pairs keep
       their headroom (see the change below).
     - every row at ss_cold and ss_hot; the alive check of every bench
     - Alive at ss_cold and ss_hot in every bench; every row is met there (headroom 60.6 and 59.3 mV)
   * - R2
     - With a CMFB in every cell a node's loop gain grows with its cell count, and the loops
       fight over offsets.
     - blocking
     - One ``pielo_cmfb`` a node drives ``cmc`` of every cell on it. The cmfb_loop bench
       breaks ``cmc`` with all of the node's cells and its real capacitors.
     - cmfb_stability (three-cell node, one-cell output node, subtractor)
     - Seven loops since C5: worst 56.0 deg (all-pass output, ss_cold)
   * - R3
     - Uneven binary steps and a four-run bisection could end a whole step from 25 MHz.
     - major
     - Code 1000 is nominal and one LSB is about 4.9% of nominal 1/Gm. The cell gives 0.72x to
       1.53x of code 1000 in steps of 4.6 to 5.2% (``benches/dev/gm_tt.sp`` at each code, tt).
       The search adds the neighbouring code and keeps the nearer.
     - lp_corner at five corners; ``tests/test_trim.py`` on an analytic ladder
     - 23.32 to 26.07 MHz at the five corners; held codes 1000 (tt), 1101 (ss), 0000 (ff); ladder test passes (see C3)
   * - R4
     - Resistive subtractor loads to vdd need 4.6 mA for the bank, or let the output common
       mode follow vdd.
     - major
     - A floating poly load between ``hip`` and ``hin``, PMOS current sources held by the
       subtractor's own CMFB.
     - supply_current; split (sum error); alive check of the high band's common mode
     - Supply 3.82 mA at tt; high band common mode within 50 mV of vcm in every run
   * - R5
     - The plan's Gm formula did not match the capacitance it was sized for.
     - major
     - Gm is the current into each output per volt of differential input,
       (gm/2)/(1 + gm*Rs/2), and omega = 2*Gm/C.
     - cell bench of Gm against the formula; lp_corner
     - Gm 310 uS at code 1000 (``benches/dev/gm_tt.sp``, tt, after C4), against 314 uS planned; lp_corner met
   * - R6
     - An uncascoded input device gives a cell gain near 30, which lengthens the low-pass
       delay against the all-pass and costs residue and split margin.
     - major
     - The input pair has lvt NMOS cascodes on ``ncas``. The cell gain is 217 at tt (``benches/dev/gm_tt.sp``).
     - residue, residue_mismatch, split
     - Residue -45.0 dB worst corner, -35.6 dB worst of 30 samples; split met at the five corners
   * - R7
     - An input common mode of 0.8 V at ss_cold starves the input cells' tails.
     - major
     - The input common mode is vcm +/- 50 mV, and every bench drives it from the ``vcm``
       pin through the source resistors.
     - every bench (``benches/fixture.spice``)
     - Every bench drives the inputs from vcm; no row failed on tail headroom
   * - R8
     - The constant-gm bias raises every current 1.42 times from -40 C to 85 C, so headroom
       at ss, 1.62 V, 85 C was not covered.
     - major
     - Five corners, tt, ss_cold, ss_hot, ff_cold and ff_hot.
     - every row at ss_hot
     - Every row runs at ss_hot; all met there (lp_corner 23.32 MHz is the closest)
   * - R9
     - A start-up time counted from the end of the supply ramp can come out negative.
     - blocking
     - bias_start counts from vdd at 95% of final and is 0 when the current is already
       within 2%.
     - bias_startup; ``tests/test_bias.py`` (settled, late and dead starts)
     - 0 ns at the five corners; the three pytest cases pass
   * - R10
     - A deck that never toggles pd can converge to the zero-current state, and a dead bank
       passes residue, noise and split.
     - major
     - The start-up branch is static. Every bench prints an alive line (reference current
       70 to 130% of nominal, both outputs' common mode within 50 mV of vcm, low band within
       1 dB at 2 MHz in AC decks), and the post script gives no figure for a dead bank. The
       split's fit gain is bounded to 0.9 to 1.1.
     - a dead-bank case for every bench in ``tests/test_post.py``; bias_startup with its DC
       sweep of vdd
     - The dead-bank cases pass in pytest; a live bank reads 100% of its nominal reference current at tt and 92% at ff_hot (residue deck). With the nominal from a probe of the bias core in every bench it reads 98 to 102% at the five corners and seven crossings (headroom deck) and 89 to 121% over the mismatch samples at three crossings (residue deck)

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - S1
     - A lost high band (no s^2 feed-forward in the all-pass, or heavy parasitic capacitance on
       its output node) drops the high band by several dB while every split error still
       passes, because the sum is compared with the all-pass output itself.
     - major
     - The split post script also fails unless the all-pass output stays within 1 dB of the
       bank input in every 50 ns window from 1 to 100 MHz.
     - split; ``tests/test_split.py`` (lost high band, 1.2 dB gain loss)
     - All-pass within 0.92 dB at tt and 0.97 dB at ff_hot; split met at the five corners
   * - S2
     - THD and noise judged at code 1000 miss the held code of a slow or fast process, where
       gm*Rs/2 and the referred noise move.
     - major
     - The thd and noise benches are command benches that run the trim search for the process
       corner, measure at code 1000 and at the held code, and report the worse.
     - thd, noise (``pielo/held.py``)
     - thd -35.4 dBc at ss_cold with code 1101 against -39.3 dBc at code 1000 (met since C4);
       noise 340 uVrms worst (ff_hot, code 0000)

Findings of the review of the first landed bank
-----------------------------------------------

The first landed bank was read against its netlists and the per-corner figures of its whole
run. Each case below was then run, first on an operating point or AC deck of the bank built
from ``benches/fixture.spice`` at the corner (outside signoff), and the fix is covered by the
runs named. The crossings are the corners the specification's ranges allow beyond the five
locked ones; their runs are in ``doc/corners.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - C1
     - ``pcas`` sat a fixed poly drop under vdd while the outputs sit at vcm. The cell's PMOS
       cascode kept 17 mV at ss_hot and was 117 and 121 mV into triode at ff devices, 85 C,
       1.62 V and at ss devices with low R and C, 85 C, 1.62 V. The cascoded-diode masters
       (the CMFB's and the subtractor's) were 159 and 209 mV into triode at ff_hot, because
       an lvt load's Vt there (0.2 to 0.3 V) is under the cascode's vdsat plus both margins.
     - blocking
     - Referencing ``pcas`` to vcm was tried on paper and dropped: the cascoded-diode master
       needs its load's Vsd below its own Vsg, which a vcm-referenced drop exceeds at
       1.98 V. The loads and their masters are regular-Vt at low overdrive (W=36 L=0.35,
       then W=39.6 at 94 uA), the cascodes are wider (1.8 uA/um), and the drop from vdd is
       0.28 V, which tracks the loads' vdsat over temperature and resistor corner. The
       ``ncas`` chain and the bias mirror units were reworked with it (``doc/failures.md``).
     - headroom and headroom_supply rows; the crossed corners
     - see C2
   * - C2
     - Nothing reported headroom, so a device in triode showed only as a drifting figure.
     - major
     - The ``headroom`` command bench walks the bank's netlist to every kit MOSFET, prints
       Vds - Vdsat of every device that must be saturated and names the smallest; switches,
       power-down and start-up devices, the MOS capacitor on vcm and the two replica tails
       that sit at the bottom of a level chain are excluded by name with their reasons.
       Rows ``headroom`` (every corner) and ``headroom_supply`` (every corner at 1.62 and
       1.98 V) hold it to 50 mV.
     - headroom, headroom_supply; ``tests/test_headroom.py``
     - 56.2 mV worst (the bias cell's MP2C at ff_hot, 1.98 V) at the five corners and at 1.62 and
       1.98 V; under 50 mV only at ss devices with low R and C (31 mV, listed in ``signoff/pending``)
   * - C3
     - The trim steps grew to 7.1% at the high codes, and ss_hot read 22.57 MHz.
     - blocking
     - The ladder's span was cut from 2.17 to 1.75 times, what the corners need, with each
       segment sized from a fit of fc against code at tt. The steps are 2.9% to 5.2%, the
       largest at the top code. The switches' share of Rs at code 1111 fell from about 40% to
       18%. The remaining drift is the poly's own temperature coefficient (+5% from -40 to
       85 C in the kit's model), which the constant-gm bias passes to gm, and 1.4% from
       1.8 V to 1.62 V at 85 C (``doc/attempts/lp_corner_drift.md``).
     - lp_corner at every corner and crossing; the code sweep in the attempts file
     - 23.32 to 26.07 MHz at the five corners, 23.45 to 26.10 MHz at the crossings (within 7%)
   * - C4
     - THD at the held code: -33.8 dBc at ss_cold, and about -30.7 dBc predicted at ff devices
       with high R and C, -40 C.
     - major
     - gm*Rs/2 at code 1000 raised from about 0.9 to 1.3 by a wider input pair (W=36, six
       fingers of the bias reference) and 10% more cell current (94 uA), with the ladder
       rescaled to hold fc. Shrinking the node capacitors instead was tried and dropped, since
       it cost the all-pass its high-frequency gain (``doc/attempts/thd.md``).
     - thd at every corner and crossing
     - -35.4 dBc worst at the five corners (ss_cold, code 1101), -34.5 dBc at ff devices with
       high R and C, -40 C; met
   * - C5
     - Three of the seven common-mode loops were measured.
     - major
     - cmfb_loop holds all seven loops, each with its node's cells, capacitors and next
       stage, and names the worst in its log. The all-pass output loop, unmeasured before, had
       27 deg; it closed through vcm, and a 0.6 pF MOS capacitor on vcm in every CMFB fixes it.
       A MIM across each CMFB degeneration resistor adds phase near the crossover.
     - cmfb_stability; ``tests/test_cmfb.py``, ``tests/test_post.py``
     - 56.0 deg worst (all-pass output, ss_cold); every loop 55 deg or more at every corner
   * - C6
     - pd and t3..t0 were ideal sources on the pins.
     - minor
     - Every bench drives them through 1 kohm from a source with a 2 ns edge.
     - every bench (``benches/fixture.spice``, ``benches/cmfb_loop.sp``)
     - Figures at tt moved by less than 0.1% except the wake-up time, which gained the edge
   * - C7
     - The first biquad's tree held 98 ideal wire capacitors, which LVS refuses.
     - blocking (for layout)
     - Every wire capacitor carries ``spice_ignore="tcleval($::bare)"``, and ``make netlist``
       also writes bare leaf netlists to ``build/bare/`` and fails if one holds an ideal
       element. The wired netlists are unchanged.
     - ``make netlist``
     - The four bare netlists build; the MIM arrays come with the layout
   * - C8
     - The only cell bench used an ideal 8.5 uA reference, fixed bias voltages and tt models,
       so a model fitted from it would miss Gm by about 11% at ff_hot and 8% at ss_cold. One
       degree of excess phase a cell raises the second biquad's Q from 1.307 to about 1.37
       and fc by about 3%.
     - major
     - The model bench fits every element at the corner from block runs with the real bias
       cell and a CMFB on every held output, and fits Gm as a complex value (one excess-phase
       pole) over 5 to 50 MHz.
     - model_agreement at every corner, at code 1000 and the held code;
       ``tests/test_model.py``; ``make trim-table``
     - 0.47 to 1.62% at the five corners (ss_hot, code 1101, is the worst); within 2.4% at all
       16 codes at tt, ss and ff; the fitted pole sits at 2.3 to 2.8 GHz at code 1000

Findings of the layout
----------------------

The first biquad was drawn by ``layout/pielo_lp_bq1.tcl`` and judged by
``signoff run signoff/pielo_lp_bq1.toml`` (DRC in the kit's KLayout deck and Magic's full
rules, LVS with netgen, extraction with capacitance only). L6 to L10 came with the second
biquad, drawn by ``layout/pielo_lp_bq2.tcl`` from the same parts and judged by ``signoff run
signoff/pielo_lp_bq2.toml``. L11 to L17 came with the split of the drawing into one file a
cell, the all-pass (``layout/pielo_ap.tcl``, judged by ``signoff run signoff/pielo_ap.toml``)
and the bank with all three blocks extracted. Each case below came up on the way, and its
result names the run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - L1
     - The drawn biquad's tree held ideal wire capacitors (its own six and those of its leaves),
       which LVS refuses, while the same leaves stay schematic in the rest of the bank.
     - blocking
     - The bare leaf netlists of C7, and ``build/bare/pielo_lp_bq1.spice``, which ``make
       netlist`` writes from the biquad's SPICE without its wire capacitors and checks for
       ideal elements. The biquad's schematic key lists the bare leaves first.
     - lvs of ``signoff/pielo_lp_bq1.toml``
     - LVS matches; the wired netlists the rest of the bank simulates are unchanged
   * - L2
     - MIM squares of 30.91 and 59.20 um cannot be drawn (Magic's generator stops at 30 um a
       side, and capm.6 in the kit's KLayout rules flags a capm over 40 um both ways), and
       arrays of units add the kit's dw and edge term to every unit.
     - blocking
     - Each node is one array of equal square units, p and n on a checkerboard (same
       centroid, gradients cancel in x and y) inside a ring of dummies tied to vss, netlisted
       as ``w= l= m=``. The units were first sized from the kit's model to hold what the
       squares held: 4 units of 15.37 um and 8 of 20.82 um, within 0.05% at tt, +0.44% at
       high C and -0.75% at low C (AC runs of the kit's model at 1 MHz).
     - lvs; bq1_f0; lp_corner
     - Sizes match within 1% in LVS; see L3 for the final units
   * - L3
     - The extracted wiring on the biquad's nodes (218 to 255 fF a side, cells and arrays
       included) was 100 to 180 fF over the schematic's estimates, and the biquad alone read
       22.71 MHz at code 1000, 7.7% under its bare schematic.
     - major
     - Units shrunk to 14.92 um (node 1) and 20.53 um (node 2) to take the extra
       capacitance, and the outputs leave on the right. About 10 fF (node 1) and 27 fF (node 2)
       of the extracted figure is met4 over each unit's own plate, which Magic counts to the
       bottom plate; it is left in, so silicon may run about 0.5% fast.
     - lp_corner, bq1_f0
     - lp_corner at tt 25.07 MHz at code 1000 on the extracted biquad
       (``signoff sim signoff/pielo.toml lp_corner --corner tt``)
   * - L4
     - Magic extracts the CMFB's 0.35 um poly resistor as ``sky130_fd_pr__res_high_po_0p35``,
       whose model reads 10.4% above the generic one at that width, and LVS accepts the pair.
     - minor
     - The schematic uses the 0p35 device at L=12.6 (14.53 kohm at tt against 14.56 kohm
       before), and the layout draws that length.
     - cmfb_stability, every bench
     - see the README's results
   * - L5
     - With the extracted biquad, the bias start-up bench's DC sweep of vdd needed ngspice's
       convergence fallbacks at many of its 101 points and ran 845 s at ss_cold, the longest
       single run of CI.
     - minor
     - The sweep steps 50 mV (41 points), which keeps the check it makes (no zero-current
       state on the way up) and falls back once at ss_cold where it fell back five times.
     - bias_startup
     - see the README's results
   * - L6
     - The second biquad's squares of 49.40 and 33.50 um cannot be drawn either (L2).
     - blocking
     - Arrays as in L2, named ``pielo_bq2_c1`` and ``pielo_bq2_c2`` so that no cell clashes
       with the first biquad's: 4 + 4 units on node 1 and 2 + 2 on node 2, first sized from
       the kit's model to hold what the squares held (24.62 and 23.64 um, within 0.02% at tt,
       +0.3% and +0.2% at high C, -0.4% and -0.3% at low C; AC runs at 1 MHz).
     - lvs of ``signoff/pielo_lp_bq2.toml``; bq2_f0
     - LVS matches; see L7 for the final units
   * - L7
     - The second biquad's extraction read 23.86 MHz at code 1000 at tt against 24.69 MHz on
       its schematic, at the same Q, from 182 fF (node 1) and 106 fF (node 2) of wiring a side
       over the estimates, fitted on the AC response.
     - major
     - Units shrunk to 24.16 um (node 1) and 23.08 um (node 2).
     - bq2_f0, lp_corner
     - Extraction 24.69 MHz with Q 1.327 at code 1000 (bq2_f0's deck at tt), as the schematic;
       lp_corner 25.06 MHz at tt with both biquads extracted, against 25.07 MHz
   * - L8
     - The planted fault with the second biquad's damping trim reversed was a SPICE patch, which
       neither the model nor the transistors read once that biquad is extracted.
     - major
     - The fault reverses the damping cell's trim bus in ``layout/biquad.tcl``, so both drawn
       biquads carry it.
     - faults (model_agreement)
     - model_agreement 58.0% at tt with the fault (model bench, patched copy), 0.39% without
   * - L9
     - With the second biquad extracted, the residue bench's worst of 30 mismatch samples at tt
       went from -37.3 dB (sample 10) to -31.7 dB (sample 28).
     - minor
     - None. The kit draws mismatch in netlist order, and the extraction has a device for every
       finger, so the all-pass, the subtractor and the CMFBs after it draw anew (the bias cell
       before it keeps its draws). Over the 30 samples the residue's rms is 0.84% against 0.78%
       and its median -44.4 dB against -43.3 dB, and the low band's gain at 2 MHz spreads
       0.57% against 0.65%. Sample 28's low band is 1.2% low at 2 MHz, which gave -38.5 dB in
       the run before, and the rest of its residue comes from the new draws after it.
     - residue_mismatch
     - -31.7 dB at tt, within the row's -20 dB
   * - L10
     - With both biquads extracted, the trim's largest step is 5.48% (1110 to 1111) and its top
       ratio 1.4421, against 5.2999% and 1.4300 with the second biquad on its schematic. Each
       biquad's extraction turns 0.7% more of fc between codes 1000 and 1111 than its
       schematic, with Q rising faster too.
     - major
     - The ladder refitted twice on the bank with both biquads extracted. The branch strips
       go to at most 10.80 um, past their old row, which the drawing grows to fit, with RB
       longer and the low bits' series parts shorter by as much.
     - trim_step, trim_span_high
     - 0.7471, 1.4294 and 5.28% at tt, all met (trim_span bench, both biquads extracted)
   * - L11
     - The drawing was one script of 1,100 lines holding the helpers, the gm cell, the CMFB, the
       MIM arrays and the biquad's top, which the second biquad and the all-pass could only copy.
     - minor
     - One file a cell in ``layout/``: ``draw.tcl`` (helpers), ``pielo_gm.tcl``,
       ``pielo_cmfb.tcl``, ``caparray.tcl``, ``biquad.tcl`` (a biquad's top) and a top file for
       each drawn block that sources what it uses. ``make layout-xor`` draws the first biquad
       at the last single script and at the split, each from its own revision, and XORs them
       in KLayout.
     - ``make layout-xor``; lvs of ``signoff/pielo_lp_bq1.toml``
     - 30 layers and 94 labels, 0 differ; ``signoff run signoff/pielo_lp_bq1.toml`` passed on
       the split. The drawing changed after that only by L10's ladder.
   * - L12
     - The all-pass's lean and linear gm cells and lean CMFB had no drawing, and the linear
       cell's rows (1.3 times as wide) do not fit the unit cell's frame.
     - blocking
     - The gm and CMFB drawings take their sizes (each row's finger width and length, the
       ladder and branch strips, the switches, RS), and each leaf file gives its own. The
       lean cell and lean CMFB keep the unit frames; the linear cell is 17 um taller with the
       same width and pins. The lean CMFB's 0.25 um gates need their pads grown to met1's
       minimum area.
     - lvs and drc of ``signoff/pielo_ap.toml``
     - Each leaf DRC and LVS clean alone at first; in the drawn all-pass, see L13
   * - L13
     - The all-pass's capacitors both float (node 1 to the crossed input, node 2's feed-forward
       from the input), so their bottom plates cannot share a plate on vss, and node 2's
       capacitance to ground is what its high-frequency gain loses.
     - major
     - ``layout/floatarray.tcl``: columns A B B A of equal units in a ring of dummies, each
       side's bottom plates on met3 strips of their own, all on the input side, and each
       top-plate track over its own side's plate only. Node 2's tracks lie lowest in the
       channel over a met1 shield on their own side's input, with met3 rails of that input
       beside them. Node 1's units were cut for the 2 MHz residue on the extraction, node 2's
       by its extracted wiring.
     - ap_f0, split, residue
     - ``signoff run signoff/pielo_ap.toml`` passed (2026-12-21), ap_f0 23.26 to 26.22 MHz;
       see the README's results for the bank
   * - L14
     - The all-pass output still sits 0.88 dB (tt) to 0.95 dB (ff_hot) under the input on the
       extraction, against our own 0.85 dB. The top level now adds little to node 2; outp to
       outn couples 29 fF inside the leaf cells, and the drawn cells' output fingers carry
       drain junctions the schematic's ``ad`` and perimeters leave out (about 0.06 dB at
       100 MHz in a copy of the extracted netlist).
     - minor
     - Open: ap_gain stays in ``signoff/pending`` with its attempts record; the split's own
       1 dB holds at every corner.
     - ap_gain, split
     - see the README's results
   * - L15
     - cmfb_loop breaks every common-mode loop in copies of schematic cells, and an extracted
       block is flat, so nothing showed the drawn blocks' loops. A signal on the CMFBs'
       reference cannot stand in: on vcm it rings the vcm driver, and held off vcm it drops the
       all-pass nodes' path through their MIMs and the input legs to vcm.
     - major
     - ``benches/cm_loops.sp``: in the whole bank, an AC current into each loop's cmc net and
       then into its node's two sides, each through the net's own name, gives each half of the
       loop, and T is minus their product. Our own row cmfb_extracted holds it to the
       specification's 45 degrees at every corner. ``benches/dev/cm_break.py`` breaks each
       loop by double injection in the same bank on the schematic.
     - cmfb_extracted; ``tests/test_cmfb.py``
     - At tt on the schematic the two readings agree within 0.5 degrees on all six loops
       (71.6/71.6, 89.6/89.5, 82.3/82.2, 91.1/91.0, 72.6/72.2, 84.1/83.6 degrees, cm_loops
       and cm_break). cmfb_loop's own copies, each with its own bias cell and vcm, read the
       biquads' loops within 3 degrees of that and the all-pass's 8 and 18 degrees lower
       (64.6 and 65.8), so the specification's row keeps the lower figure.
   * - L16
     - The headroom bench judged the extracted all-pass's MOS capacitors and switches, and the
       model bench took its cells for unit cells (SNDR 38.5 against 40.0 dB at tt).
     - major
     - The drawn all-pass takes the biquads' drawn kinds in the headroom bench; an extracted
       block's cells come from its own SPICE in the model bench, and its leaves' wiring
       estimates come off its nodes.
     - headroom, model_agreement, model_sndr
     - 84.8 mV and 40.02 dB at tt (single benches, three blocks extracted)
   * - L17
     - A slip in the all-pass's drawing that the benches alone might pass: the feed-forward
       array's plates turned round, which puts its bottom plates on node 2.
     - major
     - The planted fault ``tests/faults/ap_feedforward_plates_swapped.patch``, which maps the
       array's pins the wrong way round in ``layout/pielo_ap.tcl``, listed in
       ``signoff/pielo_ap.toml``.
     - faults of ``signoff/pielo_ap.toml`` (lvs)
     - LVS fails on the patched copy (the input pins carry a bottom plate fewer and a top
       plate more); passes without it

Findings on the plan beyond the specification
---------------------------------------------

The plan's work beyond the specification (bands that recombine, the all-pass's margin for
layout, the vcm driver and trim span, the rest of the bank drawn) was read by one more reviewer
with its netlists, the last whole run's figures and the model, by arithmetic and a small linear
model. D1 to D5 are its findings, E1 to E4 the cases that review checked against the last whole
run of the landed bank. The runs named below are the whole run of this change
(``signoff run signoff/pielo.toml``, 2026-12-20, first biquad extracted), the dev AC bench
``benches/dev/bank_ac.py`` and the model bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - D1
     - Rescaling the all-pass's node 1 with a double integrator cell puts another cell output on
       node 2, which costs the all-pass 0.14 dB at 100 MHz (past the split's 1 dB at ff_hot)
       and raises its noise 1.9 dB.
     - blocking
     - Node 1 stays at unit scale. Its third harmonic comes down instead through the linear
       cell (1.3 times the unit cell's current at the same Gm, gm*Rs/2 near 2), used for the
       all-pass's input and integrator cells.
     - split (ap_gain), model_sndr
     - Node 1 at unit scale; model_sndr 39.3 to 40.7 dB with the linear cells (whole run), against 37.9 to 39.6 dB before them
   * - D2
     - Node 2 holds 221 to 305 fF of cells a side out of 3.06 pF, so no scaling of unit cells
       brings the all-pass within 0.5 dB, and the first biquad's extraction found 100 to 180 fF
       a node over the estimates.
     - blocking
     - Node 2's wiring is estimated as drawn (its routes over an input-driven shield count as
       feed-forward, 100 fF a side more to ground). The all-pass lost its feed-forward cell
       (node 1's MIM goes to the crossed input, which gives the numerator's middle term), the
       cells whose input is on node 2 are the lean cell (input pair at L=0.35 with the unit
       W/L), node 2's CMFB is the lean CMFB (sense devices at L=0.25), and the subtractor's
       pairs shrank to W=24. The row stays open: see ap_gain in the attempts record.
     - ap_gain (own row), split
     - ap_gain 0.80 to 0.92 dB (ff_hot), missed and pending; the split's own 1 dB holds at every corner
   * - D3
     - With code 1000 nominal, seven steps of at most 5% reach only 1.407 times fc.
     - major
     - Each bit shorts a series segment, and bits 2 to 0 also switch a branch resistor across a
       fixed segment, which evens the steps; tuned on the bank with the first biquad extracted
       (the trim_span attempts record).
     - trim_span_low, trim_span_high, trim_step (own rows at tt); lp_corner, thd, bq1_f0
     - 0.750 at code 0000, 1.4293 at 1111, largest step 5.28% (trim_span at tt, extracted);
       lp_corner, thd and bq1_f0 met on single benches at the corners run
   * - D4
     - The subtractor's zero is poly times MIM while the pole it cancels is poly times the fixed
       sampler, so at the low-capacitance corner the zero moves above the pole and the
       recombination falls.
     - major
     - The degeneration MIM (18.9 um, 0.72 pF at tt) and the low band's resistor (W=5.73 L=9,
       580 ohm) were chosen on AC runs of the bank at the five corners for the best sum at the
       worst corner. That puts the zero 7% under the pole at tt, 17% under at ss_cold and 3 to 5%
       over at ff (the model bench's subtractor fit). A MIM large enough to keep the zero under
       the pole at ff as well (about 5% more) cost ss_cold more than it gave ff. Both are to be
       retuned on the subtractor's extraction, with the drawn output's wiring.
     - recombination, model_recombination (own rows)
     - recombination -43.9 to -51.5 dB, model_recombination 47.5 to 53.3 dB at the five corners
   * - D5
     - The cells' gm*R falls with temperature, so a subtractor gain set to 1.000 at 27 C would
       reach 0.987 at 85 C.
     - major
     - Measured on the subtractor alone (an AC run of its block deck), its gain rises with
       temperature, by 1.2% at ss and 0.2% at ff from -40 to 85 C, and process moves it more
       than temperature. The pairs at W=24 with gm*Rs/2 near 1.3 hold 0.988 to 1.011 over the
       five corners (1.005 at tt). ss_cold's 0.988 is under the review's 0.996, and the
       recombination there is checked on the model and the transistors.
     - recombination, model_recombination at the cold and hot corners
     - model_recombination 48.0 dB at ss_cold and 47.5 to 47.9 dB at the hot corners
   * - E1
     - The bands missed the all-pass output by -23 to -25 dB at 10 to 30 MHz along the chirp.
     - major
     - Subtractor gain near 1.00, the zero on its output pole, and the low band's pins behind a
       poly resistor of the load's device and width that gives them the same response.
     - recombination, model_recombination
     - sum error -43.9 dB (ss_cold) to -51.5 dB (tt) in the split's log, from -28 to -29 dB
   * - E2
     - The all-pass was within 0.97 dB of the input at ff_hot against the split's 1 dB.
     - major
     - As D2.
     - split, ap_gain
     - 0.92 dB at ff_hot with node 2's wiring as drawn (0.97 dB before, with the old estimate)
   * - E3
     - The split's best-fit gain reached 0.932 at ss_cold against its 0.9 to 1.1 bound.
     - minor
     - Follows from E1: the sum's gain now comes from a subtractor within 1.2% of unity.
     - split (its log prints the fit gain)
     - fit gain 0.991 (ss_cold) to 1.002 (ss_hot)
   * - E4
     - The high band sat 1.3 to 1.8 dB under the input from 60 to 100 MHz.
     - minor
     - The zero raises the subtractor's band to near gm/C_L, about 500 MHz.
     - model bench (its log), bank_ac dev bench
     - high band 0.7 to 1.0 dB under the input from 60 to 100 MHz at tt and ss, 1.0 to 1.6 dB at ff before trim, where the low band's corner sits at 31 to 34 MHz (the model bench's AC run of the bank at code 1000)

Findings of the vcm driver, power-down state and trim span
---------------------------------------------------------

The plan's next step (a vcm driver for the wake-up, a defined power-down state, the trim's
full span, and the crossings on the drawn biquad) was worked from the waveforms of the last
whole run. V1 to V6 are the cases met on the way, and V7 a correction to the documents. The
runs named are the whole run of this change (``signoff run signoff/pielo.toml``, 2026-12-21,
first biquad extracted), single ``signoff sim`` benches, and the crossings (``make
crossings``, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - V1
     - At release the mirrors, whose gate line pg was held at vss, carried nine times the
       reference current, and pg (34 units, 3.6 pF on a one-unit diode) took 200 ns to settle.
       The overshoot pulled pcas to 0.13 V, the all-pass fell to ground and dragged vcm and the
       inputs 0.47 V under ground, and it stayed there until the replica had recharged the MIMs.
     - major
     - The core runs at three times the unit, the consumers hang on a second line (pg2) with a
       four-unit cascoded diode, the pcg line is four times stronger, and the all-pass's nodes
       and both bands' pins sit at vss in power-down with the inputs and vcm.
     - wakeup, wakeup_fast
     - 77 to 134 ns at the five corners (from 302 to 408 ns); the reference is within 2% of
       final 78 ns after release at tt, with a 4 times peak for about 10 ns
   * - V2
     - vcm was a replica of a few kilohm that could source only its own 51 uA.
     - major
     - A five-transistor OTA at 80 uA buffers the replica (vrep) with its inverting input on a
       sense pin, ``vcms``. The 4.2 pF in the CMFBs stays as its dominant pole, with 2 pF more
       inside the bias cell so that it is stable on its own.
     - cmfb_stability (cmfb_loop's loop ``vcm``, broken at the sense pin with the all-pass
       output's circuit as its load)
     - 67.7 to 69.7 deg; the other seven loops 62.9 to 66.0 deg
   * - V3
     - With the high band's pins at vss in power-down, the subtractor's floating source gate
       line let its wide PMOS sources leak into them (pd_current 1.13 uA at ff_hot).
     - major
     - A local inverter pulls the subtractor's pg to vdd in power-down.
     - pd_current
     - 0.74 uA at ff_hot
   * - V4
     - The plan asked for the bias cell's, subtractor's and CMFBs' ``m=`` copies to be drawn as
       separate instances, because copies share one mismatch draw.
     - minor
     - Checked first: the kit divides each device's mismatch by sqrt(l*w*mult), so one draw
       with ``mult=k`` varies like the average of k units. The copies stay as they are. The
       reference's spread came from the core's small PMOS units, which now run at three times
       the unit.
     - ``benches/dev/mult_mismatch.py`` (40 seeds); residue_mismatch
     - m=10 1.07%, ten units 0.94%, one unit 3.27%; the reference's sigma 4.6% over the 30
       samples at tt (7.6% before), 0.943 to 1.122 of the probe's nominal
   * - V5
     - A series ladder cannot give 1.429 at code 1111 with every step under 5.3%.
     - major
     - As D3. The driver's replica moved ncas by 19 mV, which cost 0.8% of Gm and 0.07% of the
       span, and the ncas chain was set back to its old level.
     - trim_span_low, trim_span_high, trim_step
     - 0.7495, 1.4300 and 5.2999% at tt
   * - V6
     - At ss devices with low R and C and 1.62 V, the CMFB's sense devices have 28 to 34 mV,
       because the cells' loads need a large Vsg and cmc sits low against vcm minus an lvt Vgs.
     - major
     - Not mended. Five attempts are in the crossed_headroom attempts record. The one that
       works raises cmc with loads 1.5 times wide, which the subtractor's CM loop and the
       drawn biquad's loads must follow.
     - the crossings' headroom
     - open (signoff/pending, crossed_headroom)
   * - V7
     - The documents claimed 80 uA of vcm drive and equal trim steps for the all-pass and the
       low-pass.
     - minor
     - Withdrawn. vcm carries no DC load, and the residue is quoted at code 1000.
     - README, datasheet
     - no run

Changes to the plan since the review
------------------------------------

The first landing used lvt PMOS loads, because regular-Vt loads at their first-cut size
(high overdrive) would have put ``cmc`` near 0.3 V at ss_cold, under the CMFB's sense pairs'
sources. The corner work (C1) went back to regular-Vt loads, now wide and short (W=39.6
L=0.35 at 94 uA), so their overdrive is low and ``cmc`` sits near 0.38 V at ss_cold
and 0.66 V at tt. The regular-Vt Vt is what keeps the cascoded-diode masters saturated at
ff, 85 C. The CMFB's sense devices are lvt NMOS at L=0.5 with about 0.2 V on their tails.

The cells' input pairs have lvt NMOS cascodes on a sixth bias line, ``ncas``, from the bias
cell, which raised the cell gain from about 29 to 133 at tt (``benches/dev/gm_tt.sp``; the
uncascoded figure is from the first-cut SPICE of the cell, which is not kept). After the
corner work the gain is 217.

For the recombination the all-pass changed its topology. Node 1's capacitor goes to the
crossed input instead of ground, which gives the numerator's -s*omega0/Q term that the
feed-forward cell gave, so that cell and its output on node 2 are gone (94 uA with them). The
term is then C1x*Gm against the denominator's C1*Gd, where C1x is the MIM alone and C1 the whole
node, so node 1's own parasitics (about 4% of it) leave a small dip near the pole; the whole
run's all-pass figures include it. Three cell kinds now stand in the bank, all from one
design: the unit cell, the lean cell (the unit cell's input pair at L=0.35 with its W/L, on
the cells whose input is on the all-pass output) and the linear cell (1.3 units of every device
and every resistor of the degeneration 1.18 times, the same Gm with about half the third-order
current, for the all-pass's input and integrator). The model fits each kind from its own block
run.
