Sizing trade of the firing comparator
=====================================

The comparator's figures move with a handful of sizes: the length of the preamp loads and their copies, which sets most of the offset, the headroom at a low supply and part of the delay, and the two tails, which set the speed and the supply current. The trade measures five points on these axes with the project's own benches, on netlists that xschem writes from the schematic with the junction areas (ad, as, pd, ps) of the kit's symbols. The trade chose w2. The drawn block's wiring then slowed w2 past the delay row, and the default point of ``cumulatecells/blocks/firing_comparator/sizes.py``, the one that CI's signoff run judges, is now e1, which is w2 with one unit moved from the output tail to the preamp tail (doc/layout.rst). e2 and e3 are e1 with loads and copies 1.15 and 1.2 um long. e1, w2, e2 and e3 were drawn and extracted again in the block's second floorplan, and e1 stayed the default, with the most margin on the offset row among the points within 9 ns after extraction (doc/layout.rst, section The point chosen again after extraction).

Points
------

Every point runs at ibias = 10 uA (one unit is 1.25 uA) and shares the rest of the sizes listed in doc/firing_comparator.rst: an input pair of 8 um by 1 um in two fingers (four fingers of 2 um since the layout, so that the pair interleaves as ABBA), decision devices 1.25 um long with alpha 1.40, output NMOS of 0.84 um by 0.5 um, an output mirror of 0.42 um by 0.15 um and the enable devices and inverters as drawn. u1 is the starting point of *cumulatecells architecture* (section Starting point), and u2 and u3 are its two neighbours there. w1 and w2 shorten the loads, which trades offset for delay and supply headroom.

.. list-table::
   :header-rows: 1

   * - Point
     - Loads and copies W / L (um)
     - Preamp tail (units)
     - Output tail (units)
     - Budget (units, uA)
   * - u1
     - 1.2 / 1.25
     - 4
     - 4
     - 17, 21.25
   * - u2
     - 1.2 / 1.25
     - 4
     - 3
     - 16, 20.00
   * - u3
     - 1.2 / 1.25
     - 5
     - 4
     - 20, 25.00
   * - w1
     - 1.2 / 1.0
     - 4
     - 4
     - 17, 21.25
   * - w2
     - 1.2 / 1.1
     - 4
     - 4
     - 17, 21.25

Runs
----

``make trade`` runs the trade outside CI. For each point, ``python -m cumulatecells.study.trade run`` writes the point's sizes into a copy of the schematic, netlists it with xschem into ``build/sizing/POINT/netlist`` and runs ``signoff sim signoff/firing_comparator.toml --schematic -D netlist=build/sizing/POINT/netlist`` on the benches:

.. list-table::
   :header-rows: 1

   * - Run
     - Benches
     - Setting
   * - base
     - delay, ramp, supply, wakeup
     - 1.8 V, the ten corners, 40 mismatch samples at tt_cold and at tt_hot
   * - wired
     - delay, ramp, supply, wakeup
     - as base, with ``--at cwire=2f``
   * - wiring
     - delay
     - ``--at cwire=1f,1.5f,3f``
   * - cwirep, cwirexy, cwirem, cwirez
     - delay
     - 2 fF on one group of inner nodes alone
   * - low
     - delay
     - VDD, EN and the bias source's supply from 1.8 V to 1.3 V in 20 mV steps
   * - held
     - delay
     - as low, with the bias source's supply held at 1.8 V (``--at vsource=1.8``)

The wiring allowance is ``benches/wiring.inc``, a capacitor to ground on each of P1, P2, X, Y, M, Z and ZB (doc/benches.rst). The schematic is not edited for it. The summary that the same command prints reads every run's log, takes the worst over the corners, works out the statistics of the samples, and finds the lowest supply down to which the block switches at 50 mV overdrive, both edges within 100 ns, at every corner and at every step above it. The binding rows count signoff's own verdicts in its output. A missing log, or a figure that is neither a number nor ``failed``, stops the summary with an error.

Figures
-------

Run at commit 56b7ecc in a clean clone, as ``make trade J=8``. Every worst delay at 1.8 V is the falling edge at ss_hot, and every worst delay at 1.62 V is the rising edge at sf_cold. The samples are signoff's seeds 1 to 40.

