Layout of the firing comparator
===============================

``blocks.firing_comparator(ibias).write_gds(path)`` draws the whole block with the library's own klayout.db geometry, and ``make layout`` writes it to ``build/firing_comparator.gds``. The generator is ``cumulatecells/blocks/firing_comparator/layout.py``. Every width, length and finger count comes from ``sizes.derive(ibias, point)``, the same call that sizes the schematic, and the connection of every device terminal is written once, in the net table ``NETS``. A test holds ``NETS`` to the committed netlist, so a changed net in the schematic fails ``make test`` until the table follows it. An ibias that the sizes refuse builds no GDS.

.. image:: images/firing_comparator.png
   :alt: the firing comparator drawn from its GDS

The picture is drawn from the GDS by ``make images`` (``doc/images/draw.py``, KLayout in batch mode with the kit's layer properties).

Floorplan
---------

The block is three tiers of device rows with a routing channel between each pair of tiers, inside an outer p+ ring (VSS):

.. list-table::
   :header-rows: 1

   * - Tier, top to bottom
     - Rows, left to right
   * - PMOS, in one n-well with an n+ ring (VDD)
     - MENP; MLP and MLN; MUP1 and MUP2; MCPX and MCPY with dummies; MUPM; MPZ and MPM; MI1P; MI2P
   * - channel A
     - one met2 track for each net between the PMOS and NMOS tiers
   * - NMOS
     - MENN; the input pair in its own p+ ring; MOX; MCLX; MDX; MKX; MKY; MDY; MCLY; MOY; MCLZ; MI1N; MI2N
   * - channel B
     - one met2 track for each net between the NMOS and bias tiers
   * - bias
     - MSWR; MCLB; MREF and the preamp tail MTAIL with dummies; the output tail MTO with dummies

Each row is one diffusion strip drawn by the primitives' row builder: fingers share their source and drain strips, gates of one net are joined by a poly bar, and a diode-connected gate is joined to its drain on li. The input pair interleaves its two devices in units of two fingers (ABBA, 2 um fingers), begins and ends on the common source with a shorted dummy, and is the cell ``diff_pair_pair``, so the layout check of the primitives finds it and its ring in the block (``make check-layout``). The loads row carries no dummies, because a dummy at its ends would be tied to P1 or P2 and add its gate to those nodes.

The PMOS rows are mirrored, so every row faces its channel with its drains and gates, and its sources face a rail: the n-well ring's top side for the PMOS tier, the outer ring's bottom side for the bias tier, and a VSS track of channel B for the NMOS tier. Every terminal reaches its track by one met1 stub, and a track runs only between the net's outermost stubs. The router packs the tracks of a channel from both sides: a net fed mostly from above takes a row near the top, one fed mostly from below a row near the bottom, and a net whose stub from above lands on another net's stub from below is put above it. X and Y, Z and ZB, and P1 and P2 never run side by side in neighbouring rows, and neither does a fast node beside EN or ENB. The rows of the upper and lower tiers are centred on the rows they serve (the copies on the decision stage, the diode loads and the bias row on the pair) and slid by up to 1 um to keep their stubs off the stubs of other nets. EN and ENB, the only signal nets in both channels, cross the NMOS tier on met1 at its left. The input pair's ring and the n-well ring carry met1 only on the sides that no stub crosses; their other sides are tap and li.

The decision stage sits under the copies with the X devices left of the Y devices (MCLX, MDX, MKX, then MKY, MDY, MCLY), so X and Y stay about 7 um long. The input pair sits left of it under the diode loads, and P1 and P2 run from the pair to the copies' gates. MOX sits at the left end of the decision stage and MOY at its right end, beside the output mirror and the inverters, so M, the node that loads the delay least, crosses the decision stage from MOX to the mirror.

Rings have their contacts 4 um apart. The first floorplan (A1 below), with the densest row of contacts, extracted to 1,749 resistors, 1,032 of them on VSS and 477 on VDD, because signoff's extraction keeps every resistor (``extresist simplify off``). The block as drawn now extracts to 899.

Checks
------

signoff's drc (the kit's KLayout deck and Magic's full rules), lvs (31 devices and 7 ports) and pex pass for the block. The layout check passes on the block's input pair (closed p+ ring, eight fingers between dummies shorted to the common source). The faults of the block are in ``signoff/firing_comparator.toml``:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - open_tail
     - the pair's source stubs stop a track short of the T1 track
     - lvs of the block
   * - half_width_input
     - MINP at 4 um in two fingers, in the sizes, so schematic and layout both change
     - spec:offset
   * - doubled_cross_ratio
     - MKX and MKY at twice their width, in the sizes
     - spec:hysteresis
   * - enable_left_on
     - MSWR's gate on VDD in the schematic and in ``NETS``; the router then brings VDD to the bias row
     - spec:disabled_current
   * - guard_ring_segment
     - the right side of every ring left out
     - the layout check, on the pair's own cell and on the block
   * - poly_spacing
     - inner strips 0.2 um wide
     - drc of cc_input_pair; the block's generator refuses these gate bars, so the fault builds the pair's cell alone

The simulations use the KLU solver (``options = "klu"`` in the configuration). With the Sparse solver a ramp run on the extracted netlist took 19.8 s, 13.3 s of it factoring the matrix of 556 equations; with KLU it took 8.3 s, and offset and hysteresis agreed within 2 uV.

Wiring
------

signoff reports one wiring figure for the whole block (102.6 fF). ``make wiring`` (``cumulatecells/checks/wiring.py``) sums, for each node of the signal path, every capacitor with a terminal on it in the netlist that signoff extracted and simulated: the capacitance to ground and the coupling to other nets, both counted in full. With RC extraction a node is split into pieces named ``NODE__*``, which are summed as one node, and a capacitor between two pieces of the same node is counted once. For X, P1 and Z the same sums taken from Magic's own extraction file (``flat.ext``: the node's substrate capacitance plus every coupling line) gave 3.895, 7.562 and 3.171 fF, against 3.90, 7.56 and 3.17 fF from the netlist.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - Largest parts (fF)
   * - P1
     - 7.56
     - VDD 1.90, P2 1.43, ground 1.16, EN 1.08
   * - P2
     - 7.74
     - VDD 1.88, P1 1.43, ground 1.35
   * - X
     - 3.90
     - ground 2.06, Y 0.56
   * - Y
     - 4.23
     - ground 2.14, P2 0.69, X 0.56
   * - M
     - 4.99
     - EN 1.57, ground 0.79, VDD 0.78
   * - Z
     - 3.17
     - ground 0.87, ZB 0.87
   * - ZB
     - 3.60
     -
   * - OUT
     - 2.42
     -

