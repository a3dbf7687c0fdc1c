Layout of the firing comparator
===============================

``blocks.firing_comparator(ibias).write_gds(path)`` draws the whole block with the library's own klayout.db geometry, and ``make layout`` writes it to ``build/firing_comparator.gds`` (``make layout POINT=w2`` draws another point of ``sizes.POINTS``). The generator is ``cumulatecells/blocks/firing_comparator/layout.py``. Every width, length and finger count comes from ``sizes.derive(ibias, point)``, the same call that sizes the schematic, and the connection of every device terminal is written once, in the net table ``NETS``. A test holds ``NETS`` to the committed netlist, so a changed net in the schematic fails ``make test`` until the table follows it. An ibias that the sizes refuse builds no GDS.

.. image:: images/firing_comparator.png
   :alt: the firing comparator drawn from its GDS

The picture is drawn by ``make images`` (``doc/images/draw.py``, KLayout in batch mode with the kit's layer properties).

Floorplan
---------

The block is drawn in the second floorplan of *cumulatecells architecture* (section Block floorplan): mirror-symmetric about a vertical axis, with every fast node routed locally on poly, li and met1. From the top:

.. list-table::
   :header-rows: 1

   * - Region
     - Left of the axis
     - On the axis
     - Right of the axis
   * - PMOS, in one n-well with an n+ ring (VDD)
     - MENP; a VDD dummy, MCPX, MCPX and MLP in one row
     - MUP1 and MUP2 in one row, sharing their VDD strip
     - MLN, MCPY, MCPY and a VDD dummy (the mirror image); the output mirror row MUPM, MPM, MPZ; MI1P; MI2P
   * - decision stage
     - MENN; MCLX and MDX in one row, sharing their X strip
     - MKX and MKY in one row, sharing their VSS strip
     - MDY and MCLY (the mirror image); the output pair MOX, MOY; MCLZ and MI1N in one row; MI2N
   * - input pair, in its own p+ ring
     -
     - MINP and MINN, ABBA, with a dummy at each end
     -
   * - bias
     - MTAIL and MREF in one row, with a dummy at the outer end
     - MREF's drain (NB); MSWR; MCLB
     - MTO, with a dummy at the outer end

Each row is one diffusion strip drawn by the primitives' row builder. Fingers share their source and drain strips, gates of one net are joined by a poly bar with an li strap, and a diode-connected gate is joined to its own drain. A row may mix lengths (MCLX at 0.15 um beside MDX at 1.25 um), and a bar may run out past the row's end strip to a contact of its own. The rows of the right half are built like those of the left half and placed mirrored, so that each load, copy and decision device has its mirror image across the axis. The input pair is the cell ``diff_pair_pair``, so the layout check finds it and its ring in the block (``make check-layout``). Its strips read the same from either end (T1 P1 T1 P2 T1 P2 T1 P1 T1 between the dummies), so the row is its own mirror image.

Each load and its copy share a gate bar and a VDD strip: P1 is the bar under MCPX and MLP, joined to MLP's drain, and the pull-up MUP1 sits beside it on the axis. The X half of the decision stage lies directly under MCPX, with MCLX and MDX sharing the X strip that is in line with the copies' X strip, so X drops straight down on met1. The cross pair's gates cross the axis on li: Y's bar over MKX reaches across to MKY's Y drain, and X's bar under MKY reaches back to MKX's X drain. The output stage and the driver sit at the right end beside the Y half (finding R21 of *Design review of the firing comparator plan*), with the output mirror above the output pair and their M strips in line. Y reaches MOY on met1 above the decision stage, and X reaches MOX on li under the Y half.

ABBA puts MINP's drains at the pair's outer drain strips and MINN's beside the axis. P1 joins its drains by a met1 strap below the pair and rises over the pair through a gap between two strips, straight to the loads' bar. P2 joins its drains above the pair, over INN's strap, and rises between the cross pair's VSS and Y strips. Where P1 rises is taken from the pair's own strip list (the rightmost gap that lies left of P2's join and clear of the cross pair's X strip), and so are the joins, so the pair of the half_width_input fault (MINP in two fingers, T1 P2 T1 P1 T1 P2 T1) builds and connects too (finding R18). A test builds both pairs and checks that every strip and every gate of the block is on the net that ``NETS`` gives it.

Only IBIAS, T1, T2, EN, ENB and OUT use met2. A test extracts the block's nets from its GDS and finds no met2 on P1, P2, X, Y, M, Z or ZB. T1 joins the pair's sources on met2 across the middle of the pair and drops to the tail's drains, and T2 drops from the output pair to MTO. EN and ENB run on met2 around the block's outer edge, EN outside ENB: EN from its pin on the left edge to the top (MUP1, MUP2 and MUPM) and to the bottom (MSWR), ENB from the enable inverter at the left to the top and the bottom, with one stub down to each clamp. NB is a short bias row whose bars are strapped by one met1 line with a contact on every finger (finding R19). The pins INP and INN are met1 lines inside the block below the pair's ring, half a micron above the NB strap, and IBIAS and OUT are met2 pads.

The pair's ring carries the decision stage's sources on its top side and joins the outer ring on its left side. The n-well ring is strapped on met1 on its top, left and right sides; its bottom side, which X, Y, P1, P2, M and Z cross, is tap and li only. Rings have their contacts 4 um apart, and the netlist that signoff extracted in the CI run of commit 8c99806 holds 915 resistors. The block is 32.4 um by 19.8 um (639.7 um2), against 853.2 um2 for the first drawing.

The first drawing (commits 1f894bb to aa79023) placed three tiers of device rows, PMOS, NMOS and bias, with a routing channel of met2 tracks between each pair of tiers, one track for each net. It was clean in drc and lvs and met every binding row after extraction, with 9.24 and 9.84 ns at ss_hot, but the channels put two to five times the planned wiring on every fast node. Its figures stay below beside the second drawing's.

Checks
------

signoff's drc (the kit's KLayout deck and Magic's full rules), lvs and pex pass for the block; lvs matched 31 devices and 7 ports in the CI run of commit 8c99806. ``make sweep`` also draws the block at ibias = 5 uA (``pv_block_5u``), whose unit devices are 0.5 um wide and whose decision devices are 2.5 um long, and runs it through drc, lvs and pex with the primitive variants. That block moves the loads out to meet the longer X half, bridges NB over the reference switch and raises the links above the decision stage, and it showed four faults of placement that the default sizes did not: P1's contact beside the loads' bar, the OUT pin's via 0.135 um under OUT's jog, ZB's link across MI2N's source and NB's strap across the switch's IBIAS strip. The raised links then left notches of 0.075 um above the decision rows' contact pads, so a link now either overlaps each pad or clears it by the met1 spacing.

A wide cross pair reaches higher than the X half beside it. At 1.175 um, the width that the doubled_cross_ratio fault draws, the X strip's contacts met the X link's contact and the Y bar's pad lay just above the links (finding R22 of doc/design_review.rst). The generator now joins the X link to such a strip on li, keeps the links the met1 spacing clear of a pad above them as well as below, and runs the cross pair's Y strip on to its bar. ``make sweep`` draws that cross pair (``pv_block_wide_cross``, alpha 2.8) and the widest block that the sizes admit (``pv_block_top``: ibias = 10.5 uA and alpha 4, a cross pair of 1.765 um, the clamps and MUPM as wide as the devices beside them). ``make cross-widths`` draws the block with MKX and MKY at every width from 0.42 to 4.0 um in 5 nm steps and runs all 717 cells through drc and lvs. At commit fe14a56 every cell passed both, and the block at its default point was unchanged (XOR of the GDS).

The layout check passes on the block's input pair (closed p+ ring, eight fingers between dummies shorted to the common source). The faults of the block are in ``signoff/firing_comparator.toml``:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - open_tail
     - the met2 drop from the pair's T1 line to the tail's T1 line left out
     - lvs of the block
   * - half_width_input
     - MINP at 4 um in two fingers, in the sizes, so schematic and layout both change; the pair row becomes BAB
     - spec:offset
   * - doubled_cross_ratio
     - MKX and MKY at twice their width (1.175 um), in the sizes; the copy is clean in drc and lvs
     - spec:hysteresis, with 76 to 115 mV after extraction
   * - enable_left_on
     - MSWR's gate on VDD in the schematic and in ``NETS``; the generator then takes VDD from the n-well ring down the left edge and along the bottom edge to the switch's gate
     - spec:disabled_current
   * - guard_ring_segment
     - the right side of every ring left out
     - the layout check, on the pair's own cell and on the block
   * - poly_spacing
     - inner strips 0.2 um wide
     - drc of cc_input_pair; the block's generator refuses these gate bars, so the fault builds the pair's cell alone

The simulations use the KLU solver (``options = "klu"`` in the configuration), because the extracted supplies make large resistor meshes, which the Sparse solver factors slowly.

Wiring
------

signoff reports one wiring figure for the whole block (82.6 fF for the second drawing, 102.6 fF for the first). ``make wiring`` (``cumulatecells/checks/wiring.py``) sums, for each node of the signal path and for NB, every capacitor with a terminal on it in the netlist that signoff extracted and simulated: the capacitance to ground and the coupling to other nets, both counted in full, and prints it beside the node's aim from *cumulatecells architecture* (section Block floorplan). A node over its aim is reported, not failed, because an aim is the layout's and not a row of the specification. With RC extraction a node is split into pieces named ``NODE__*``, which are summed as one node, and a capacitor between two pieces of the same node is counted once. For X, P1 and Z of the first drawing the same sums taken from Magic's own extraction file (``flat.ext``: the node's substrate capacitance plus every coupling line) gave 3.895, 7.562 and 3.171 fF, against 3.90, 7.56 and 3.17 fF from the netlist.