.. list-table::
   :header-rows: 1

   * - Figure
     - u1
     - u2
     - u3
     - w1
     - w2
   * - Worst delay (ns)
     - 7.79
     - 7.84
     - 6.91
     - 7.00
     - 7.31
   * - with 1 fF on each inner node (ns)
     - 8.45
     - 8.53
     - 7.48
     - 7.65
     - 7.96
   * - with 1.5 fF on each inner node (ns)
     - 8.77
     - 8.88
     - 7.77
     - 7.97
     - 8.28
   * - with 2 fF on each inner node (ns)
     - 9.10
     - 9.23
     - 8.06
     - 8.29
     - 8.61
   * - with 3 fF on each inner node (ns)
     - 9.75
     - 9.94
     - 8.65
     - 8.93
     - 9.25
   * - with 2 fF on P1 and P2 alone (ns)
     - 8.01
     - 8.05
     - 7.10
     - 7.21
     - 7.52
   * - with 2 fF on X and Y alone (ns)
     - 8.39
     - 8.43
     - 7.42
     - 7.59
     - 7.90
   * - with 2 fF on M alone (ns)
     - 7.83
     - 7.87
     - 6.94
     - 7.04
     - 7.34
   * - with 2 fF on Z and ZB alone (ns)
     - 8.24
     - 8.38
     - 7.32
     - 7.45
     - 7.76
   * - Active current, INP at INN + 50 mV (uA)
     - 20.47 (ff_hot)
     - 19.34 (ff_hot)
     - 24.14 (ff_hot)
     - 20.48 (ff_hot)
     - 20.47 (ff_hot)
   * - Active current, INP at INN - 50 mV (uA)
     - 15.67 (ff_hot)
     - 15.67 (ff_hot)
     - 19.21 (sf_hot)
     - 15.68 (ff_hot)
     - 15.68 (ff_hot)
   * - Active current, INP at 0.4 V (uA)
     - 15.54 (ff_hot)
     - 15.54 (ff_hot)
     - 19.00 (ff_hot)
     - 15.53 (ff_hot)
     - 15.53 (ff_hot)
   * - Active current, INP at 1.4 V (uA)
     - 20.84 (ff_hot)
     - 19.65 (ff_hot)
     - 24.43 (ff_hot)
     - 20.89 (ff_hot)
     - 20.87 (ff_hot)
   * - Disabled current (nA)
     - 5.26 (fs_hot)
     - 5.26 (fs_hot)
     - 5.27 (fs_hot)
     - 5.26 (fs_hot)
     - 5.26 (fs_hot)
   * - Wake-up (ns)
     - 48.96 (ss_cold)
     - 44.80 (fs_cold)
     - 49.99 (ss_cold)
     - 47.77 (fs_cold)
     - 47.99 (ss_cold)
   * - Hysteresis over the corners (mV)
     - 15.89 (sf_cold) to 28.29 (fs_hot)
     - 15.89 (sf_cold) to 28.28 (fs_hot)
     - 17.17 (sf_cold) to 28.64 (fs_hot)
     - 15.64 (sf_cold) to 28.04 (fs_hot)
     - 15.75 (sf_cold) to 28.15 (fs_hot)
   * - Offset abs(mean) + 3 sigma, tt_cold (mV)
     - 11.22
     - 11.21
     - 10.55
     - 12.75
     - 12.03
   * - VH mean and sigma, tt_cold (mV)
     - 18.57, 3.71
     - 18.58, 3.71
     - 19.52, 3.42
     - 18.39, 3.72
     - 18.47, 3.71
   * - VH least to greatest, tt_cold (mV)
     - 9.76 to 29.60
     - 9.77 to 29.59
     - 11.44 to 29.69
     - 9.55 to 29.40
     - 9.65 to 29.47
   * - Offset abs(mean) + 3 sigma, tt_hot (mV)
     - 11.32
     - 11.32
     - 10.63
     - 12.79
     - 12.10
   * - VH mean and sigma, tt_hot (mV)
     - 24.71, 3.52
     - 24.70, 3.52
     - 25.41, 3.17
     - 24.44, 3.52
     - 24.55, 3.52
   * - VH least to greatest, tt_hot (mV)
     - 16.16 to 35.05
     - 16.16 to 35.06
     - 17.78 to 34.78
     - 15.88 to 34.74
     - 16.00 to 34.86
   * - VH - 3.5 sigma at tt_cold (mV)
     - 5.59
     - 5.59
     - 7.57
     - 5.38
     - 5.47
   * - VH + 3.5 sigma at tt_hot (mV)
     - 37.03
     - 37.04
     - 36.49
     - 36.76
     - 36.87
   * - Offset with 2 fF, tt_cold and tt_hot (mV)
     - 11.22, 11.32
     - 11.21, 11.32
     - 10.54, 10.63
     - 12.75, 12.79
     - 12.03, 12.11
   * - Worst delay at 1.62 V (ns)
     - 13.40 (sf_cold)
     - 13.53 (sf_cold)
     - no edges at sf_cold
     - 7.57 (sf_cold)
     - 8.91 (sf_cold)
   * - with the bias source at 1.8 V (ns)
     - 13.50 (sf_cold)
     - 13.62 (sf_cold)
     - no edges at sf_cold
     - 7.58 (sf_cold)
     - 8.93 (sf_cold)
   * - Lowest switching supply (V)
     - 1.62
     - 1.62
     - 1.64
     - 1.58
     - 1.60
   * - Binding rows met at 1.8 V, bare and with 2 fF
     - 11 of 11, 11 of 11
     - 11 of 11, 11 of 11
     - 11 of 11, 11 of 11
     - 11 of 11, 11 of 11
     - 11 of 11, 11 of 11