Every node is two to five times the 1.5 fF that the floorplan aimed at. Traced from the GDS, the wire of X is 18 um of met1 stubs, a 7.3 um met2 track and 4.1 um2 of poly, and in Magic's values the edges (40 aF per um of met1 or li, 38 of met2, 55 of poly) count for more than the areas. P1 and P2 also carry gate bars and gate ends (2.7 um2 of poly outside the gates) and 1.5 um2 of met1 over the n-well, which give most of their 1.9 fF to VDD. A layout with abutted devices and local li and met1 in place of channel tracks would be needed to come near 1.5 fF.

Delay and the attempts
----------------------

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

Output buffer fallback
----------------------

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

Schematic and extracted figures
-------------------------------

Both columns are at commit 9fbb42c (point e1). The schematic column is from ``signoff sim signoff/firing_comparator.toml BENCH --schematic`` for each bench, and the extracted column from ``signoff run signoff/firing_comparator.toml``. Each figure is the worst over the ten corners, or over the 40 mismatch samples of the rows with samples. At 9fbb42c the tt_hot samples came from two rows of the project's own; the locked offset and hysteresis_mismatch rows now draw their samples at both tt_cold and tt_hot, and the CI run of a clean clone of commit 7adeaea (``bash .ci/run``, two cores, an empty HOME) gave every extracted figure of the table again.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - delay_rise (ns)
     - at most 10
     - 6.52 (ss_hot)
     - 9.24 (ss_hot)
   * - delay_fall (ns)
     - at most 10
     - 6.57 (ss_hot)
     - 9.84 (ss_hot)
   * - offset at tt_cold (mV, abs(mean) + 3 sigma)
     - 15
     - 11.58
     - 13.68
   * - offset at tt_hot (mV)
     - 15
     - 11.48
     - 13.56
   * - hysteresis (mV)
     - 5 to 40
     - 17.56 to 28.89
     - 17.41 to 28.72
   * - hysteresis_mismatch at tt_cold (mV)
     - 5 to 40
     - 11.64 to 30.47
     - 12.07 to 27.65
   * - hysteresis_mismatch at tt_hot (mV)
     - 5 to 40
     - 17.88 to 35.11
     - 18.22 to 32.57
   * - active_current (uA)
     - at most 25
     - 23.27 (ff_hot)
     - 23.28 (ff_hot)
   * - disabled_current (nA)
     - at most 50
     - 5.26 (fs_hot)
     - 5.28 (fs_hot)
   * - wakeup (ns)
     - at most 200
     - 45.13 (fs_cold)
     - 66.75 (ss_cold)
   * - wakeup_quiet (mV)
     - at most 200
     - 0.04 (ff_cold)
     - 2.66 (ff_cold)
   * - delay_1v_step, stretch (ns)
     - at most 10
     - 7.17 (sf_cold)
     - 9.56 (sf_cold)
   * - icmr_high, stretch (ns)
     - at most 10
     - 38.74 (ss_cold); no edge at sf_cold and sf_hot
     - 46.28 (ss_cold); no edge at sf_cold and sf_hot
   * - icmr_low, stretch (ns)
     - at most 10
     - 8043 (fs_cold)
     - 5414 (tt_cold); no falling edge at ss_cold and fs_cold
   * - area, stretch (um2)
     - at most 2500
     -
     - 853.2

