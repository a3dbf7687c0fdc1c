Crossings study
===============

The specification holds every row at ten corners, each a process at -40 or 85 C with 1.8 V and the wiring's resistance and capacitance following the devices. A front end also meets the supply anywhere from 1.62 to 1.98 V, wiring that does not follow the devices, and a threshold away from 0.9 V. The crossings below combine those ranges with the processes and temperatures where each is expected to hurt most. They are run on the extracted blocks, outside CI, by ``make crossings``, which runs the comparator and the neuron and fails when either misses a row.

Firing comparator
-----------------

The comparator's crossings are run with the delay bench (the shortest), the ramp bench and the supply bench, and every row that these benches print is judged at each: delay_rise, delay_fall, hysteresis, active_current, disabled_current and the crossing finder's four rows.

The crossings are the corners of ``signoff/firing_comparator_crossings.toml``: the supply crossings of ``signoff/supply_crossings.toml``, which it includes, and the wiring and threshold crossings of its own. Its rows repeat the limits of the locked rows (a test holds them equal), and ``make crossings`` runs them with ``signoff sim``. The wiring column gives the resistance and capacitance corner of the kit, where typical is the nominal one. Those corners move the kit's resistor and capacitor devices and leave the extracted wiring as it is: ff_hot with the high corners gave 7.2239 and 7.7012 ns (``make crossings`` at commit 1d28fac, before the stand-in below), and with the low ones 7.2239 and 7.7012 ns (``make sim`` at commit 3a558f0). The high-wiring crossing therefore adds 1 fF to ground on each inner node of the signal chain (P1, P2, X, Y, M, Z and ZB, through benches/wiring.inc), about a fifth of the largest node's extracted wiring and more than that on the others. No stand-in lowers the wiring, so the low-wiring crossing is the ss devices alone. A margin is the limit less the figure, so a negative margin misses. The last two columns are the crossing finder's largest difference from the deck's delay and the current that the reference took through IBIAS before the first step. The crossing finder's difference from the ramp deck's trip points is at most 0.00005 mV at every crossing.

The figures are from ``make crossings`` in a clean clone of commit 116f65c, which exits 2 because the comparator misses two rows at one crossing. The delay and supply benches gave the same figures at commit 57558ef.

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
     - hysteresis (mV), margin
     - Crossing finder on the delay, largest (ps)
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
     - 23.19, +16.81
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
     - 19.84, +14.84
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
     - 19.04, +14.04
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
     - 24.42, +15.58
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
     - 23.52, +16.48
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
     - 55.95, -15.95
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
     - 27.68, +12.32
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
     - 21.9, +16.9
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
     - 28.72, +11.28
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
     - 23.6, +16.4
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
     - 27.21, +12.79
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
     - 18.69, +13.69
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
     - 19.34, +14.34
     - 0.0033
     - 1.247


Every crossing but one holds every row. At sf, -40 C and 1.62 V the rising edge takes 25.55 ns, 15.55 ns over the delay row, while the falling edge holds at 8.94 ns, and the hysteresis is 55.95 mV, 15.95 mV over its row, with trip points at +35.68 and -20.27 mV and so a nominal offset of 7.70 mV. This is the case of finding R23 of *Design review of the firing comparator plan* (section Found at the fourth review): the slow PMOS loads of the preamp take about 1.36 V of VSG at 3 uA, which leaves the input pair in triode at that supply. The block was not mended here, because a mend needs loads of another threshold or width, which costs offset or delay at the ten corners (doc/sizing.rst, points v1 and w1). The two cases are listed as ``miss:crossings:sf_cold_1v62_delay_rise`` and ``miss:crossings:sf_cold_1v62_hysteresis`` in signoff/pending. Elsewhere the hysteresis is 18.69 to 28.72 mV.

At 1.62 V and -40 C with the slow NMOS (ss and fs), the reference takes only 1.079 and 0.909 uA of the 1.25 uA bias, because the enable switch in series with the reference diode runs out of gate drive (finding S1 of doc/design_review.rst). The active current falls with it, to 19.2 and 16.3 uA, and the delays still hold with 1.35 and 1.07 ns of margin. The supply ends move the active current by less than 1 uA (23.00 uA at ss_cold and 1.98 V, 23.65 uA at ff_hot and 1.98 V, against 23.29 uA at ff_hot and 1.8 V). 1 fF more on each inner node slows ff_hot by 0.47 ns on the rising edge and 0.59 ns on the falling edge (7.69 and 8.29 ns), so about 1 fF a node costs half a nanosecond at that corner. INN at 0.8 and 1.0 V at ss_cold leaves every row with at least 2 ns and 2.4 uA of margin.