The first drawing's column is from ``make layout`` and ``signoff run signoff/firing_comparator.toml --only drc,lvs,pex`` in a clone of commit aa79023, the second's from the signoff run of e1 at commit add435f below, both summed by ``make wiring``. The largest parts are the second drawing's, split by the other terminal of each capacitor.

.. list-table::
   :header-rows: 1

   * - Node
     - Aim (fF)
     - First drawing (fF)
     - Second drawing (fF)
     - Largest parts, second drawing (fF)
   * - P1
     - 3.5
     - 7.56
     - 5.55
     - VDD 1.70, INP 1.10, ground 0.81, T1 0.81, X 0.56
   * - P2
     - 3.5
     - 7.74
     - 4.50
     - VDD 1.68, INN 0.72, T1 0.64, ground 0.49, Y 0.43
   * - X
     - 2.0
     - 3.90
     - 3.77
     - ground 1.99, P1 0.56, VDD 0.38, Y 0.31, ENB 0.27
   * - Y
     - 2.0
     - 4.23
     - 3.31
     - ground 1.33, VDD 0.73, P2 0.43, X 0.31, ENB 0.19
   * - M
     - 2.0
     - 4.99
     - 1.10
     - VDD 0.55, Z 0.16, ground 0.10, Y 0.10
   * - Z
     - 2.0
     - 3.17
     - 1.65
     - VDD 0.54, ground 0.37, ZB 0.31, M 0.16
   * - ZB
     - 2.0
     - 3.60
     - 1.75
     - VDD 0.68, ground 0.44, Z 0.31, OUT 0.27
   * - OUT
     -
     - 2.42
     - 1.50
     - VDD 0.75, ground 0.37, ZB 0.27
   * - NB
     - 7.0
     - 14.41
     - 10.02
     - ground 7.23, T1 0.89, INP 0.62, T2 0.57, IBIAS 0.39