Every binding row holds after extraction at every corner and over the samples, and the whole signoff run of a clean clone of commit 83dd93e (``bash .ci/run``, two cores) ends in SIGNOFF PASS with the same figures. e1 costs headroom at a high input common mode: its 5-unit tail takes more VSG from the loads, and with INN at 1.2 V the rising delay at tt_cold is 24.06 ns on the schematic, where w2 gave 9.37 ns. icmr_high is a stretch row, and its misses are listed in ``signoff/pending``. The trade's runs of e1 on the schematic (commit 39451cf, ``python3 -m cumulatecells.study.trade run e1 -j 6``, then ``summary e1``) give 7.83 ns with 2 fF on each inner node, VH - 3.5 sigma of 7.66 mV at tt_cold, and a lowest supply at which every corner switches of 1.62 V, 20 mV above w2's; at 1.62 V its rising delay at sf_cold is 14.80 ns, where w2 gave 8.91 ns. That case has a ``miss:`` row for the crossings study, which findings R14 and R17 of the review depend on. The delay misses the 9 ns that *cumulatecells architecture* expected with wiring, and the offset misses its 12.5 mV target, each with the margin above to its row. The offset is estimated from 40 samples, whose sigma has a 95% interval of about 0.82 to 1.28 times the estimate, so the 500-sample run may still find the row missed. The stretch rows icmr_low and icmr_high are listed in ``signoff/pending`` with their extracted figures.

Not done
--------

The per-node wiring is read from the netlist by the project's own sum, because signoff reports only the cell's total. The 1.5 fF per node of the floorplan and the 9 ns delay target are not met, and the output buffer fallback was measured on the schematic only. Antenna rules are not run by signoff.