Every point meets all eleven binding rows on the schematic at 1.8 V, with and without 2 fF on each inner node. The allowance moves the offset by at most 0.01 mV and VH by at most 0.06 mV at any point, so the mismatch figures with it are left out of the table except the offset.

Each femtofarad on every inner node adds about 0.65 ns at ss_hot (0.57 ns at u3). X and Y take the largest share (0.59 ns of the 1.30 ns that 2 fF add at w2), then Z and ZB (0.45 ns), P1 and P2 (0.21 ns) and M (0.03 ns). The layout should therefore keep the wiring of X, Y, Z and ZB shortest.

Other mismatch draws
--------------------

A sigma from 40 samples is known only to about -18% and +28% (95%). To see how far one draw moves the mismatch figures, u1 and w2 were run again with five other draws of 40 samples (``--seed`` 2 to 6, signoff's seeds 20001 to 60040), and all 240 samples of each point were pooled. Run at commit fb9be33, as ``python3 -m cumulatecells.study.trade draws u1 w2 --seeds 2,3,4,5,6 -j 8``, after the runs above.

.. list-table::
   :header-rows: 1

   * - Draw
     - Offset abs(mean) + 3 sigma, tt_cold / tt_hot (mV), u1
     - w2
     - VH - 3.5 sigma at tt_cold, VH + 3.5 sigma at tt_hot (mV), u1
     - w2
   * - seeds 1 to 40
     - 11.22 / 11.32
     - 12.03 / 12.10
     - 5.59, 37.03
     - 5.47, 36.87
   * - --seed 2
     - 11.38 / 11.54
     - 12.44 / 12.56
     - 6.44, 36.16
     - 6.40, 35.93
   * - --seed 3
     - 13.57 / 13.70
     - 14.59 / 14.68
     - 6.19, 38.15
     - 6.09, 37.98
   * - --seed 4
     - 11.48 / 11.60
     - 12.33 / 12.43
     - 3.63, 38.16
     - 3.55, 37.97
   * - --seed 5
     - 13.38 / 13.50
     - 14.35 / 14.45
     - 4.90, 40.74
     - 4.85, 40.50
   * - --seed 6
     - 12.80 / 12.87
     - 13.52 / 13.57
     - 3.73, 38.43
     - 3.69, 38.23
   * - all 240 samples
     - 11.91 / 12.03
     - 12.78 / 12.87
     - 4.97, 38.23
     - 4.90, 38.03

Over the 240 samples, VH is 18.86 mV with sigma 3.97 mV at tt_cold and 24.99 mV with sigma 3.78 mV at tt_hot for u1, and 18.74, 3.96, 24.83 and 3.77 mV for w2. Every one of the 240 samples of each point lies inside the hysteresis row (least 8.49 mV, greatest 37.29 mV). The offset of one 40-sample draw ranges over up to 2.6 mV, so a point cannot be told from its neighbour by the draw that CI runs alone. Loads 0.15 um shorter (w2 against u1) raise the pooled offset by 0.84 to 0.87 mV.

Chosen point
------------

The trade chose w2, and w2 was the default until the block was drawn. Since then the default is e1, a 5-unit preamp tail and a 3-unit output tail with w2's loads, because w2 missed the delay row after extraction in the first floorplan (doc/layout.rst gives the drawn points and the choice of e1). On the schematic, w2 is the only point of the trade that meets every design target of *cumulatecells architecture* (section Sizing) on the draw that CI judges: 7.31 ns at the worst corner, 8.61 ns with 2 fF on each inner node, 20.87 uA at full steering, an offset of 12.03 and 12.10 mV and VH inside the row by 3.5 sigma at both temperatures. u1 and u2 take more than 9 ns with the allowance (9.10 and 9.23 ns), u3 draws 24.43 uA against the 21 uA target and stops switching at sf_cold at 1.62 V, and w1's offset is over 12.5 mV.

Over the 240 pooled samples w2 misses two targets by little. Its offset of 12.78 and 12.87 mV is over the 12.5 mV target by up to 0.37 mV, 2.1 mV inside the 15 mV row, and VH - 3.5 sigma at tt_cold is 4.90 mV against the 5 mV target. u1 keeps the offset target with 240 samples (12.03 mV) but misses the VH target as well (4.97 mV), and it misses the 9 ns target with the allowance by 0.10 ns. The trade is taken for w2 because the extracted delay is the less certain of the two figures: the offset changes little after extraction, while the allowance of 2 fF is an estimate, and at 3 fF u1 is at 9.75 ns against w2's 9.25 ns. w2 also keeps 20 mV more supply headroom (below). The hysteresis target is not met by any point over 240 samples, because sigma_VH is near 3.96 mV rather than the 3.7 mV that the target assumed. Both are design targets, not rows. The offset and hysteresis_mismatch rows hold in the 40-sample run of CI. The 500-sample run of e1 after extraction is in doc/benches.rst: 12.37 and 12.28 mV of offset, inside the 12.5 mV target, and VH - 3.5 sigma_VH of 7.91 mV at tt_cold.

Low supply
----------

The loads' length sets the lowest supply. At sf_cold (slow PMOS, fast NMOS, -40 C) the diode-connected loads take the largest VSG, and the input pair leaves saturation once VDD - VSG falls close to the pair's source node. With loads 1.25, 1.1 and 1.0 um long the block switches down to 1.62, 1.60 and 1.58 V, and sf_cold is the corner that fails first at every point. The rising edge slows steeply near that edge: w2 at sf_cold takes 8.91 ns at 1.62 V and 13.82 ns at 1.60 V, and gives no edge at 1.58 V. The 5-unit preamp tail of u3 needs more VSG, and it stops switching at sf_cold at 1.62 V.

The bias reference limits the supply as well. In the low run at 1.62 V, at every point, the bench's source delivers 0.909 uA in place of 1.25 uA at fs_cold, and 1.078 uA at ss_cold. Held at 1.8 V it still delivers only 0.978 and 1.148 uA, with the IBIAS pin at 1.70 and 1.65 V, so the limit is in the block and not in the source. The enable switch MSWR (1 um by 0.15 um) passes the reference current to the diode MREF, whose drain sits near 0.8 V at the slow-NMOS cold corners, and its gate is at EN, which is at VDD. With body effect the switch has too little gate drive once VDD falls toward 1.62 V, and the IBIAS pin rises until the source runs out of compliance. At 1.8 V the pin sits at 0.79 V or less at every corner and the full 1.25 uA flows. The lower bias current slows the block but does not stop it, and no 1.8 V row is affected. It is recorded as an open finding in doc/design_review.rst, because the next release sets its reset window from the lowest switching supply.

Against the architecture's table
--------------------------------

The figures for u1, u2 and u3 in *cumulatecells architecture* (section Starting point) came from sketch netlists outside the project. These figures differ by more than 0.3 ns or 0.5 mV:

.. list-table::
   :header-rows: 1

   * - Figure
     - Architecture
     - Here
     - Why
   * - u1, VH mean at -40 C
     - 19.3 mV
     - 18.57 mV
     - another draw (see below)
   * - u1, VH least to greatest
     - 11.1 to 31.7 mV
     - 9.76 to 35.05 mV
     - another draw
   * - u1, VH - 3.5 sigma at -40 C
     - 6.6 mV
     - 5.59 mV
     - follows from the VH mean and sigma of another draw
   * - u1, offset at -40 / 85 C
     - 12.7 / 12.4 mV
     - 11.22 / 11.32 mV
     - another draw
   * - u1, worst delay at 1.62 V
     - 11.04 ns (sf_cold)
     - 13.40 ns (sf_cold)
     - the block sits 20 mV above its lowest supply (see below)
   * - u1, lowest supply
     - switches at 1.62 V, not at 1.5 V at sf_cold and sf_hot
     - 1.62 V, no edges at sf_cold at 1.60 V
     - the architecture gives no step between 1.5 and 1.62 V
   * - u2, worst delay at 1.62 V
     - 11.14 ns (sf_cold)
     - 13.53 ns (sf_cold)
     - as u1
   * - u3, VH mean at -40 / 85 C
     - 20.2 / 26.1 mV
     - 19.52 / 25.41 mV
     - another draw
   * - u3, VH least to greatest
     - 12.7 to 32.0 mV
     - 11.44 to 34.78 mV
     - another draw
   * - u3, offset at -40 / 85 C
     - 11.8 / 11.7 mV
     - 10.55 / 10.63 mV
     - another draw
   * - u3, worst current at INN + 50 mV
     - 23.0 uA
     - 24.14 uA (ff_hot)
     - not traced

The sketch also drew sample N with seed N, but ngspice draws each device's mismatch in the order that the netlist lists the devices, and the project's netlist from xschem lists them in another order, so the same seeds give other samples. The sketch's netlists are not in the project, so this cause is inferred and was not confirmed by a run. The draws above show that a change of draw alone moves the offset of u1 by up to 2.4 mV and its VH mean at -40 C by up to 1.9 mV, more than any difference listed. The ramp of the project's bench (1.25 mV/us against the sketch's 2.5 mV/us) lowers VH by 0.15 to 0.17 mV (doc/benches.rst, section Ramp slope), which accounts for part of the lower VH means. At sf_cold the rising delay of u1 is 7.60 ns at 1.66 V, 9.03 ns at 1.64 V and 13.40 ns at 1.62 V, and the block gives no edge at 1.60 V. The plan's 11.04 ns lies between the 1.64 and 1.62 V figures, so the sketch had about 10 mV more headroom at sf_cold than the project's netlist. Holding the bias source's supply at 1.8 V changes the figure by 0.1 ns, so the source is not the cause. The cause of the 1.1 uA difference in u3's current was not found either. The other figures agree within the bounds: the worst delays at 1.8 V within 0.20 ns, the currents of u1 and u2 within 0.04 uA, u1's delays with 1, 2 and 3 fF (8.45, 9.10, 9.75 ns against 8.59, 9.25, 9.92 ns) within 0.17 ns, its disabled current and its wake-up.

Checks of the summary
---------------------

signoff does not judge the trade's own figures, so each kind was set against a second reading at one point. For w2 at commit 56b7ecc, signoff's rows in the base run's output give 7.311 ns at ss_hot for delay_fall, 20.868 uA at ff_hot for active_current and 12.027 mV for the offset row's mean + 3 sigma at tt_cold, the same as the summary's 7.31 ns, 20.87 uA and 12.03 mV. signoff's mismatch line for the same samples gives a sigma of the hysteresis of 3.71 mV, as does the summary. The lowest supply of w2 was read by hand from the low run's output: at sf_cold both edges come at 1.60 V (13.82 and 7.23 ns) and neither at 1.58 V, and every other corner switches at 1.58 V, as the summary gives. The summary's statistics and its picks of the worst, the least and the lowest supply are covered by tests/test_trade.py, with a hand-worked mean and sigma and each pick tried with its values in both orders.

Sizing model
------------

``python -m cumulatecells.blocks.firing_comparator.sizing`` (``make sizing``) predicts the block's figures from its sizes and prints each beside the figure that the last signoff run simulated. CI runs it after ``signoff run``. It reads build/signoff/firing_comparator/report.json and the spec/values.csv beside it, and it fails when the report, a row or a value is missing, garbled or not a finite number, or when ngspice cannot run. A prediction outside its tolerance is printed as a miss, and each miss must have a ``miss:sizing:FIGURE`` row in signoff/pending. A miss without its row fails the command, and so does a row whose prediction is back within its tolerance.

The model takes its device figures from the kit's models, through one ngspice run at each corner that it predicts. The run finds the operating points of the schematic's netlist in the benches' fixture with INP at INN - 50 mV, at INN and at INN + 50 mV, and the saturation current of each driver device at full gate drive. It also sweeps a replica of the decision latch: the Y side fed by its copy current at balance, the X side forced from 0 V to VDD. The X side's sink current rises while the cross device leaves triode, then falls as the cross device on Y steals Y's current, and rises again on the X diode. The first maximum is the fold at which the latch trips, and the fold current over the copy current is the ratio that the hysteresis and the decision stage use in place of the drawn alpha. The same sweep is repeated with 1 mV more threshold on each of the four devices, which gives the fold's sensitivity to each.

Each node's capacitance is summed, over the devices that the block's net table (``NETS`` in layout.py) puts on the node, from the kit's charge matrix at the operating point (for a diode-connected device, the gate and drain block of the matrix), the overlap capacitances to terminals off the node and the drain and source junctions. The wiring of each node is added from the netlist that signoff extracted, as ``make wiring`` reads it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
   * - Preamp lag
     - tau_p = C_P / gm of the load at balance; the pair's current fraction settles from its value at -50 mV towards its value at +50 mV and passes the trip fraction r / (1 + r) after tau_p ln((f_after - f_before) / (f_after - f_trip)), with r the fold ratio
   * - Decision slew
     - X (Y on the falling edge) rises from its low level to the latch's balance point, where the diode carries the trip current / (1 + r) (EKV, from the diode's operating point), on the net current i_copy,X - r i_copy,Y, which rises from zero with tau_p
   * - Regeneration
     - tau = C_X / ((r - 1) gm_d), t = tau ln((VOH - VOL) / (2 dVi)), with dVi the imbalance that the net current sets in one tau; zero when dVi is more than half the swing
   * - Output stage
     - rising edge: M falls through its swing, then Z rises to VDD / 2, both on the output tail's current (I = C dV / t); falling edge: M recovers with C_M / gm of MPM, then Z falls to VDD / 2 on the tail current
   * - Driver
     - each inverter takes its load through VDD / 2 at the saturation current of the device that pulls (I = C dV / t)
   * - Hysteresis
     - twice the trip point, the input difference at which the pair (EKV, its slope factor and specific current from gm / ID at balance) splits its tail as r : 1
   * - Offset sigma
     - the pair's threshold mismatch, plus the loads' and the copies' each times (gm / ID) / (gm / ID of the pair), plus the latch's share (below)
   * - Sigma of the hysteresis
     - both trip points move with the same four latch devices, whose roles swap between the edges, so the hysteresis takes the sum of a device's two sensitivities and the offset half their difference, each over the pair's gm / ID
   * - Active current
     - the budget, 19 units of ibias / 8 at e1

The threshold sigma of each device is the kit's own: the constants sw_mm_vth0 of nfet_01v8 and pfet_01v8 in the kit's models_global.spice (3.356 and 5.856 mV um) over the square root of W L mult, and for nfet_01v8 the length, width and area terms of its delvto line, which the script reads from the kit. With all three terms MDX has 8.28 mV, 1.79 times what its area alone gives (the hand calculation of ``test_kit_threshold_sigma_by_hand`` in tests/test_sizing.py), most of it from the width term (1.55) of a 0.42 um device.

The comparison claims 25% on a delay, 3 mV on the hysteresis, 5% on the active current and 30% on either sigma, because a sigma from 40 samples is known only to -18% and +28% (95%).

Figures of e1 after extraction, from ``make sizing`` in ``bash .ci/run`` at commit e65f919, on that run's signoff report:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Error
   * - delay_rise, ss_hot (worst)
     - 8.00 ns
     - 8.32 ns
     - -3.8%
   * - delay_rise, tt_cold / tt_hot
     - 6.45 / 7.45 ns
     - 6.50 / 7.74 ns
     - -0.8% / -3.8%
   * - delay_fall, ss_hot (worst)
     - 7.05 ns
     - 8.62 ns
     - -18.2%
   * - delay_fall, tt_cold / tt_hot
     - 5.56 / 6.59 ns
     - 6.99 / 8.13 ns
     - -20.5% / -18.9%
   * - Hysteresis, tt_cold / tt_hot
     - 18.73 / 24.87 mV
     - 19.75 / 25.41 mV
     - -1.02 / -0.54 mV
   * - Offset sigma, tt_cold / tt_hot
     - 3.85 / 3.87 mV
     - 4.61 / 4.57 mV
     - -16.6% / -15.2%
   * - Sigma of the hysteresis, tt_cold / tt_hot
     - 3.30 / 2.92 mV
     - 3.45 / 3.14 mV
     - -4.4% / -7.1%
   * - Active current, worst (ff_hot)
     - 23.75 uA
     - 23.29 uA
     - +2.0%

Every prediction is within its tolerance, so signoff/pending holds no ``miss:sizing`` row. At ss_hot the rising edge splits into 1.73 ns of preamp lag, 4.11 ns of decision slew, 0.71 ns for M, 1.09 ns for Z and 0.37 ns in the driver. The regeneration term is zero at all three corners, because the net current into X sets an imbalance of more than half the swing within one tau. The chain is slew limited at 50 mV overdrive, as *cumulatecells architecture* (section Sizing) expects. The fold ratio is 1.25 at tt_cold and tt_hot and 1.28 at ss_hot, against the drawn 1.40. At tt_cold, with INP at INN, the nodes hold 25.2 fF of devices and 5.6 fF of wiring on P1, 11.3 and 3.8 fF on X, 1.8 and 1.1 fF on M, and 2.6 and 1.7 fF on Z.

The falling edge is predicted 18% to 21% short at all three corners, while the rising edge is within 4%. The output stage follows X on both edges, because MOX, whose gate is X, drives the mirror's diode node M. On the rising edge X is the side of the latch that wins, and M falls as soon as X passes the balance point. On the falling edge X is the side that loses, and the mirror keeps sourcing into Z until X has fallen. In a transient of the delay bench at tt_cold on the extracted netlist of commit 91995c9 (the run deck of ``signoff sim signoff/firing_comparator.toml delay --corner tt_cold``, with the inner nodes written out), Y passes the middle of its swing 3.9 ns after the falling step and X only at 6.3 ns, and Z crosses VDD/2 with X. The model starts the output stage at the balance point on both edges, so on the falling edge it leaves out the time that X takes to fall. The offset sigma is predicted 15% to 17% low at both temperatures. The model counts the pair, the loads, the copies and the latch, and leaves out the output stage. It also refers the loads' and the copies' mismatch through gm / ID at balance rather than at the trip point. Neither cause was confirmed by a run.

Not done here
-------------

The 500-sample run of e1 after extraction is in doc/benches.rst, section Characterisation runs, and the delay after extraction and the node capacitances of the layout are in doc/layout.rst. The trade used 40 samples a point at 1.8 V, and pooled draws for u1 and w2 alone. The low-supply runs have no mismatch. The delay at 1.62 V was not repeated with the wiring allowance.