M, Z and ZB meet their aims. P1, P2, X, Y and NB miss theirs. To see where the wiring of a missed node lies, pieces of the second drawing's GDS were cut out one at a time and the GDS extracted again (``signoff run ... --only pex`` on the edited GDS, with labels added on the nodes). X was cut on state B3 of the table below, whose X is drawn as at add435f (3.77 fF), and P1 and P2 on state B2 (5.48 and 4.45 fF):

- X: its path to MOX, the li line under the Y half with MOX's bar, is 1.18 fF of the 3.77 fF. The copies' X drain with the met1 drop to the X half is 0.81 fF (0.42 fF of it to P1, across the copies' gates). The X half and the cross pair alone are 1.78 fF, most of it to ground from the decision devices' gate bars and the cross pair's X strap. The output stage beside the Y half sets the first part (finding R21), and the X half alone is near the 2 fF aim, so the aim cannot be met with this floorplan.
- P1 and P2: the pair's drains, P1's join and its riser up to the decision stage are 2.37 fF (INP 1.03, T1 0.66), and P2's drains and join 1.62 fF (INN 0.71, T1 0.63). The coupling to INP and INN comes mostly from the drain strips' li and met1 beside the input gates, which a contacted drain strip keeps. The remaining 3.1 and 2.8 fF lie above the pair: the risers, the loads' gate bars over the n-well and the copies' gates beside X and Y, which give 1.7 fF to VDD on each node.
- NB: its gate bars run over nine fingers of 2 um in two rows, 25 um in all, and the strap ties them over the gap between the rows. 7.23 fF of the 10.02 fF goes to ground.

The attempts on the second drawing, each at e1, with the extracted delay from ``signoff sim signoff/firing_comparator.toml delay --corner ss_hot`` on the netlist that the same state extracted (working states before commit add435f):

.. list-table::
   :header-rows: 1

   * - State
     - Change
     - Rise, fall at ss_hot (ns)
     - P1, P2, X, Y, NB (fF)
   * - B1
     - the second floorplan as first drawn: P1 rising over the pair's left dummy and across to the loads' bar, X's link to the cross pair on met1, the input pins 0.14 um above the NB strap
     - 8.35, 8.63
     - 6.18, 4.45, 3.92, 3.38, 10.37
   * - B2
     - P1 rising between its leftmost drain and the source strip beside it, straight to the loads' bar; X's link to the cross pair on li at the X half's strap, which P1's riser crosses; the input pins 0.5 um above the NB strap
     - not run
     - 5.48, 4.45, 4.02, 3.38, 9.89
   * - B3
     - 0.5 um of air between X's li line and the pair's ring, and between the Y link and the n-well ring
     - 8.32, 8.62
     - 5.55, 4.50, 3.77, 3.31, 9.89
   * - add435f
     - MSWR in a row of its own, so that a scaled ibias, whose unit devices are narrower than MSWR, still draws
     - 8.32, 8.62
     - 5.55, 4.50, 3.77, 3.31, 10.02

Schematic and extracted figures
-------------------------------

Both columns are at the default point e1. The schematic column is from ``signoff sim signoff/firing_comparator.toml BENCH --schematic`` for each bench at commit 9fbb42c, whose sizes are those of e1 now, and doc/benches.rst repeats it at commit 6d61d89. The extracted column is from the signoff run of e1 in the second floorplan at commit add435f above. Each figure is the worst over the ten corners, or over the 40 mismatch samples of the rows with samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted, first drawing
     - Extracted, second drawing
   * - delay_rise (ns)
     - at most 10
     - 6.52 (ss_hot)
     - 9.24 (ss_hot)
     - 8.32 (ss_hot)
   * - delay_fall (ns)
     - at most 10
     - 6.57 (ss_hot)
     - 9.84 (ss_hot)
     - 8.62 (ss_hot)
   * - offset at tt_cold (mV, abs(mean) + 3 sigma)
     - 15
     - 11.58
     - 13.68
     - 13.89
   * - offset at tt_hot (mV)
     - 15
     - 11.48
     - 13.56
     - 13.80
   * - hysteresis (mV)
     - 5 to 40
     - 17.56 to 28.89
     - 17.41 to 28.72
     - 17.31 to 28.58
   * - hysteresis_mismatch at tt_cold (mV)
     - 5 to 40
     - 11.64 to 30.47
     - 12.07 to 27.65
     - 13.85 to 28.90
   * - hysteresis_mismatch at tt_hot (mV)
     - 5 to 40
     - 17.88 to 35.11
     - 18.22 to 32.57
     - 20.13 to 33.74
   * - active_current (uA)
     - at most 25
     - 23.27 (ff_hot)
     - 23.28 (ff_hot)
     - 23.29 (ff_hot)
   * - disabled_current (nA)
     - at most 50
     - 5.26 (fs_hot)
     - 5.28 (fs_hot)
     - 5.28 (fs_hot)
   * - wakeup (ns)
     - at most 200
     - 45.13 (fs_cold)
     - 66.75 (ss_cold)
     - 58.32 (fs_cold)
   * - wakeup_quiet (mV)
     - at most 200
     - 0.04 (ff_cold)
     - 2.66 (ff_cold)
     - 2.70 (ss_hot)
   * - delay_1v_step, stretch (ns)
     - at most 10
     - 7.17 (sf_cold)
     - 9.56 (sf_cold)
     - 8.22 (sf_cold)
   * - icmr_high, stretch (ns)
     - at most 10
     - 38.74 (ss_cold); no edge at sf_cold and sf_hot
     - 46.28 (ss_cold); no edge at sf_cold and sf_hot
     - 46.79 (ss_cold); no edge at sf_cold and sf_hot
   * - icmr_low, stretch (ns)
     - at most 10
     - 8043 (fs_cold)
     - 5414 (tt_cold); no falling edge at ss_cold and fs_cold
     - 8332 (ss_cold); no falling edge at fs_cold
   * - area, stretch (um2)
     - at most 2500
     -
     - 853.2
     - 639.7

Every binding row holds after extraction at every corner and over the samples. The first drawing's column is from the CI run of a clean clone of commit 7adeaea (``bash .ci/run``, two cores, an empty HOME). The same command on a clean clone of commit 809a8ef, whose drawing of e1 differs from add435f only in the OUT pin's via, ended in SIGNOFF PASS with all six faults caught. It gave every figure of the second drawing's column again within 0.03 mV and 0.001 ns, except wakeup_quiet (2.96 mV), and ``make wiring`` gave the wiring table's figures again, with OUT at 1.52 fF. The offset moves by a few tenths of a millivolt between the two drawings although the sizes are the same. Each finger of the extracted netlist draws its own mismatch, and the two drawings list their fingers in another order, so the same seeds give another draw. The wake-up at ss_cold falls from 66.75 to 57.80 ns with NB's wiring, inside the 60 ns target, and the worst wake-up is now 58.32 ns at fs_cold. e1 costs headroom at a high input common mode: its 5-unit tail takes more VSG from the loads, and with INN at 1.2 V the rising delay at tt_cold is 39.47 ns after extraction. icmr_high and icmr_low are stretch rows, and their misses are listed in ``signoff/pending`` with the second drawing's figures. The delay misses the 8 ns target on the schematic's allowance and meets the 9 ns after extraction, and the offset misses its 12.5 mV target, with the margins above to its row. The offset is estimated from 40 samples, whose sigma has a 95% interval of about 0.82 to 1.28 times the estimate, so the 500-sample run may still find the row missed.

The second drawing gives e1 8.32 and 8.62 ns at ss_hot after extraction, against 9.24 and 9.84 ns for the first drawing: 1.22 ns of the falling edge's delay came back, and 0.38 ns of margin to the 9 ns target. *cumulatecells architecture* expected 7.68 and 8.13 ns with every fast node at its aim, and the goal set for the second floorplan was 8.2 ns or less at e1, a margin of 18% on the row. The drawing misses that goal by 0.42 ns on the falling edge, because X, Y, P1 and P2 stay over their aims. The energy of one decision at the worst corner, VDD times the worst active current times the worst delay, falls from 1.8 V x 23.28 uA x 9.84 ns = 0.41 pJ to 1.8 V x 23.29 uA x 8.62 ns = 0.36 pJ, short of the goal of 0.34 pJ or less.

Attempts
--------

The block reached its present drawing in two floorplans and four drawn points, and an output buffer was tried on the schematic and left out. The figures of each attempt are those of its own commit.

First floorplan
~~~~~~~~~~~~~~~

The delay rows are the ones that wiring moves. The figures below are the worst delay, at ss_hot in every case, from ``make layout netlist`` and ``signoff sim signoff/firing_comparator.toml delay --corner ss_hot`` in a clean clone of each commit, with the wiring of the nodes summed from the netlist that run extracted. The row "e1 on A3" was run on a working state between commits 6db06aa and 9fbb42c. States A1 to A3 are at the trade's point w2, which gave 7.14 ns rise and 7.31 ns fall on the schematic.

.. list-table::
   :header-rows: 1

   * - State
     - Change
     - Rise, fall (ns)
     - P1, P2, X, Y, M, Z, ZB (fF)
   * - A1 (commit 1f894bb)
     - first floorplan: the pair at the right, the decision devices left of it, one loads row with its copies, rings with dense contacts
     - 11.58, 11.44
     - 9.44, 6.50, 6.79, 5.31, 2.89, 4.07, 2.97
   * - A2 (commit f6394f6)
     - decision stage under the copies, loads and copies in two rows, fast nodes kept a row apart
     - 10.84, 11.75
     - 9.18, 9.36, 4.27, 6.19, 6.01, 3.90, 3.68
   * - A3 (commit 6db06aa)
     - no dummies on the loads' drains, output pair beside the Y half
     - 10.68, 11.68
     - 7.82, 7.79, 5.10, 6.63, 3.74, 3.90, 3.68
   * - e1 on A3
     - sizes: preamp tail 5 units, output tail 3 units; EN and ENB also kept off the fast nodes' rows
     - 9.62, 10.47
     -
   * - A4, e1 (commit 9fbb42c)
     - the clamps' ENB gates to channel B, the bias tier slid clear of the NMOS stubs, output pair back beside the X half, tracks packed from both sides of the channel
     - 9.24, 9.84
     - 7.56, 7.74, 3.90, 4.23, 4.99, 3.17, 3.60

Removing the wiring of one group of nodes at a time from the netlist of e1 on A3 (every capacitor with a terminal on it deleted, one ngspice run each at ss_hot) showed where the delay goes: without Y the fall delay drops by 1.8 ns and without X the rise by 1.3 ns; Z is worth 0.9 and 1.2 ns, P1 and P2 0.6 to 0.8 ns each, ZB 0.4 to 0.5 ns and M 0.2 to 0.4 ns. With no wiring at all the netlist gives 6.38 and 6.46 ns, within 0.15 ns of the schematic.

Tried and not kept: tracks packed from the top only with no rows kept apart (w2: 10.78 and 11.64 ns); every fast node kept a row apart from every other net (w2: 11.30 and 11.83 ns); the copies slid onto stubs of their own nets (e1: 9.83 and 10.65 ns). Sizes were also tried on the schematic with the measured wiring added as capacitors (``--at cwirep=8f --at cwirexy=5.5f --at cwirez=3.8f --at cwirem=3.7f``): decision devices 1 um long gained about 1 ns, and with loads 1 um long as well (1.2 ns) they left the smallest of 40 hysteresis samples at 4.21 mV, under the 5 mV row, with an offset of 14.11 mV on the schematic; loads 1 um long alone gained 0.35 ns, and with the tails of e1 cost 0.7 mV of offset; a 5-unit preamp tail with the 4-unit output tail gained 1.2 ns but sits at the 25 uA row by its budget. e1 gained 0.94 ns on that model, lowered the offset on the schematic from 12.37 to 11.58 mV and draws 23.27 uA at ff_hot.


The point chosen again after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

e1 and w2 were drawn and extracted in the second floorplan, and so were two points that spend e1's regained delay margin on longer loads and copies: e2 (1.2 um by 1.15 um) and e3 (1.2 um by 1.2 um), with e1's tails. Each ran at commit add435f in a copy of the tree of its own on two cores, as ``make layout netlist POINT=NAME``, then ``signoff run signoff/firing_comparator.toml -D netlist=build/netlist --only drc,lvs,pex,spec``, then ``make wiring``, then ``signoff sim signoff/firing_comparator.toml delay -D netlist=build/netlist --corner sf_cold --at vdd=1.62``. drc, lvs and pex passed for every point. The offset and hysteresis figures come from the run logs of the 40 samples at each of tt_cold and tt_hot. The active current is at full steering, the worst of the supply bench's cases, at ff_hot.

.. list-table::
   :header-rows: 1

   * - Point
     - Loads and copies W / L (um); tails (units)
     - Worst delay (ns)
     - Active current (uA)
     - Offset abs(mean) + 3 sigma, tt_cold / tt_hot (mV)
     - Hysteresis samples, least to greatest, tt_cold / tt_hot (mV)
     - Wake-up at ss_cold (ns)
     - Delay at 1.62 V, sf_cold, rise / fall (ns)
   * - e1
     - 1.2 / 1.1; 5 and 3
     - 8.62 (ss_hot)
     - 23.29
     - 13.89 / 13.80
     - 13.85 to 28.90 / 20.13 to 33.74
     - 57.80
     - 25.55 / 8.94
   * - w2
     - 1.2 / 1.1; 4 and 4
     - 9.56 (ss_hot)
     - 20.91
     - 14.67 / 14.52
     - 12.74 to 32.02 / 18.77 to 36.96
     - 60.62
     - 12.26 / 8.39
   * - e2
     - 1.2 / 1.15; 5 and 3
     - 8.77 (ss_hot)
     - 23.28
     - 14.72 / 14.54
     - 13.76 to 25.50 / 19.89 to 30.56
     - 58.50
     - 67.33 / 9.73
   * - e3
     - 1.2 / 1.2; 5 and 3
     - 8.94 (ss_hot)
     - 23.26
     - 14.09 / 13.94
     - 13.87 to 27.37 / 20.04 to 32.29
     - 58.60
     - no edge / no edge

The wiring of each node, from ``make wiring`` in the same runs:

.. list-table::
   :header-rows: 1

   * - Point
     - P1
     - P2
     - X
     - Y
     - M
     - Z
     - ZB
     - OUT
     - NB (fF)
   * - e1
     - 5.55
     - 4.50
     - 3.77
     - 3.31
     - 1.10
     - 1.65
     - 1.75
     - 1.50
     - 10.02
   * - w2
     - 5.55
     - 4.50
     - 3.77
     - 3.31
     - 1.10
     - 1.65
     - 1.74
     - 1.49
     - 9.98
   * - e2
     - 5.57
     - 4.55
     - 3.76
     - 3.32
     - 1.10
     - 1.65
     - 1.75
     - 1.50
     - 10.02
   * - e3
     - 5.61
     - 4.61
     - 3.76
     - 3.34
     - 1.10
     - 1.65
     - 1.75
     - 1.50
     - 10.02

The longer loads add up to 0.11 fF on P1 and P2, and the wiring of the other nodes stays within 0.04 fF. Every point meets every binding row after extraction. w2 takes 9.56 ns at ss_hot, over the 9 ns that the choice allows. Of e1, e2 and e3, which meet it, e1 has the most margin on the offset row (1.11 mV, against 0.28 and 0.91 mV), so e1 stays the default point. None of them draws 21 uA or less, so the preference for such a point does not arise.

The longer loads did not lower the offset in these runs. The change that they should bring is a few tenths of a millivolt (0.15 um shorter loads raised the pooled offset of 240 samples by 0.84 to 0.87 mV in doc/sizing.rst), while each point's 40 samples are one draw, and a sigma from 40 samples is known only to about -18% and +28% (95%). The 500-sample run will tell the points apart better. The longer loads also take headroom: at 1.62 V and sf_cold e1's rising edge takes 25.55 ns, e2's 67.33 ns, and e3 gives no edge within the bench's window. That supply is outside the specification's corners and is listed as a ``miss:`` row for the crossings study.

Output buffer fallback
~~~~~~~~~~~~~~~~~~~~~~

Because the extracted delay is over 9 ns, the fallback that finding R2 of *Design review of the firing comparator plan* names was started on the schematic. ``python -m cumulatecells.study.fallback build/fallback`` writes three netlists in which the complementary self-biased differential amplifier of *High speed comparator circuit for broadband transmitter architecture* (section 3.2.1, figure 3.8(b)) replaces the output stage (MOX, MOY, MTO, MPM, MPZ, MUPM). Its NMOS and PMOS pairs take X and Y, the branch on Y drives Z, and the other branch is the self-bias node of both tails. That node keeps the name M, so the wiring capacitors of the benches still find it. A PMOS switch on ENB in series with the PMOS tail and an NMOS clamp of the bias node turn it off while EN is low. All its devices are 0.15 um long. Each variant ran through ``signoff sim signoff/firing_comparator.toml BENCH --schematic -D netlist=build/fallback/NAME``, the delay bench with the wiring measured on the drawn block added as capacitors (``--at cwirep=8f --at cwirexy=5.5f --at cwirez=3.8f --at cwirem=3.7f``), at commit 4c73d47.

.. list-table::
   :header-rows: 1

   * - Variant
     - NMOS pair, tail; PMOS pair, tail; switch W (um)
     - Delay with wiring, ss_hot (ns)
     - active_current (uA)
     - wakeup_quiet (V)
   * - e1 (output stage as drawn)
     -
     - 9.42, 9.81
     - 23.27
     - 0.00004
   * - c1
     - 1, 1; 2, 2; 4
     - 8.57, 8.61
     -
     -
   * - c2
     - 0.84, 1.68; 1.68, 3.36; 4
     - 8.37, 8.43
     - 37.85 (ff_hot)
     - 1.82 (ss_cold)
   * - c3
     - 0.42, 0.84; 0.84, 1.68; 2
     - 8.44, 8.45
     - 28.95 (ff_hot)
     - 1.82 (ff_cold)

The buffer gains 1.0 to 1.4 ns but fails two rows, so it is not taken into the block. X and Y swing only between about 0.09 and 1.07 V (tt_hot), because their loads are NMOS diodes, and at 1.07 V the PMOS device on the high side still conducts: with INP at INN + 50 mV c3 draws 28.95 uA at ff_hot, 5.7 uA more than e1 (c2: 37.85 uA). When EN rises again X and Y both start at VSS, which turns the whole PMOS pair on, so Z and OUT go high at once and the block fires with its input below the threshold (1.82 V against the 0.2 V of wakeup_quiet). Offset and hysteresis are unchanged (c2: 11.58 mV, least VH sample 11.30 mV at tt_cold). A buffer of this kind needs inputs that swing nearly rail to rail and a defined output when both inputs sit together, which the decision stage does not provide.

Not done
--------

The per-node wiring is read from the netlist by the project's own sum, because signoff reports only the cell's total. The aims on P1, P2, X, Y and NB are missed, as recorded above. The output buffer fallback was measured on the schematic only. Antenna rules are not run by signoff.
