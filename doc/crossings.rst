Crossings study of the firing comparator
========================================

The specification holds every row at ten corners, each a process at -40 or 85 C with 1.8 V and the wiring's resistance and capacitance following the devices. A front end also meets the supply anywhere from 1.62 to 1.98 V, wiring that does not follow the devices, and a threshold away from 0.9 V. The crossings below combine those ranges with the processes and temperatures where each is expected to hurt most. They are run once on the extracted block, outside CI, with the delay bench (the shortest) and the supply bench, and every row that these benches print is judged at each: delay_rise, delay_fall, active_current, disabled_current and the crossing finder's two rows.

The crossings are the corners of ``signoff/firing_comparator_crossings.toml``, whose rows repeat the limits of the locked rows (a test holds them equal), and ``make crossings`` runs them with ``signoff sim``. The wiring column gives the resistance and capacitance corner of the kit, where typical is the nominal one. Those corners move the kit's resistor and capacitor devices and leave the extracted wiring as it is: ff_hot with the high corners gave 7.2239 and 7.7012 ns (``make crossings`` at commit 1d28fac, before the stand-in below), and with the low ones 7.2239 and 7.7012 ns (``make sim`` at commit 3a558f0). The high-wiring crossing therefore adds 1 fF to ground on each inner node of the signal chain (P1, P2, X, Y, M, Z and ZB, through benches/wiring.inc), about a fifth of the largest node's extracted wiring and more than that on the others. No stand-in lowers the wiring, so the low-wiring crossing is the ss devices alone. A margin is the limit less the figure, so a negative margin misses. The last two columns are the crossing finder's largest difference from the deck's delay and the current that the reference took through IBIAS before the first step.

The figures are from ``make crossings`` in a clean clone of commit 57558ef, which exits 1 because one crossing misses a row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temp (C)
     - VDD (V)
     - Wiring
     - INN (V)
     - delay_rise (ns), margin
     - delay_fall (ns), margin
     - active_current (uA), margin
     - disabled_current (nA), margin
     - Crossing finder, largest (ps)
     - IBIAS taken (uA)
   * - typical
     - tt
     - 27
     - 1.8
     - typical
     - 0.9
     - 7.174, +2.826
     - 7.577, +2.423
     - 22.94, +2.057
     - 0.06089, +49.94
     - 0.0023
     - 1.249
   * - ss_cold_1v62
     - ss
     - -40
     - 1.62
     - high
     - 0.9
     - 8.65, +1.35
     - 8.256, +1.744
     - 19.16, +5.838
     - 0.04046, +49.96
     - 0.0015
     - 1.079
   * - ss_cold_1v98
     - ss
     - -40
     - 1.98
     - high
     - 0.9
     - 6.652, +3.348
     - 7.297, +2.703
     - 23, +1.997
     - 0.05517, +49.94
     - 0.0055
     - 1.249
   * - ff_hot_1v62
     - ff
     - 85
     - 1.62
     - low
     - 0.9
     - 7.71, +2.29
     - 7.824, +2.176
     - 22.86, +2.135
     - 2.788, +47.21
     - 0.0053
     - 1.248
   * - ff_hot_1v98
     - ff
     - 85
     - 1.98
     - low
     - 0.9
     - 7.122, +2.878
     - 7.747, +2.253
     - 23.65, +1.348
     - 3.824, +46.18
     - 0.0040
     - 1.253
   * - sf_cold_1v62
     - sf
     - -40
     - 1.62
     - typical
     - 0.9
     - 25.55, -15.55
     - 8.942, +1.058
     - 22.24, +2.759
     - 0.04091, +49.96
     - 0.0268
     - 1.244
   * - sf_hot_1v62
     - sf
     - 85
     - 1.62
     - typical
     - 0.9
     - 9.637, +0.3628
     - 8.377, +1.623
     - 22.85, +2.155
     - 0.1448, +49.86
     - 0.0024
     - 1.248
   * - fs_cold_1v62
     - fs
     - -40
     - 1.62
     - typical
     - 0.9
     - 8.638, +1.362
     - 8.931, +1.069
     - 16.26, +8.74
     - 0.04211, +49.96
     - 0.0048
     - 0.909
   * - fs_hot_1v62
     - fs
     - 85
     - 1.62
     - typical
     - 0.9
     - 8.368, +1.632
     - 8.561, +1.439
     - 22.55, +2.452
     - 4.722, +45.28
     - 0.0054
     - 1.247
   * - ff_hot_rc_high
     - ff
     - 85
     - 1.8
     - high, and 1 fF on each inner node
     - 0.9
     - 7.692, +2.308
     - 8.291, +1.709
     - 23.29, +1.709
     - 3.271, +46.73
     - 0.0052
     - 1.251
   * - ss_hot_rc_low
     - ss
     - 85
     - 1.8
     - low
     - 0.9
     - 8.317, +1.683
     - 8.619, +1.381
     - 22.97, +2.033
     - 0.1219, +49.88
     - 0.0039
     - 1.250
   * - ss_cold_inn0v8
     - ss
     - -40
     - 1.8
     - high
     - 0.8
     - 6.879, +3.121
     - 7.97, +2.03
     - 22.55, +2.45
     - 0.04439, +49.96
     - 0.0032
     - 1.247
   * - ss_cold_inn1v0
     - ss
     - -40
     - 1.8
     - high
     - 1
     - 6.98, +3.02
     - 7.251, +2.749
     - 22.58, +2.424
     - 0.04743, +49.95
     - 0.0033
     - 1.247


Findings
--------

Every crossing but one holds every row. At sf, -40 C and 1.62 V the rising edge takes 25.55 ns, 15.55 ns over the delay row, while the falling edge holds at 8.94 ns. This is the case of finding R23 of *Design review of the firing comparator plan* (section Found at the fourth review): the slow PMOS loads of the preamp take about 1.36 V of VSG at 3 uA, which leaves the input pair in triode at that supply. The block was not mended here, because a mend needs loads of another threshold or width, which costs offset or delay at the ten corners (doc/sizing.rst, points v1 and w1). The case is listed as ``miss:crossings:sf_cold_1v62`` in signoff/pending,.

At 1.62 V and -40 C with the slow NMOS (ss and fs), the reference takes only 1.079 and 0.909 uA of the 1.25 uA bias, because the enable switch in series with the reference diode runs out of gate drive (finding S1 of doc/design_review.rst). The active current falls with it, to 19.2 and 16.3 uA, and the delays still hold with 1.35 and 1.07 ns of margin. The supply ends move the active current by less than 1 uA (23.00 uA at ss_cold and 1.98 V, 23.65 uA at ff_hot and 1.98 V, against 23.29 uA at ff_hot and 1.8 V). 1 fF more on each inner node slows ff_hot by 0.47 ns on the rising edge and 0.59 ns on the falling edge (7.69 and 8.29 ns), so about 1 fF a node costs half a nanosecond at that corner. INN at 0.8 and 1.0 V at ss_cold leaves every row with at least 2 ns and 2.4 uA of margin.

The typical corner, tt at 27 C and 1.8 V, is also a corner of ``signoff/firing_comparator.toml``, where every row is judged at it in every signoff run, and doc/datasheet.rst reads its typical column there.