The typical corner, tt at 27 C and 1.8 V, is also a corner of ``signoff/firing_comparator.toml``, where every row is judged at it in every signoff run, and doc/datasheet.rst reads its typical column there.

Neuron
------

The neuron's crossings are the nine supply crossings of the comparator's study, the first nine rows of the table above, with the same process, temperature, supply and wiring corner. ``signoff/lif_neuron_crossings.toml`` includes them from ``signoff/supply_crossings.toml``, and its benches from ``signoff/lif_neuron_benches.toml``, which ``signoff/lif_neuron.toml`` includes too. Its rows repeat the locked limits (a test holds them equal), and every bench of the neuron runs at each crossing on the extracted neuron: rate100, leak50, rate, leak, supply, hold and wakeup. Every row that these benches print is judged at each crossing. Each cell below gives the figure nearest the row's bound: the widest spike, the lowest rate and ratio, the largest current, droop and wake. IBIAS taken is the current into the IBIAS pin while the neuron is enabled, from the benches' 20 um by 4 um PMOS mirror on a rail at VDD. The wakeup figures hold with that mirror, whose output charge hastens the wake; a source with less output capacitance wakes later.

.. list-table::
   :header-rows: 1

   * - Crossing
     - spike_width (ns)
     - rate_100n (kHz)
     - rate_ratio_high
     - leak_rate (kHz)
     - active_current (uA)
     - disabled_current (nA)
     - hold_droop (mV)
     - enable_in_spike_width (ns)
     - wakeup (ns)
     - IBIAS taken (uA)
     - energy_per_spike (pJ)
   * - typical
     - 65.08
     - 98.75
     - 9.344
     - 50.43
     - 21.16
     - 0.09523
     - 0.16
     - 65.06
     - 37.21
     - 1.25
     - 388.4
   * - ss_cold_1v62
     - 80.09
     - 88.81
     - 9.256
     - 45.77
     - 18.05
     - 0.06877
     - 0.1321
     - 80.03
     - 60.88
     - 1.246
     - 331.9
   * - ss_cold_1v98
     - 80.6
     - 88.87
     - 9.301
     - 45.62
     - 20.8
     - 0.0984
     - 0.1321
     - 80.64
     - 34.25
     - 1.25
     - 466.4
   * - ff_hot_1v62
     - 51.72
     - 110.5
     - 9.384
     - 56.24
     - 21.22
     - 2.915
     - 2.003
     - 51.72
     - 48.34
     - 1.249
     - 313.7
   * - ff_hot_1v98
     - 60.58
     - 110.4
     - 9.333
     - 56.08
     - 21.9
     - 3.991
     - 2.003
     - 60.49
     - 34.35
     - 1.252
     - 396
   * - sf_cold_1v62
     - 75.11
     - 96.06
     - 9.198
     - 49.25
     - 20.05
     - 0.06928
     - 0.1473
     - 75.15
     - 48.23
     - 1.246
     - 342.3
   * - sf_hot_1v62
     - 63.48
     - 98.37
     - 9.334
     - 50.11
     - 21.01
     - 0.3133
     - 1.51
     - 63.45
     - 50.6
     - 1.249
     - 349.4
   * - fs_cold_1v62
     - 65.59
     - 98.83
     - 9.303
     - 50.92
     - 15.72
     - 0.07023
     - 0.1472
     - 65.64
     - 58.69
     - 1.246
     - 259.8
   * - fs_hot_1v62
     - 53.36
     - 98.48
     - 9.424
     - 50.29
     - 20.59
     - 4.766
     - 0.4088
     - 53.43
     - 47.15
     - 1.249
     - 342.1

Every binding row is met at every crossing. The widest spike is 80.60 ns at ss_cold_1v98 and 80.09 ns at ss_cold_1v62, 19.4 ns inside the upper bound of spike_width, and rate_ratio_high is least at sf_cold_1v62, 0.198 above its lower bound. The bias split takes 1.246 to 1.252 uA at every crossing, as its pin needs only the diode's VGS (doc/lif_neuron.rst, section One-shot and bias split). The other rows read rate_ratio_low 0.1007 to 0.1012, no spike below the leak in the leak bench, reset_level -0.64 to 0.64 mV, enable_in_spike -1.33 to -0.17 mV and enable_in_spike_current at most 5.26 nA. The energy stretch row is met only at fs_cold_1v62 (259.8 pJ) and misses at the other eight crossings, 313.7 to 466.4 pJ, for the reason that it misses at the ten corners (doc/lif_neuron.rst, section Rows after extraction); ``miss:energy_per_spike:every_corner`` in signoff/pending gives both.

The figures are from ``make crossings`` in a clean clone of commit 116f65c, where the hold run leaves out the clamp on VMEM (doc/benches.rst, section Neuron).

