Design review
=============

The architecture of the firing comparator went through one design review before any design work began. The review worked from the requirements and *cumulatecells architecture* alone, by reading and hand calculation, and its findings are R1 to R10 of *Design review of the firing comparator plan*. Findings R11 to R17 came later, from schematic sketches of the comparator run at the ten corners and with 40 mismatch samples at tt_cold and tt_hot, and from a second look at the changed architecture (section "Found after the review"). Findings R18 to R21 came from a review of the second floorplan, which ran ngspice on the first drawing's extracted netlist (section "Second floorplan"), and R22 from a fourth review (section "Found at the fourth review"). Each finding was fixed in the architecture, and no requirement was eased. Findings N1 to N11 of the same document belong to the blocks of the next release. Those of the neuron and its tile (N2 onwards) are in section Neuron below, and N1 belongs to the synapse. NR1 to NR3 came from the neuron's own runs (section Found in the neuron's runs).

The fixes are described in *cumulatecells architecture*, sections Firing comparator, Sizing, Starting point, Views and flow, Own checks, Faults and CI. The table below gives each fix as the project now carries it, which is not always the first fix written against the finding, because later findings changed the sizing.

Findings
--------

The last column names the bench row, check or run in the project that covers each finding. A specification row named there runs in every signoff run on the netlist extracted from the block's layout, and whether it passes is recorded in signoff's report and in signoff/pending, not here. A test or run that does not exist yet is listed as open. The figures of the drawn block are in doc/layout.rst: the first drawing's from commit 9fbb42c, the second drawing's from commit add435f.

.. list-table::
   :header-rows: 1
   :widths: 4 27 8 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An ABBA pattern tiled on a common source ends each row on a drain of A, so no dummy can be shorted and LVS fails on the pair, the mirrors and the block. Drain A also sees more strips than drain B.
     - high
     - Each pattern letter and each mirror unit is two fingers on a shared drain, so every row begins and ends on a source strip. The dummies are tied to that source net.
     - signoff's lvs of the example cells cc_input_pair and cc_load_mirror and of the block (31 devices in the CI run of commit 8c99806, the dummies of the pair, the loads and the bias rows shorted and dropped), and the row-end test of the layout check (cumulatecells/checks/layout.py, ``make check-layout``) on the pair's own cell and on the pair inside the block.
   * - R2
     - At 50 mV overdrive the chain is slew limited and the hysteresis takes part of the overdrive current, so with a 4 uA tail the hand estimate at tt_hot after extraction is 11 to 16 ns. The latch formula alone predicts 2 to 3 ns, so the sizing comparison would fail as well.
     - high
     - IBIAS takes ibias / 8 as one bias unit, and the sizing script models the delay node by node along the chain. The decision devices are placed next to the copies, and the self-biased output buffer is the fallback if the extracted delay exceeds 9 ns.
     - The delay_rise and delay_fall rows at all ten corners after extraction (benches/delay.sp), in every signoff run: 9.24 and 9.84 ns at ss_hot in the first drawing, over the 9 ns that the fix expected, and 8.32 and 8.62 ns in the second (commit add435f). The decision devices sit under the copies (doc/layout.rst). The fallback buffer was measured on the schematic and fails two rows (L1 below). The sizing model of doc/sizing.rst (section Sizing model) adds the node times along the chain, runs in CI after signoff and predicts the rising edge within 4% and the falling edge 18% to 21% short, inside its 25% tolerance.
   * - R3
     - The spread of VH is twice the decision pairs' share of the offset, so with alpha at 1.25 the least of 40 samples at tt_cold falls under 5 mV in 40 to 60% of draws.
     - high
     - The decision devices have a long channel and alpha is 1.40. The sizing keeps VH at tt_cold less 3.5 sigma_VH above 5 mV, and VH at tt_hot plus 3.5 sigma_VH below 40 mV.
     - The hysteresis_mismatch row over 40 samples at each of tt_cold and tt_hot, with the same seeds at both, after extraction (benches/ramp.sp), in every signoff run. The sizing model of doc/sizing.rst predicts sigma_VH from the kit's mismatch constants and the latch's fold within 8% of the 40 samples at both temperatures, in CI. Open: the comparison against the 500-sample run.
   * - R4
     - A 20 mV/us ramp trips at a fold where the lag grows as the excess input shrinks, so each trip reads 0.4 to 2 mV late and VH 1 to 4 mV high. A 50 mV span misses the upper trip of the half-width and doubled-ratio copies, so those faults void the run instead of failing their rows.
     - high
     - The ramp spans -80 to +80 mV around INN. Its slope is set where ramps at s and s/4 agree within 0.2 mV at tt_cold and ff_hot. The deck runs at 1.25 mV/us, where they agree within 0.1 mV.
     - The span in benches/ramp.sp and the convergence run recorded in doc/benches.rst. The half_width_input and doubled_cross_ratio faults (``[[fault]]`` entries in signoff/firing_comparator.toml) fail the offset and hysteresis rows in every signoff run.
   * - R5
     - With the enable switch in the diode's source and the clamp on the pin, the bench mirror drives its current into the clamp while EN is low, so the disabled current reads microamps and enable_left_on cannot fail the row. A bench mirror on the block's VDD source also adds its diode branch to every supply figure.
     - high
     - The bias chain runs from the pin through the enable switch to the diode's drain and gate (the bias line) and on to VSS, and only the bias line is clamped (cumulatecells/blocks/firing_comparator/firing_comparator.sch). The supply bench measures the VDD and IBIAS pins through 0 V sources, runs the bench mirror's diode from a supply of its own and prints V(IBIAS) while disabled.
     - The disabled_current row at every corner after extraction, and the enable_left_on fault, which ties MSWR's gate to VDD in the schematic and the layout and fails the row, in every signoff run.
   * - R6
     - X and Y keep the decision state through a short disable, so a comparator enabled again 100 ns after a firing can fire again with INP below INN.
     - high
     - X and Y are clamped to VSS while EN is low. The wakeup bench adds the re-enable sequence.
     - The wakeup_quiet row at every corner after extraction, in every signoff run.
   * - R7
     - A locked wildcard row ``firing_comparator:*`` stays legal while anything under it fails, so a met delay row that a routing change moves from 9.5 to 10.4 ns leaves the verdict open and CI green.
     - high
     - The wildcard is replaced by one pending row for each open item of the specification.
     - signoff/pending, which named each open item of firing_comparator on a row of its own until the first whole run of the drawn block, and now holds no row of the block's specification, because every binding row passed.
   * - R8
     - At INN 0.4 V the NMOS pair carries tens of nA at the cold corners, so .meas finds no crossing in a 10 ns window and the run is voided. In a shared icmr deck the 1.2 V figure would be lost with it.
     - high
     - icmr_low and icmr_high are separate decks, and icmr_low runs for 10 us with its own measures in may_fail. The kit's .lib section fs is taken as the slow NMOS.
     - The separate icmr_low and icmr_high decks, both stretch rows.
   * - R9
     - In a fresh clone with an empty HOME the own checks can run before their inputs exist, and a NaN or a missing ring compares false and passes. Without the kit's xschemrc and ``$HOME/.xschem``, xschem netlists nothing or writes elsewhere, which leaves LVS on a stale committed netlist.
     - high
     - xschem netlists with the kit's xschemrc into build/netlist, and the committed copy is compared with that build. An absent, NaN or unfound value fails an own check, and .ci/run creates ``$HOME/.xschem`` and must pass in a fresh clone with an empty HOME.
     - The ``[[rebuilt]]`` entry for netlist/firing_comparator.spice in signoff/firing_comparator.toml, and .ci/run in a fresh clone with an empty HOME. The crossing finder (doc/benches.rst) runs as the post script of the delay and ramp benches and fails a run whose raw file or deck figure is missing, garbled or NaN, and the sizing comparison (doc/sizing.rst) fails on a missing or unreadable report or value. Both have tests of those cases (tests/test_crossing.py, tests/test_sizing.py).
   * - R10
     - About 330 ngspice runs (the corner benches, 40 samples at three typical corners and the offset fault repeating them) fit in 60 minutes on 2 cores only if a ramp run takes 8 s or less.
     - medium
     - The typical corner at 27 C is left out of the lock, because the specification names -40 and 85 C only, so mismatch runs at tt_cold and tt_hot. The project adds it as a corner of its own configuration, where every row holds at it. The ramp keeps its slope only within 40 mV of INN and takes about a fifth of the points it took (doc/benches.rst, section Ramp slope).
     - .ci/run prints its wall time. A clean clone of commit 774d5aa with an empty HOME, held to two cores with taskset, took 153 s, with every row on the schematic. With the block drawn and every row on the extracted netlist, a clean clone of commit 83dd93e took 1064 s on two cores, of which signoff's spec check took 634 s and its faults 411 s. At commit 7adeaea, where the locked offset and hysteresis_mismatch rows draw their samples at tt_cold and tt_hot, a clean clone took 1374 s on two cores (spec 597 s, faults 756 s, of which the half_width_input fault alone runs 81 ramps, 40 samples at each of the two corners). With the second floorplan and the block at 5 uA in the sweep, a clean clone of commit 809a8ef took 1322 s (spec 570 s, faults 727 s). A ramp run on the extracted netlist takes about 8 s with the KLU solver (doc/layout.rst). With the typical corner, the two-slope ramp, the views and the model's faults, a clean clone of commit f1a43ad took 606 s on two cores (spec 308 s, faults 214 s; doc/benches.rst, section CI time).
   * - R11
     - The first point (a 10 uA tail, 1:1 copies, loads of 2 um by 2 um) gave 14.6 ns, 26.3 uA and sigma_VH of 6.9 and 8.0 mV, so delay_rise, active_current and hysteresis_mismatch fail. No point met sigma_VH of 2.5 mV with 6 ns at tt, because matching area on the decision devices loads X and Y.
     - high
     - The tail is 4 units of ibias / 8, each copy is two load units, and the decision devices have the least width and a long channel. The targets are 8 ns at the worst corner and VH inside the hysteresis row by 3.5 sigma_VH, and the project's benches remeasure the starting point and its neighbours before a point is chosen.
     - The delay, active_current, hysteresis_mismatch and offset rows after extraction, in every signoff run, and the trade of five points in doc/sizing.rst (commit 56b7ecc, ``make trade J=8``). After extraction the tail is 5 units and the output tail 3 (point e1 of doc/layout.rst). Open: the 500-sample run.
   * - R12
     - The starting point j1, remeasured with fixed seeds, gave an offset of 14.6 mV at -40 C, only 0.4 mV inside the row and over the 12.5 mV target. A sigma from 40 samples may be 28% low, so the offset row can fail in the 500-sample run.
     - high
     - Loads and copies have a long channel (1.1 um at w2, traded against delay and headroom in doc/sizing.rst), because their mismatch referred to the input falls as 1/L, and the decision devices are 1.25 um long with alpha at 1.40. The offset target of 12.5 mV stands until the 500-sample run.
     - The offset and hysteresis_mismatch rows over 40 samples at each of tt_cold and tt_hot, after extraction, in every signoff run (e1 in the second drawing: 13.89 and 13.80 mV at tt_cold and tt_hot, inside the row and over the target, commit add435f). The trade in doc/sizing.rst, with 240 pooled samples of u1 and of the chosen point w2 (commit fb9be33, ``python3 -m cumulatecells.study.trade draws u1 w2 --seeds 2,3,4,5,6 -j 8``), where w2 is 12.78 and 12.87 mV, over the 12.5 mV target and inside the row. The 500-sample run of e1 after extraction (doc/benches.rst, commit 3a558f0, ``make mc N=500``) gives 12.37 and 12.28 mV, inside the target.
   * - R13
     - With the enable devices added, s1m drew 69.7 nA at ff_hot while disabled, over the 50 nA row. 66 nA of it went through the last inverter's PMOS (2 um at 0.15 um), which is off with full VDS while OUT is held low.
     - high
     - The last inverter's PMOS is 0.25 um long (cumulatecells/blocks/firing_comparator/sizes.py). A PMOS that is off with full VDS while EN is low is either at least 0.25 um long or of the least width.
     - The disabled_current row at every corner after extraction (5.28 nA at fs_hot for e1), and the enable_left_on fault, in every signoff run.
   * - R14
     - At VDD 1.62 V, s1m with its enable devices stops switching at six of the ten corners. Its narrow, long loads take so much VSG that the input pair and the tail leave saturation.
     - high
     - Loads and copies are 1.2 um wide and 1.1 um long (point w2 of doc/sizing.rst), which keeps the block switching at every corner down to 1.60 V.
     - The low run of the trade in doc/sizing.rst (commit 56b7ecc, ``make trade J=8``): the delay at 1.62 V at every corner for each point, 8.91 ns at worst (sf_cold) for w2. e1, the default since the layout, gives 14.80 ns there (commit 39451cf, ``python3 -m cumulatecells.study.trade run e1 -j 6``), over the delay row, and has a ``miss:`` row in signoff/pending. Open: the crossings study at 1.62 V.
   * - R15
     - With INP fully steered (INN + 0.2 V, or 1.4 V as in the step bench) and OUT high, t1 draws 25.3 to 25.7 uA at ff_hot, over the active row, because the output NMOS copies the whole decision current of X. The worst current had been read at INN + 50 mV only.
     - high
     - The output stage sits on a tail of its own from the bias line (3 units at e1), with output NMOS of 0.84 um by 0.5 um (sizes.py). The supply bench prints the active current with INP at INN +/- 50 mV and at 0.4 V and 1.4 V.
     - The active_current row with these input cases at every corner after extraction, in every signoff run (e1: 23.28 uA at ff_hot), and the four cases of each point in doc/sizing.rst (commit 56b7ecc, ``make trade J=8``) (w2: 20.87 uA at ff_hot with INP at 1.4 V).
   * - R16
     - The sketch netlists had no junction areas. With them t1 gives 8.20 ns at ss_hot, over the 8 ns target, and 2 or 3 fF of wiring on each of P1, P2, X, Y, M, Z and ZB raise it to 9.65 and 10.39 ns, over the row.
     - high
     - Every trade-table figure comes from netlists with junction areas, and the floorplan keeps each of those seven nodes near 1.5 fF of wiring. The fallback output buffer is started if the extracted delay exceeds 9 ns.
     - netlist/firing_comparator.spice carries the ad, as, pd and ps that the kit's xschem symbols write, and so does every netlist of the trade. The wired, wiring and per-node runs in doc/sizing.rst (commit 56b7ecc, ``make trade J=8``) put 1, 1.5, 2 and 3 fF on the seven nodes (w2: 8.61 ns at ss_hot with 2 fF). The first drawing held 3.2 to 7.7 fF on those nodes (``make wiring``, doc/layout.rst), two to five times the aim (L2 below), and its delay rows after extraction were 9.24 and 9.84 ns at ss_hot with the sizes of e1. The second drawing holds 1.1 to 5.6 fF and gives 8.32 and 8.62 ns (commit add435f). The fallback buffer fails two rows (L1 below).
   * - R17
     - At sf_cold, t1 finds no crossing at any supply below 1.62 V, and u1 stops switching at sf_cold and sf_hot at 1.5 V. The next release's reset window of 1.45 to 1.60 V was derived at ss_cold alone, so a tile released at 1.50 V could hold a comparator that cannot fire for about 55 us.
     - high for the next release
     - The lowest supply at which the block still switches at 50 mV overdrive, at every corner, is a figure of the trade table. The release window and the por_release row of the tile are set from it before the tile is built.
     - The low and held runs in doc/sizing.rst (commit 56b7ecc, ``make trade J=8``): the lowest supply at which every corner switches within 100 ns is 1.60 V for w2 (1.58 to 1.64 V over the five points), with sf_cold failing first, and 1.62 V for e1 (commit 39451cf). After extraction in the second floorplan, e1's rising edge at 1.62 V and sf_cold takes 25.55 ns (doc/layout.rst, commit add435f). Open: the crossings study and the tile's window.
   * - R18
     - The half_width_input fault gives MINP two fingers, so the pair row becomes T1 P2 T1 P1 T1 P2 T1 (BAB). Pair routes drawn for the fixed ABBA positions either cannot build the faulty copy or fail lvs in place of spec:offset, and a fault that cannot run fails signoff.
     - medium, high if built as first written
     - The pair's joins and P1's riser are taken from the pair row's strip list: P1 rises through the rightmost gap between two strips that lies left of P2's join and clear of the cross pair's X strip, so any pattern builds. The first code of the second floorplan put P1's riser beside the leftmost P1 drain, which the BAB pair has on the axis, and its riser landed in the Y half; the test below found it.
     - The half_width_input fault in every signoff run of CI. tests/test_block_layout.py builds the BAB block, checks that every strip and gate is on its net in the GDS and that the layout check passes (``test_every_strip_and_gate_is_on_its_net[BAB]``, ``test_the_half_width_pair_is_drawn_as_bab``).
   * - R19
     - Wake-up at ss_cold on the first drawing's extracted e1 netlist is 66.79 ns, 63.20 ns with the fast nodes at their aims and 55.88 ns with NB's wiring removed, against the 60 ns target. NB carries 14.4 fF, mostly poly gate bars along 31 um of bias rows, and the plan gave it no aim.
     - medium, a target
     - An NB aim of 7 fF in ``make wiring``, from a short bias row whose bars one met1 line straps, with a contact on every finger.
     - ``make wiring`` in CI prints NB beside its aim: 10.02 fF against 7 fF in the second drawing (14.41 fF in the first), so the aim is missed (doc/layout.rst). The wakeup row after extraction gives 57.80 ns at ss_cold, inside the 60 ns target, and 58.32 ns at fs_cold, the worst corner (commit add435f).
   * - R20
     - ABBA places MINP's drains 3.84 um from the axis and MINN's 1.28 um, so P1 needs a join about 5 um longer than P2's. A matching aim of 0.2 fF cannot be met, and 0.45 fF more on P1 moved the offset by 5 uV at tt_cold.
     - medium, a target that fails by construction
     - No matching aims. P1's join runs below the pair and P2's above it.
     - ``make wiring``'s per-node figures (P1 5.55, P2 4.50 fF in the second drawing) and the offset rows after extraction (13.89 and 13.80 mV at e1, commit add435f).
   * - R21
     - The floorplan table of *cumulatecells architecture* put the output stage left of the axis (the X half) while its text put it beside Y. 0.6 fF more on Y gave 8.26 ns falling against 8.19 ns with it on X, and the falling edge is the slower one.
     - low
     - The output stage and the driver at the right end, beside the Y half. Y reaches MOY on met1, and X crosses the Y half once, on li, to MOX.
     - delay_fall after extraction in every signoff run (8.62 ns at ss_hot at e1, commit add435f), and ``test_the_x_half_sits_under_the_copies_and_the_output_stage_beside_y`` in tests/test_block_layout.py.
   * - R22
     - The doubled_cross_ratio copy draws MKX and MKY 1.175 um wide. Its X strip then reached the X link's level, so the link's contact lay on the strip's own contacts (ct.1_b, ct.2), and the links above the decision stage ran 0.045 um under the Y bar's contact pad (m1.2), which left MKX's gate off Y. signoff's lvs named both X and Y unmatched, but the layout held Y in two pieces. The hysteresis row failed at 0.04 mV for that reason, not for the one the fault names. On the schematic the doubled ratio gives 92.5 mV against 22.5 mV at tt and 27 C.
     - high
     - A cross pair whose X strip comes within the contact or li spacing of the X link takes the link on li into the strip. The links either overlap a top bar's contact pad or clear it by the met1 spacing above as well as below, and the cross pair's Y strip runs on to its own bar where the bar lies above the links. alpha is held to 1 to 4, so the widest cross pair that the sizes admit is 1.765 um (alpha 4 at ibias = 10.5 uA). The block at its default point is unchanged (XOR of the GDS of every named point and of the 5 uA block).
     - ``test_every_strip_and_gate_of_a_fault_copy_is_on_its_net`` in tests/test_block_layout.py, which applies each spec fault's patch that redraws the block (half_width_input, doubled_cross_ratio, enable_left_on) to a copy of the package, draws the block from the patched sizes and net table, checks that every strip and gate is on its net and runs the layout check; ``test_the_cross_pair_is_on_its_nets_over_the_ratios_admitted``; ``pv_block_wide_cross`` and ``pv_block_top`` in ``make sweep`` in CI. At commit fe14a56, ``make cross-widths`` drew MKX and MKY at every width from 0.42 to 4.0 um in 5 nm steps, and all 717 cells passed signoff's drc and lvs. The fault's copy at that commit (the patch, ``make layout netlist``, the netlist copied into netlist/) passed ``signoff run signoff/firing_comparator.toml --only drc,lvs``, and ``signoff sim signoff/firing_comparator.toml ramp --samples 0`` on it gave 76.1 mV (sf_cold) to 115.2 mV (ss_hot) of hysteresis after extraction, so the fault fails the row by its larger hysteresis. For the neuron, ``test_each_fault_copy_draws_the_neuron`` in tests/test_lif_faults.py applies each of its six fault patches to a copy of the package, draws the neuron and checks that the copy changes what the fault names and nothing else; at commit b156a64 each spec fault's copy (the patch and its build) passed ``signoff run signoff/lif_neuron.toml --only drc,lvs``, open_membrane failed lvs alone and mim_via_spacing drc alone, and in CI each copy fails its own row.

Found in the sizing trade
-------------------------

These were found by the runs of doc/sizing.rst and are not in *Design review of the firing comparator plan*.

.. list-table::
   :header-rows: 1
   :widths: 4 27 8 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Below about 1.7 V the reference path stops taking the full IBIAS current at the slow-NMOS cold corners. At 1.62 V the block sinks 0.909 uA at fs_cold and 1.078 uA at ss_cold, and 0.978 and 1.148 uA with the bias source held at 1.8 V, with the IBIAS pin at 1.70 and 1.65 V. The enable switch MSWR, an NMOS with its gate at EN, passes a node near 0.8 V and loses its gate drive with body effect.
     - medium for this release, high for the next
     - In the comparator, none yet. A switch in the diode's source (a full VGS of gate drive, with a matching series device in each mirror branch) or a complementary switch would keep the current down to the lowest switching supply. No 1.8 V row is affected. The neuron's bias split has the first of these fixes (NR3).
     - The held run of doc/sizing.rst prints ``ibias_ua`` and ``vibias_v`` at every supply, and ``make crossings`` prints the comparator's IBIAS current at each crossing (doc/crossings.rst). Open: a fix in the comparator.
   * - S2
     - Over 240 pooled samples sigma_VH is 3.96 to 3.97 mV at tt_cold for u1 and w2, above the 3.7 mV that the hysteresis target assumed, so VH - 3.5 sigma_VH is 4.90 and 4.97 mV, under the 5 mV target. Every sample still lies inside the hysteresis row.
     - medium
     - None needed for e1. The hysteresis_mismatch row judges every sample.
     - The draws of doc/sizing.rst (commit fb9be33). The 500-sample run of e1 after extraction (doc/benches.rst, commit 3a558f0, ``make mc N=500``): sigma_VH 3.45 mV at tt_cold, VH - 3.5 sigma_VH 7.91 mV, and the least of the 500 samples 9.32 mV.

Found in the layout
-------------------

These were found by drawing and extracting the block (doc/layout.rst) and are not in *Design review of the firing comparator plan*.

.. list-table::
   :header-rows: 1
   :widths: 4 27 8 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The fallback named in finding R2, the complementary self-biased buffer on X and Y, draws static current because X and Y swing only between about 0.09 and 1.07 V, which leaves the PMOS device on the high side conducting: 28.95 to 37.85 uA at ff_hot with INP at INN + 50 mV. When EN rises again X and Y both start at VSS, the buffer's PMOS pair drives Z high and the block fires (1.82 V against the 0.2 V of wakeup_quiet).
     - medium
     - The buffer is not taken into the block. The delay is met with the sizes of e1 instead (preamp tail 5 units, output tail 3). A buffer of this kind would need rail-to-rail inputs and a defined output with its inputs together.
     - The fallback study of doc/layout.rst (``python -m cumulatecells.study.fallback``, three variants through the delay, supply, wakeup and ramp benches on the schematic).
   * - L2
     - A floorplan of one row per device group with two routing channels gives 3.2 to 7.7 fF of wiring on P1, P2, X, Y, M, Z and ZB, against the 1.5 fF that *cumulatecells architecture* assumed, and w2 then takes 11.75 ns at ss_hot, over the delay row. Most of it is the edge capacitance of the met1 stubs, the met2 tracks and the poly bars.
     - high
     - One unit moved from the output tail to the preamp tail (e1), the decision stage under the copies, the fast nodes kept off neighbouring tracks and the tracks packed by the side their stubs come from, which brought the delay to 9.84 ns at the worst corner. Then the second floorplan of *cumulatecells architecture* (section Block floorplan), mirror-symmetric with local routing: 1.1 to 5.6 fF on those nodes and 8.62 ns at the worst corner (commit add435f).
     - The delay rows after extraction in every signoff run, and ``make wiring`` in .ci/run, which prints the wiring of each node from the netlist that signoff simulated, beside its aim.
   * - L3
     - Above ibias = 10 uA the decision devices and the output mirror grow past 0.42 um while the clamps MCLX and MCLY and the pull-up MUPM, which share their diffusion, stay at 0.42 um. The generator then refused the block (row out_mirror mixes devices of other widths) for every ibias from 10 to 10.53 uA that the sizes admit at e1.
     - medium
     - A clamp or pull-up drawn in one diffusion with a scaled device takes that device's width (``sizes.SHARED_DIFFUSION``). Below 10 uA nothing changes, because the scaled devices keep 0.42 um there and grow in length.
     - ``test_the_cross_pair_is_on_its_nets_over_the_ratios_admitted`` (the block at 10.5 uA), ``test_scaled_groups_keep_their_ratios``, and ``pv_block_top`` (10.5 uA, alpha 4) in ``make sweep`` in CI.


Neuron
------

These findings of *Design review of the firing comparator plan* concern the leaky integrate-and-fire neuron and its tile (doc/lif_neuron.rst). The neuron's rows are judged on the netlist extracted from its layout, where every binding row is met and the six faults are caught (``signoff run signoff/lif_neuron.toml`` at commit 8510396, SIGNOFF PASS). The schematic figures are from commit 7e7c379 unless a row says otherwise, and the cell figures are those of doc/lif_neuron.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 27 8 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N2
     - A power-on reset released at 1.3 V brings the first spike at ss_cold near 56 us instead of 9 us, because the input stage needs about 1.28 to 1.40 V to work.
     - high
     - The tile's release is designed into 1.45 to 1.60 V.
     - Open: the tile's por_release and first_spike rows, with the tile's own issue.
   * - N3
     - EN falls during a spike, the one-shot's delay node stops at mid-supply and draws microamps, and the reset opens with VMEM anywhere between 0.9 V and 50 mV.
     - high
     - The internal enable ENI is EN or one-shot busy, so a started spike finishes. The delay node is held at VDD and the NMOS and PMOS bias gates at their rails while ENI is low.
     - The neuron's enable_in_spike, enable_in_spike_width and enable_in_spike_current rows after extraction: -1.13 to 0.09 mV, 55.6 to 79.9 ns and at most 5.83 nA (fs_hot), at commit 74730cb. On the schematic at the same commit: -2.72 to -1.83 mV, 35.6 to 54.6 ns and at most 5.84 nA. The one_shot cell bench shows the same on the cells.
   * - N4
     - At power-up with every node at 0 V, a one-shot whose state comes up set lets SPIKE follow VDD or fires a pulse after release.
     - medium
     - The delay node idles at VDD, so at power-up the delay capacitor holds the latch's reset active until VDD is up, while EN stays low through the ramp. The tile's power-on reset also clears the one-shot.
     - The power_up cell bench, which holds EN and FIRE low: on ramps of 1 us and 100 us SPIKE stays below 20 mV on the schematic and 0.092 V after extraction at every corner, and the state ends at 0 V (commit 8510396). A first design that idled the delay node at VSS came up set (doc/lif_neuron.rst). With EN high through the ramp the neuron fails: the comparator's output rises before its bias flows and sets the latch, and the neuron fires false spikes. Open: the tile's startup_quiet row.
   * - N5
     - hold_droop allows 0.2 nA on VMEM. Long channels buy no leakage, and a reset of 1 um by 4 um leaves 0.23 V after 40 ns, so reset_level fails.
     - medium
     - Budget of 0.2 nA. The reset is 1 um by 0.15 um, sized for 1 uA of input and the shortest spike at 85 C.
     - The membrane cell bench: 1.6 to 19.4 pA out of VMEM at 0.8 V with everything off, and 0.05 to 0.75 mV on VMEM after a 20 ns reset with 1 uA in, at every corner. The neuron's hold_droop (at most 2.00 mV, ff_hot) and reset_level (at most 0.47 mV, ss_hot) rows after extraction at commit 74730cb, and 2.16 mV and 0.74 mV on the schematic; the hold run leaves out the benches' clamp on VMEM, whose gmin current would offset the droop.
   * - N6
     - The mismatch rows read the long decks, so the neuron's, synapse's and tile's shares alone filled the hour of CI.
     - high
     - The mismatch rows read short benches of their own (rate100 and leak50 for the neuron), and the CI time is budgeted from measured runs.
     - rate100 and leak50 run 15 us and 26 us for the mismatch rows. The neuron's whole share of ``.ci/run`` on two cores, measured on a clean clone (813 s for ``signoff run signoff/lif_neuron.toml`` at commit e5f0a16, of 1429 s in all), and one run of each bench on the extracted netlist, are in doc/benches.rst, section Neuron, with the changes to the benches' steps and stops that brought the share under the 18 minutes of *cumulatecells architecture* (section CI time).
   * - N7
     - Three spec faults did not surely fail their row, because a broken neuron gave no figure or a leak source that was off while disabled.
     - medium
     - Every neuron bench prints a finite figure for a broken circuit, and hold_droop runs with ILEAK from a source that stays on.
     - The spike finder (``cumulatecells.checks.spikes``, tests/test_spikes.py) prints 0 for a rate below two spikes, reads each spike's reset level on its own and prints ``failed`` for a ratio over 0. The four spec faults of the neuron are planted in CI (tests/faults/, the [[fault]] entries of signoff/lif_neuron.toml) and each copy fails its own row after extraction at every corner with a finite figure: membrane_halved 166.9 to 208.4 kHz (rate_100n), leak_ratio_doubled 0 kHz (leak_rate), reset_gate_grounded 1117.2 to 1300.6 mV (reset_level) and leak_enable_left_on 800.0 mV (hold_droop), at commit 8510396. The rate deck stops a run whose SPIKE has been high for 0.35 us in all, so the copy whose reset is broken gives its figure in about 15 s a corner.
   * - N8
     - enable_in_spike could not fail, because the reset empties 1 pF in about 5 ns and nothing read the cut spike's width or the current after it.
     - medium
     - Rows enable_in_spike_width and enable_in_spike_current.
     - Both rows on the neuron's hold bench after extraction at every corner: 55.6 to 79.9 ns and at most 5.83 nA (fs_hot), at commit 74730cb.
   * - N9
     - A tap on the comparator's bias line for the one-shot fails LVS of the signed-off cell, and a new pin changes it.
     - medium
     - The neuron splits its own IBIAS: an NMOS diode, a PMOS copy into the comparator's IBIAS pin and an NMOS copy for the delay, gated by ENI, adding about 2.5 uA.
     - The one_shot cell bench: the copy is within 1.3% of the pin's current at every corner, and the one-shot draws 3.71 to 3.75 uA with its copy. Its lvs in ``signoff run signoff/lif_neuron.toml``. The neuron's lvs, which extracts the comparator to transistors with the rest of the block and matches 76 devices and 8 ports. The active_current (at most 21.63 uA), disabled_current (at most 5.33 nA) and spike_width (55.6 to 80.0 ns) rows after extraction at commit 8510396, against 21.57 uA, 5.32 nA and 35.7 to 54.7 ns on the schematic; the delay node's 16.8 fF of wiring lengthens the spike.
   * - N10
     - A power-on reset built on transistor thresholds cannot release within 1.45 to 1.60 V over the corners.
     - high for the tile
     - The tile's specification is locked only with the tile's issue.
     - Open: the tile's own review.
   * - N11
     - An energy of 100 pJ a spike is out of reach, because the comparator alone draws 18.2 to 19.0 uA with OUT low.
     - low
     - The stretch bound is 300 pJ.
     - The energy_per_spike stretch row reads 342.9 to 433.2 pJ after extraction (commit 8510396) and 314.8 to 405.0 pJ on the schematic, and misses at every corner, listed in signoff/pending.

Found in the neuron's runs
--------------------------

These were found by running the neuron's benches on its schematic, after extraction and at the crossings of doc/crossings.rst, and are not in *Design review of the firing comparator plan*.

.. list-table::
   :header-rows: 1
   :widths: 4 27 8 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NR1
     - The one-shot's delay node D, the latch's reset R (a plain inverter of D) and its state Q close a loop of three inversions with D's capacitor as its dominant pole, which has a stable point at mid-supply. At tt_hot on the schematic the first spike stopped there, with D at 0.75 V, R at 0.75 V and Q at 0.91 V, and SPIKE stayed high; the run at fs_hot and five mismatch samples did the same (commit 7c0273e with the benches' tone at 0.1 GHz).
     - high
     - R is D inverted with hysteresis: MIRNF lifts the middle of R's NMOS stack while R is high, so a high R holds Q at VSS through the latch's NOR wherever D is below the upper threshold (commit e03b7c0).
     - Every binding row met on the schematic and after extraction at every corner and in every sample (doc/lif_neuron.rst, section Rows after extraction).
   * - NR2
     - The benches could start the one-shot at an unstable point: the operating point landed on the loop's mid-supply point at sf_hot and in one mismatch sample after extraction, and large time steps across the comparator's wake, when EN rose, read a runt on FIRE that left the latch half set, which the gear method then held for the rest of the run.
     - medium
     - The fixture starts the one-shot's operating point at idle (a nodeset on D and Q), and its tone holds the step near 1 ns for about 90 ns after each change of EN (commit b156a64).
     - The same rows; doc/benches.rst, section Neuron, has the runs that showed it.
   * - NR3
     - At 1.62 V, -40 C and slow NMOS, the bias split's series switch starved IBIAS to 0.80 uA; spikes reached 120 ns.
     - medium
     - Each mirror branch is switched at its source (commit 8510396).
     - ``make crossings``
