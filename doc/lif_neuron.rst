Leaky integrate-and-fire neuron
===============================

The neuron integrates an input current on a 1 pF membrane capacitor (VMEM). A leak mirror sinks a copy of the ILEAK reference from VMEM, and the firing comparator compares VMEM with VTH. When the comparator's output (FIRE) rises, a one-shot drives SPIKE high for t_spike and turns on a reset transistor that takes VMEM back to VSS for the whole pulse. The comparator is the signed-off cell of doc/firing_comparator.rst at ibias = 10 uA and point e1, placed unchanged. Its bias line is not a pin, so the neuron splits its own IBIAS reference: an NMOS diode takes the pin's current, and a PMOS copy sources 1.25 uA into the comparator's IBIAS pin, while an NMOS copy times the one-shot.

The comparator's bias, the leak mirror, the one-shot and the bias split run from an internal enable ENI, which is EN or one-shot busy. A spike that has started therefore finishes even when EN falls during it. While ENI is low the leak mirror's gate is held at VSS, the reset is open and every bias is off, so VMEM holds its charge through a disabled frame.

The period is T = C (VTRP_hi - V_reset) / (IIN - ILEAK) + t_spike + tpd_rise, about 9.1 us (110 kHz) with 1 pF, VTH at 0.9 V and 100 nA in.

The neuron's schematic (``cumulatecells/blocks/lif_neuron/lif_neuron.sch``) places the three cells, and ``blocks.lif_neuron()`` netlists it with the comparator sized for its bias and point. ``blocks.lif_neuron().layout()``, which ``make layout`` writes to build/lif_neuron.gds, draws the three cells and joins them from one net table. signoff judges every row of the specification (signoff/lif_neuron.limits.toml) on the netlist that it extracts from that layout with its wiring's resistance and capacitance, at the ten corners and, for the two mismatch rows, over 40 samples at each of tt_cold and tt_hot.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VMEM
     - inout
     - membrane, input current node
   * - VTH
     - input
     - threshold, 0.9 V nominal, to the comparator's INN
   * - ILEAK
     - input
     - leak reference sunk into the block, mirrored 1:1 onto VMEM (0 to 100 nA)
   * - IBIAS
     - input
     - bias reference, 1.25 uA sunk into the block
   * - EN
     - input
     - enable, active high; must stay low until VDD and IBIAS have settled
   * - SPIKE
     - output
     - spike, 1.8 V logic, drives 50 fF
   * - VDD, VSS
     - supply
     - 1.8 V and ground

Floorplan
---------

.. image:: images/lif_neuron.png
   :alt: the neuron's layout: the one-shot at the left, the comparator in the middle and the membrane at the right, with channels of met2 tracks above and below them

From left to right the block holds the one-shot (cc_one_shot), the comparator and the membrane (cc_membrane). The comparator is the cell that its own generator draws at ibias = 10 uA and point e1, placed where it was drawn with every polygon as drawn. Only its text labels are dropped, like those of the other two cells, because its EN is the neuron's ENI and its IBIAS the neuron's CBIAS. ``test_the_comparator_is_placed_as_its_own_generator_draws_it`` in tests/test_lif_layout.py compares every layer of the placed cell with the cell drawn alone. The one-shot's riser bank faces the comparator's left side. The membrane is mirrored, so that its riser bank faces the comparator's right side, where INP leaves the comparator.

``cumulatecells/blocks/lif_neuron/layout.py`` routes every net from one table, ``NETS``, which names each net's pins as cell.pin and the channel that joins them. ``test_the_net_table_joins_what_the_schematic_joins`` holds the table to the instances of the neuron's schematic netlist. Above and below the cells a channel of met2 tracks carries each net that joins two or more pins, and a met3 wire runs from each pin to its track: the stacked cells' met3 risers carry on straight up or down, and each of the comparator's pins takes a via stack placed on it clear of the comparator's own met2. FIRE, VDD, RST, ENI, ENIB and the membrane's VSS use the upper channel, and CBIAS, VTH and the other VSS pins the lower one. A p+ guard ring on met1 goes round the whole block and ties the two VSS tracks together at two of its corners. Each port is labelled on met3 in the top cell: VTH and VSS leave at the lower edge, ILEAK, IBIAS, EN, SPIKE and VDD at the upper edge, each past the ring. The block is 96.95 um by 35.48 um, 3439.8 um2, inside the 3500 um2 of the area stretch row.

VMEM, the node to keep short and quiet, joins the capacitor's top plate, the leak copy's drain and the reset's drain inside the membrane cell, and the comparator's INP through one met3 wire of about 5 um. That wire starts on a via stack at the right end of INP, runs right below the membrane's riser bank, and meets the membrane's VMEM riser, which comes down to it. VMEM's pin is this wire, which a level above can reach from met4. ``make wiring`` reads VMEM and its coupling from the netlist that signoff simulated:

.. list-table::
   :header-rows: 1

   * - Between VMEM and
     - Wiring (fF)
   * - every other node
     - 70.10
   * - VSS
     - 60.96
   * - RST
     - 2.03
   * - ENIB
     - 1.91
   * - VTH
     - 1.32
   * - the comparator's P1
     - 1.10
   * - the leak mirror's gate NL
     - 0.90
   * - SPIKE
     - none extracted
   * - the one-shot's delay node D
     - none extracted

Of the 70.1 fF, 61.3 fF is in the membrane cell, mostly the top plate's met4 over the rings and the VMEM riser, and about 9 fF the link and INP inside the comparator. To VSS it only adds to the membrane's 1000.3 fF, and it lowers the rate by about 7% against the schematic. SPIKE and D are in the one-shot, at the far side of the comparator, and Magic extracts no capacitance between them and VMEM. ENIB changes only with the enable. RST couples 2.0 fF into VMEM only at the edges of a spike, while the reset holds VMEM at VSS. VTH lies beside INP in the comparator. The delay node D carries 16.8 fF of wiring beside its 53.3 fF capacitor, so the spikes after extraction are longer than on the schematic (next section). These figures are from the neuron's line of ``make wiring`` on the netlist of ``signoff run signoff/lif_neuron.toml`` at commit 8510396; VMEM's were the same at e5f0a16, before the bias split's switches moved.

Rows after extraction
---------------------

The neuron's benches (doc/benches.rst, section Neuron) read every row of the specification. signoff judges each row on the netlist that it extracts from the neuron's layout with its wiring's resistance and capacitance, at the ten corners and, for the two mismatch rows, over 40 samples at each of tt_cold and tt_hot, and every binding row is met at every corner and in every sample. The schematic column is the same benches on the neuron's schematic. Each cell gives the least and the greatest figure over the corners, or over the samples for the mismatch rows, and over every spike where a bench reads one for each spike.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Worst after extraction
   * - rate_100n (kHz)
     - 80 to 140
     - 94.42 to 120.2
     - 88.48 to 110.9
     - 88.48 (ss_hot)
   * - rate_ratio_high
     - 9 to 10.5
     - 9.463 to 9.578
     - 9.264 to 9.413
     - 9.264 (sf_cold)
   * - rate_ratio_low
     - 0.09 to 0.11
     - 0.1005 to 0.1007
     - 0.1007 to 0.1010
     - 0.1010 (sf_cold)
   * - leak_rate (kHz)
     - 42 to 70
     - 48.08 to 61.39
     - 45.15 to 56.77
     - 45.15 (ss_hot)
   * - leak_silence
     - 0
     - 0
     - 0
     - 0 (tt_cold)
   * - spike_width (ns)
     - 20 to 100
     - 35.72 to 54.65
     - 55.56 to 80.01
     - 80.01 (ss_cold)
   * - reset_level (mV)
     - 50 or less
     - -0.2526 to 0.7439
     - -0.5720 to 0.4690
     - 0.4690 (ss_hot)
   * - active_current (uA)
     - 27 or less
     - 20.43 to 21.57
     - 20.45 to 21.63
     - 21.63 (ff_hot)
   * - disabled_current (nA)
     - 60 or less
     - 0.0604 to 5.316
     - 0.0782 to 5.330
     - 5.330 (fs_hot)
   * - hold_droop (mV)
     - 20 or less
     - 0.1403 to 2.161
     - 0.1321 to 2.003
     - 2.003 (ff_hot)
   * - enable_in_spike (mV)
     - 50 or less
     - -2.724 to -1.829
     - -1.131 to 0.0949
     - 0.0949 (fs_hot)
   * - enable_in_spike_width (ns)
     - 20 to 100
     - 35.64 to 54.57
     - 55.62 to 79.94
     - 79.94 (ss_cold)
   * - enable_in_spike_current (nA)
     - 60 or less
     - 0.1129 to 5.837
     - -0.1830 to 5.827
     - 5.827 (fs_hot)
   * - wakeup (ns)
     - 300 or less
     - 23.89 to 28.08
     - 34.30 to 43.27
     - 43.27 (ss_cold)
   * - rate_mismatch (kHz)
     - 80 to 140
     - 104.8 to 107.3
     - 97.76 to 99.99, 80 samples
     - 97.76 (tt_hot sample 2)
   * - leak_mismatch (kHz)
     - 42 to 70
     - 50.42 to 59.28
     - 47.68 to 54.91, 80 samples
     - 47.68 (tt_cold sample 40)
   * - energy_per_spike (pJ), stretch
     - 300 or less
     - 314.8 to 405.0
     - 342.9 to 433.2
     - 433.2 (ss_hot)

The figures after extraction are from ``signoff run signoff/lif_neuron.toml`` at commit 74730cb, and those on the schematic from ``signoff sim signoff/lif_neuron.toml rate100 leak50 rate leak supply hold wakeup --schematic --out build/neuron_sim/schematic`` at the same commit; ``python doc/neuron_rows.py`` wrote both tables from the values.csv that signoff wrote in each run's folder. Each corner after extraction:

.. list-table::
   :header-rows: 1

   * - Row
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - rate_100n
     - 98.95
     - 98.59
     - 88.89
     - 88.48
     - 110.9
     - 110.5
     - 99.06
     - 98.74
     - 98.80
     - 98.44
   * - rate_ratio_high
     - 9.301
     - 9.372
     - 9.292
     - 9.378
     - 9.307
     - 9.364
     - 9.264
     - 9.329
     - 9.337
     - 9.413
   * - rate_ratio_low
     - 0.1009
     - 0.1007
     - 0.1009
     - 0.1008
     - 0.1009
     - 0.1007
     - 0.1010
     - 0.1008
     - 0.1009
     - 0.1007
   * - leak_rate
     - 50.78
     - 50.23
     - 45.72
     - 45.15
     - 56.77
     - 56.18
     - 50.74
     - 50.24
     - 50.80
     - 50.20
   * - leak_silence
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - spike_width
     - 70.34 to 70.38
     - 61.76 to 61.81
     - 79.91 to 80.01
     - 68.50 to 68.64
     - 62.13 to 62.16
     - 55.56 to 55.63
     - 75.23 to 75.28
     - 67.24 to 67.30
     - 65.59 to 65.62
     - 56.29 to 56.40
   * - reset_level
     - -0.2034 to -0.0679
     - -0.0536 to 0.0539
     - 0.1117 to 0.2495
     - 0.2864 to 0.4690
     - -0.5720 to -0.4528
     - -0.4796 to -0.3929
     - -0.4588 to -0.3756
     - -0.3387 to -0.2157
     - 0.0564 to 0.2209
     - 0.2003 to 0.3880
   * - active_current
     - 20.77
     - 21.40
     - 20.50
     - 21.13
     - 20.98
     - 21.63
     - 20.98
     - 21.58
     - 20.45
     - 21.16
   * - disabled_current
     - 0.0782
     - 0.6169 to 0.6170
     - 0.0796
     - 0.1668 to 0.1669
     - 0.0782
     - 3.416
     - 0.0788
     - 0.3515 to 0.3516
     - 0.0803
     - 5.329 to 5.330
   * - hold_droop
     - 0.1471
     - 0.6539
     - 0.1321
     - 0.3666
     - 0.1652
     - 2.003
     - 0.1473
     - 1.510
     - 0.1472
     - 0.4088
   * - enable_in_spike
     - -0.5152
     - -0.4052
     - -0.3055
     - -0.3087
     - -0.9076
     - -0.9530
     - -1.131
     - -0.9933
     - -0.4140
     - 0.0949
   * - enable_in_spike_width
     - 70.37
     - 61.79
     - 79.94
     - 68.62
     - 62.12
     - 55.62
     - 75.27
     - 67.31
     - 65.65
     - 56.31
   * - enable_in_spike_current
     - 0.0277
     - 1.024
     - 0.2085
     - 0.7781
     - -0.1830
     - 3.585
     - -0.0377
     - 0.6580
     - 0.0931
     - 5.827
   * - wakeup
     - 38.45
     - 40.13
     - 43.27
     - 40.57
     - 34.30
     - 40.54
     - 36.43
     - 42.19
     - 40.66
     - 39.15
   * - energy_per_spike
     - 380.2
     - 393.6
     - 418.0
     - 433.2
     - 342.9
     - 355.0
     - 383.6
     - 396.1
     - 375.2
     - 390.0

After extraction the rates are 6 to 8% lower than on the schematic, corner by corner. VMEM carries 70.1 fF of wiring, and the delay node D 16.8 fF beside its 53.3 fF capacitor, so the spikes are 44 to 55% (17 to 25 ns) longer, which takes 0.16 to 0.20 from rate_ratio_high and leaves it 0.26 above its lower bound at sf_cold. The widest spike, 80.0 ns at ss_cold, is 20.0 ns inside the upper bound of spike_width. Wakeup takes 10 to 17 ns longer. The wakeup figures hold with IBIAS from the benches' 20 um by 4 um PMOS mirror, whose output charge hastens the wake; a source with less output capacitance wakes later. The energy a spike is 7 to 9% higher, as the period is longer. The hold droop is mostly the membrane cell's own leakage: 0.147 mV in 100 us at tt_cold is 1.57 pA on 1.07 pF, against the 1.6 pA that the membrane cell bench reads out of VMEM at that corner (section Membrane cell). reset_level and enable_in_spike read a few tenths of a millivolt to 2.7 mV below VSS at some corners, because the reset's gate pulls VMEM down through its gate-drain capacitance as RST falls. Their benches list those figures in ``as_printed``, so that signoff judges the negative values as they are.

The area stretch row is met: the block is 3439.8 um2 against 3500 um2. The energy stretch row misses at every corner. Nearly all of it is the static current of the comparator and the bias split over the period: at tt_hot, 21.4 uA at 1.8 V over 10.1 us is 390 pJ, and the membrane's charge is 1.7 pJ (finding N11 of doc/design_review.rst). ``miss:energy_per_spike:every_corner`` in signoff/pending lists it.

Faults
~~~~~~

The six faults of *cumulatecells architecture* (section Neuron cells and faults) are patches in tests/faults/, each with a [[fault]] entry in signoff/lif_neuron.toml, and CI plants each in a copy of the project on every run. A spec fault redraws the membrane cell and its schematic, and its build copies the faulty netlists into netlist/, so that lvs matches the faulty layout against them and the benches simulate the netlist extracted from it. Each spec fault's copy (the patch and its build) passed ``signoff run signoff/lif_neuron.toml --only drc,lvs`` at commit b156a64, where open_membrane's copy failed lvs alone and mim_via_spacing's drc alone. The figures in the table are the caught items of ``signoff run signoff/lif_neuron.toml`` at commit 8510396. reset_gate_grounded and leak_enable_left_on take pins from the membrane cell with the gates they free, and their patches take the same pins from the cell's symbol, the net table and the cell's ports in the configuration.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Fails
     - What the copy gave
   * - membrane_halved
     - C1 drawn and netlisted at 15.7 um by 15.7 um, half its area
     - spec:rate_100n
     - 208.3986 kHz (at least 80, at most 140) at ff_cold; 10 values from 166.87 to 208.4, 10 outside
   * - leak_ratio_doubled
     - MLO drawn as two fingers of 2 um, twice the width of MLD
     - spec:leak_rate
     - 0 kHz (at least 42, at most 70) at tt_cold; 10 values from 0 to 0, 10 outside
   * - reset_gate_grounded
     - MRST's gate on VSS; the membrane loses its RST pin
     - spec:reset_level
     - 1300.648 mV (at most 50) at ff_hot; 12 values from 1117.2 to 1300.6, 12 outside
   * - leak_enable_left_on
     - MLSW's gate on ILEAK and MLCL's on VSS; the membrane loses ENI and ENIB
     - spec:hold_droop
     - 799.9947 mV (at most 20) at tt_cold; 10 values from 799.99 to 799.99, 10 outside
   * - open_membrane
     - VMEM's met3 link drawn in two pieces with a 0.3 um gap
     - lvs:lif_neuron
     - 41 nets in the layout, 40 in the schematic; in the layout, port VMEM lacks 1 cap_mim_m3_1 top plate, 2 nfet_01v8 source/drain; unmatched nets of the layout: net@(34.63,10.685) (1 cap_mim_m3_1 top plate, 2 nfet_01v8 source/drain)
   * - mim_via_spacing
     - the first via3 of each MIM's top plate 0.04 um from the capm's edge
     - drc:lif_neuron
     - KLayout: 2 of 'capm.4 : min. capm enclosure of via3 : 0.14um' at (-30.905, -1.77), (20.75, 3.205)

Each fault fails its own row, for the reason that it names, at every corner. ``tests/test_lif_faults.py`` applies each patch to a copy of the package and draws the neuron from it, and checks that the copy draws what the fault names and nothing else.

Rate and energy by hand
~~~~~~~~~~~~~~~~~~~~~~~

``cumulatecells.blocks.lif_neuron.hand`` gives the period T = C (VTRP_hi - V_reset) / (IIN - ILEAK) + t_spike + tpd_rise and the energy C (VTRP_hi - V_reset) VDD + I T VDD, and reads C from the extracted membrane cell: its MIM by the kit's model (1000.3 fF) and the 61.3 fF of wiring on VMEM that ``signoff extract`` finds, 1061.6 fF in all. At tt_hot, with VTRP_hi = 0.9128 V from the comparator's ramp bench, tpd_rise = 6.05 ns from its delay bench, t_spike = 42.1 ns and V_reset = 0.58 mV from the neuron's benches on its schematic (commit 8510396, section Rows after extraction), the hand rate is 102.7 kHz at 100 nA and 51.5 kHz at 100 nA less a 50 nA leak, 3.1% and 4.4% under the schematic's 106.0 and 53.9 kHz. The schematic has none of the extracted wiring, and the formula leaves out the comparator's input and the drains on VMEM. The energy by hand is 363.6 pJ, 0.4% under the schematic's 364.9 pJ. ``tests/test_hand.py`` holds both to these runs, within 7% for the rate and 2% for the energy, and fails them for C or IIN off by a factor of 2 and for IIN and ILEAK swapped.

After extraction the same formula reads C from the extracted neuron: 1000.3 fF of MIM and 70.1 fF of wiring on VMEM, 1070.4 fF in all. With t_spike = 61.8 ns, both spikes of rate100 at tt_hot, and the reset level taken as 0 V, it gives 101.6 kHz at 100 nA and 51.0 kHz with the 50 nA leak, 3.1% and 1.5% over the extracted neuron's 98.59 and 50.23 kHz (``signoff run signoff/lif_neuron.toml`` at commit 8510396). The formula still leaves out the comparator's input and the drains on VMEM, which the extracted netlist has. ``test_the_rate_by_hand_beside_the_extracted_neuron`` holds both within 7% and over the run, and fails half the capacitance and 50 nA taken for 100 nA.

Membrane cell
-------------

cc_membrane holds the membrane capacitor, the leak mirror with its gating, and the reset. It has no PMOS and no VDD pin.

.. list-table::
   :header-rows: 1

   * - Device
     - Nets (D G S)
     - W / L (um)
     - Role
   * - C1
     - VMEM, VSS
     - 22.2 by 22.2
     - membrane, cap_mim_m3_1 with the bottom plate on VSS
   * - MLSW
     - ILEAK ENI NL
     - 0.42 / 0.15
     - leak switch, open while ENI is low
   * - MLCL
     - NL ENIB VSS
     - 0.42 / 0.15
     - holds the leak mirror's gate at VSS while ENI is low
   * - MLD
     - NL NL VSS
     - 2 / 8
     - leak diode
   * - MLO
     - VMEM NL VSS
     - 2 / 8
     - leak copy onto VMEM
   * - MRST
     - VMEM RST VSS
     - 1 / 0.15
     - reset

The capacitor is 1000.3 fF by the kit's model (2.00 fF/um2 times 22.175 um squared plus 0.19 fF/um times the perimeter of 88.7 um). At 10 to 100 nA the leak pair runs in weak inversion, where the copy error comes from the difference in drain voltage between the diode (its VGS, about 0.45 V) and VMEM. The 8 um channel keeps that error to a few percent over VMEM's integration range. The pair is 16 um2 of gate each, as a start for the leak_mismatch row, which the neuron's benches will judge.

hold_droop allows 20 mV in 100 us on 1 pF, which is 0.2 nA for everything on VMEM. A minimum nfet leaks a few pA at 0.8 V even at ff_hot, so the reset is short-channel and sized for speed. With its gate at 1.8 V the 1 um reset has an on-resistance near 1 kOhm, so it discharges 1 pF with a time constant of about 1 ns and 1 uA of input current leaves about 1 mV on VMEM.

Figures on the schematic, from the membrane bench (``benches/membrane.sp``). The copy ratio is the current sunk from VMEM over ILEAK, with VMEM held at 0.1, 0.5 and 0.9 V. The leakage is the current out of VMEM at 0.8 V with ENI low, RST low and a 50 nA ILEAK source that stays on. The reset figure is VMEM when RST falls after a 20 ns pulse, starting from 0.95 V with 1 uA flowing into VMEM (20 ns is the shortest spike that spike_width admits).

.. list-table::
   :header-rows: 1

   * - Corner
     - Copy at 10 nA (0.1 / 0.5 / 0.9 V)
     - Copy at 50 nA
     - Copy at 100 nA
     - Leakage at 0.8 V (pA)
     - VMEM after reset (mV)
   * - tt_cold
     - 0.938 / 0.997 / 1.041
     - 0.941 / 0.993 / 1.026
     - 0.941 / 0.992 / 1.020
     - 1.6
     - 0.21
   * - tt_hot
     - 0.955 / 1.007 / 1.037
     - 0.945 / 1.000 / 1.023
     - 0.933 / 0.999 / 1.018
     - 7.1
     - 0.53
   * - ss_cold
     - 0.936 / 0.995 / 1.039
     - 0.939 / 0.991 / 1.025
     - 0.940 / 0.991 / 1.018
     - 1.6
     - 0.37
   * - ss_hot
     - 0.954 / 1.006 / 1.036
     - 0.944 / 0.999 / 1.022
     - 0.931 / 0.998 / 1.017
     - 4.5
     - 0.75
   * - ff_cold
     - 0.940 / 0.999 / 1.043
     - 0.942 / 0.994 / 1.028
     - 0.942 / 0.993 / 1.021
     - 1.6
     - 0.05
   * - ff_hot
     - 0.957 / 1.009 / 1.040
     - 0.946 / 1.002 / 1.025
     - 0.934 / 0.999 / 1.019
     - 19.4
     - 0.33
   * - sf_cold
     - 0.941 / 1.000 / 1.044
     - 0.943 / 0.995 / 1.029
     - 0.943 / 0.994 / 1.022
     - 1.6
     - 0.17
   * - sf_hot
     - 0.957 / 1.010 / 1.040
     - 0.947 / 1.002 / 1.025
     - 0.934 / 1.000 / 1.019
     - 16.4
     - 0.47
   * - fs_cold
     - 0.935 / 0.993 / 1.037
     - 0.938 / 0.990 / 1.024
     - 0.939 / 0.990 / 1.018
     - 1.6
     - 0.26
   * - fs_hot
     - 0.953 / 1.005 / 1.035
     - 0.943 / 0.999 / 1.022
     - 0.931 / 0.997 / 1.016
     - 4.5
     - 0.60

The leakage is at most 19.4 pA (ff_hot), a tenth of the 0.2 nA budget, which leaves the rest for the comparator's input and the synapses. The reset leaves at most 0.75 mV after 20 ns, against the 50 mV of reset_level. On the extracted cell the reset figure is -0.8 to -1.8 mV, because the falling edge of RST couples through the reset's gate-drain capacitance, and the copy ratios and leakage agree with the schematic within 0.001 and 0.02 pA.

One-shot and bias split
-----------------------

cc_one_shot holds the bias split, the current-starved delay, the state latch, the internal enable and the SPIKE and reset drivers.

The bias split takes the neuron's IBIAS pin on the drain and gate of an NMOS diode (MBN, 1 um by 4 um), so the pin is the bias line and needs only the diode's VGS. MBC copies the diode into the PMOS diode MPD, and MPC, two fingers of 1 um by 2 um like MPD and placed round it, sources the copy into the comparator's IBIAS pin (CBIAS). MNT, a second copy of MBN, is the delay's current sink. Each of MBN, MBC and MNT reaches VSS through a switch of its own at its source (MBSW, MBCS and MNTS, 1 um by 0.15 um), gated by ENI with the full VDD and no body effect. The three switches carry the same current, so the copies still match the diode. While ENI is low the three sources are open, so the pin takes no current and an external source that stays on rises to its rail, and MPU holds the PMOS gates at VDD. The NMOS gates then sit wherever the source leaves the pin, with their sources open.

The delay node D sits on a 5 um by 5 um MIM capacitor (53.3 fF). It idles at VDD, held by MPP while Q is low and by MPCL while ENI is low. While Q is high, MNS connects it to MNT, which discharges it with one bias copy. R is D inverted with hysteresis: MIRP pulls R up, the stack of MIRN2 and MIRN1 pulls it down, and MIRNF lifts the stack's middle while R is high. When D falls through the lower threshold, R snaps fully high and resets the latch, and D is charged again; R falls only once D is back above the upper threshold. By hand, t_spike is C (VDD - V_M) / I = 53.3 fF times about 0.9 V over 1.25 uA, or 38 ns, plus the wiring on D and the latch's delay. The wide window of spike_width (20 to 100 ns) takes the spread of the inverter threshold.

The latch is two NOR gates. QB = nor(FIRE, Q) and Q = nor(R, QB, ENIB), so FIRE sets Q and R resets it. If FIRE is still high when a spike ends, D is charged again within a few nanoseconds, R falls, and Q is set again, so the one-shot keeps resetting VMEM for as long as FIRE stays high. A first version held D discharged while FIRE stayed high and fired once for each rising edge of FIRE. In the neuron's benches it stopped for good whenever FIRE was high at the end of a spike, because the reset was open and the input current then held VMEM above the threshold. ENIB = nor(EN, Q) and ENI = not ENIB give the internal enable. Q drives SPIKE and RST through QN and two separate inverters, so the 50 fF on SPIKE does not slow the reset.

D idles high, so the delay capacitor also clears the latch at power-up while EN is held low through the ramp (finding N4 of doc/design_review.rst). With EN high while the supply ramps, the comparator's output rises before its bias flows and sets the latch, so the neuron fires false spikes. With every node at 0 V and EN low, D holds R high while VDD ramps, R holds Q low, and ENIB and QB rise to VDD. D then charges and R falls with the latch idle. A first design that idled D at VSS and charged it from a PMOS copy came up set on the 1 us ramp at tt_hot, and SPIKE followed VDD for about 280 ns. With its NOR gates skewed towards Q low (wider pull-downs on Q, narrower pull-ups, longer devices where Q pulls QB and ENIB down), it still came up set on both ramps at ff_cold and sf_cold.

A first one-shot took R from a plain inverter, MIRP and one NMOS. D, R and Q then close a loop of three inversions with D's capacitor as its dominant pole, and that loop has a stable point at mid-supply. At tt_hot on the schematic the first spike stopped there, with D at 0.75 V, R at 0.75 V and Q at 0.91 V, where MPP's charge through its half-open gate balances the sink, and SPIKE stayed high for the rest of the run. The run at fs_hot and five mismatch samples at tt_hot did the same (commit 7c0273e, ``signoff sim signoff/lif_neuron.toml rate100 leak50 rate leak supply hold wakeup --schematic``, after the benches' firing tone was lowered to 0.1 GHz). No run at 7e7c379 on the schematic and none after extraction at 7c0273e landed there, so the point was reached or missed by the time steps alone. With the hysteresis, R is high wherever D is below the upper threshold, and a high R holds Q at VSS through the latch's NOR, so no such point is left. The lower threshold sits a little above the plain inverter's, as the NMOS stack is weaker than one device, so t_spike hardly moves: on the schematic the spikes are 36.0 to 55.0 ns at commit b156a64 against 38.5 to 54.3 ns at 7e7c379, with the benches' other changes between (doc/benches.rst, section Neuron). With the hysteresis every row is met on the schematic and after extraction at every corner and in every sample (section Rows after extraction).

Every PMOS of the logic is 0.35 um long. Several of them are off while the neuron is disabled, and at 0.15 um one pfet_01v8 of 0.84 um leaks 27 nA at 1.8 V and ff_hot, against the neuron's 60 nA disabled budget. At 0.35 um it leaks 2 pA.

.. list-table::
   :header-rows: 1

   * - Device
     - Nets (D G S)
     - W / L (um)
     - Role
   * - MBN, MBC
     - IBIAS IBIAS SBN, PBN IBIAS SBC
     - 1 / 4 each
     - NMOS diode on the pin, and its copy into the PMOS diode
   * - MBSW, MBCS, MNTS
     - SBN ENI VSS, SBC ENI VSS, STN ENI VSS
     - 1 / 0.15 each
     - the switches at the sources of MBN, MBC and MNT
   * - MPD, MPC
     - PBN PBN VDD, CBIAS PBN VDD
     - 2 / 2 each (two fingers)
     - PMOS diode and the copy into the comparator
   * - MPU
     - PBN ENI VDD
     - 0.42 / 0.35
     - holds PBN at VDD while ENI is low
   * - MNT, MNS
     - DSN IBIAS STN, D Q DSN
     - 1 / 4, 1 / 0.15
     - delay sink and its switch
   * - MPP, MPCL
     - D Q VDD, D ENI VDD
     - 0.42 / 0.35 each
     - charge D while Q is low and while ENI is low
   * - CD
     - D, VSS
     - 5 by 5
     - delay capacitor, cap_mim_m3_1
   * - MIRP, MIRN2, MIRN1, MIRNF
     - R = not D with hysteresis
     - 0.42 / 0.35, 0.42 / 0.15, 0.42 / 0.15, 0.42 / 0.35
     - reset of the latch
   * - MQBP1, MQBP2, MQBN1, MQBN2
     - QB = nor(FIRE, Q)
     - 0.84 / 0.35, 0.42 / 0.15
     - latch
   * - MQP1 to MQP3, MQN1 to MQN3
     - Q = nor(R, QB, ENIB)
     - 0.84 / 0.35, 0.42 / 0.15
     - latch
   * - MEP1, MEP2, MEN1, MEN2
     - ENIB = nor(EN, Q)
     - 0.84 / 0.35, 0.42 / 0.15
     - internal enable
   * - MEIP, MEIN
     - ENI = not ENIB
     - 0.84 / 0.35, 0.42 / 0.15
     - internal enable
   * - MQNP, MQNN
     - QN = not Q
     - 0.84 / 0.35, 0.42 / 0.15
     - driver input
   * - MSP, MSN
     - SPIKE = not QN
     - 2 / 0.35, 1 / 0.15
     - SPIKE driver, 50 fF
   * - MRP, MRN
     - RST = not QN
     - 1 / 0.35, 0.5 / 0.15
     - reset driver

Figures on the schematic, from the one_shot bench (``benches/one_shot.sp``) with the comparator's schematic as the load on CBIAS and ENI. The IBIAS pin is fed 1.25 uA by the same PMOS mirror as the comparator's benches. FIRE pulses for 10 ns at 1 us and at 1.5 us, and EN falls 10 ns into the second spike. t_spike and the reset pulse are measured at VDD/2. The copy ratio is the current into the comparator's IBIAS pin over the current into the neuron's IBIAS pin. The one-shot's current counts its VDD pin (which includes the copy) and its IBIAS pin. The comparator's current counts its VDD pin and the copy. The current after the cut spike is the whole of both cells, averaged from about 1.05 to 1.45 us after that spike ends, with everything disabled.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_spike (ns)
     - Reset pulse (ns)
     - FIRE to SPIKE (ns)
     - Cut spike (ns)
     - Copy ratio
     - One-shot (uA)
     - Comparator (uA)
     - After the cut spike (nA)
   * - tt_cold
     - 47.3
     - 47.5
     - 1.38
     - 47.3
     - 0.989
     - 3.72
     - 18.23
     - 0.68
   * - tt_hot
     - 42.4
     - 42.6
     - 1.31
     - 42.3
     - 1.000
     - 3.75
     - 18.93
     - 1.50
   * - ss_cold
     - 55.2
     - 55.6
     - 1.63
     - 55.1
     - 0.988
     - 3.71
     - 18.00
     - 0.72
   * - ss_hot
     - 47.9
     - 48.2
     - 1.55
     - 48.0
     - 0.999
     - 3.74
     - 18.73
     - 1.08
   * - ff_cold
     - 40.4
     - 40.5
     - 1.21
     - 40.3
     - 0.991
     - 3.72
     - 18.41
     - 0.65
   * - ff_hot
     - 36.8
     - 37.1
     - 1.15
     - 36.9
     - 1.002
     - 3.75
     - 19.13
     - 4.23
   * - sf_cold
     - 51.4
     - 51.7
     - 1.48
     - 51.3
     - 0.989
     - 3.71
     - 18.42
     - 0.62
   * - sf_hot
     - 47.0
     - 47.1
     - 1.31
     - 46.9
     - 1.000
     - 3.75
     - 19.09
     - 1.15
   * - fs_cold
     - 43.1
     - 43.4
     - 1.36
     - 43.2
     - 0.990
     - 3.72
     - 17.96
     - 0.74
   * - fs_hot
     - 37.7
     - 38.0
     - 1.35
     - 37.8
     - 1.001
     - 3.75
     - 18.75
     - 6.28

t_spike is 36.8 to 55.2 ns, 16.8 ns inside the lower bound of spike_width and 44.8 ns inside the upper one. A spike that EN cuts into keeps its full width, and about 1 us after it the two cells draw at most 6.3 nA, against the 60 nA of enable_in_spike_current. The copy into the comparator is within 1.3% of the pin's current.

The bench also prints the current of an operating point with EN and FIRE low. At ff_cold that operating point put the one-shot's latch at its metastable point, with Q and QB both near 0.7 V, and read 20 uA, while the transient reading after the cut spike is 0.66 nA at the same corner. The figure is a fault of the bench's operating point, not of the circuit. The neuron's own benches take every operating point with EN low and read the enabled current in a transient (doc/benches.rst, section Neuron).

The power_up bench (``benches/power_up.sp``) ramps VDD from 0 to 1.8 V in 1 us and in 100 us, with EN and FIRE low and every node starting at 0 V. On the schematic SPIKE stays below 20 mV, RST below 0.52 V and ENI below 0.44 V at every corner, and Q ends at 0 V. RST and ENI reach those levels only while VDD is below the thresholds, before the logic decides. On the extracted cells SPIKE peaks at 0.092 V at most (ss_cold) and RST at 0.53 V.

The one-shot's figures above are from commit 8510396, and the membrane's from commit 7e7c379, the membrane cell being the same at both. The schematic figures come from ``signoff sim signoff/lif_cells.toml membrane one_shot power_up --schematic --out build/neuron_cells/schematic``, which is ``make neuron-cells SCHEMATIC=1`` (at 8510396 the one_shot and power_up benches alone). The extracted figures come from ``signoff sim signoff/lif_cells.toml membrane power_up --out build/neuron_cells/layout`` (at 8510396 the power_up bench alone). The one_shot bench was not run on the extracted cells: with the extracted one-shot driving the comparator's EN, ngspice took steps of about 0.1 ns even while every node stood still, and one run at tt_hot had not reached 1.1 us after five minutes. The neuron's rate100 bench, which integrates with the gear method, ran 21 us at tt_hot in 13 s on a netlist of the neuron built from the extracted cells, before the one-shot's latch was changed to fire again while FIRE stays high.

Cell layouts
------------

Both cells are drawn by ``prims.stack`` from their device tables in ``cumulatecells/blocks/lif_neuron/cells.py`` (doc/primitives.rst, section Stacked cells). Their schematics are drawn apart from the tables in xschem from the kit's symbols (``cc_membrane.sch`` and ``cc_one_shot.sch`` in the same folder), and ``make netlist`` writes their netlists, committed in netlist/. LVS holds each layout to its schematic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Devices in the layout
   * - cc_membrane
     - 27.81 by 23.29
     - 647.6
     - 5 transistors and the capacitor
   * - cc_one_shot
     - 32.04 by 27.32
     - 875.0
     - 38 transistors in 40 fingers, two dummies and the capacitor

In the membrane cell the leak pair shares one VSS strip, and the capacitor lies over the NMOS ring with its VSS plate facing the rows. In the one-shot the PMOS mirror is one row of MPC, MPD, MPD and MPC between two dummies, and the NMOS group carries the delay capacitor over its rows.

.. figure:: images/cc_membrane.png

   cc_membrane. The NMOS rows in their p+ ring, the 1 pF capacitor over them, and the met3 risers on the right.

.. figure:: images/cc_one_shot.png

   cc_one_shot. The NMOS group below with the delay capacitor, the PMOS group above in its n-well, and the met3 risers on the right.

Both cells pass signoff's drc, lvs (pins and sizes) and pex in ``signoff run signoff/lif_neuron.toml``, which CI runs whole.

Cell benches and their run times
--------------------------------

The cell benches run outside CI, through ``signoff/lif_cells.toml``, which holds the two cells and the comparator. One run of each on the schematic at tt_hot, held to one core (``taskset -c 6 signoff sim signoff/lif_cells.toml BENCH --corner tt_hot --schematic``, commit 7e7c379), took:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Wall time (s)
   * - membrane
     - nine operating points, one operating point and 60 ns
     - 1.38
   * - one_shot
     - 3 us and one operating point
     - 2.92
   * - power_up
     - 3 us and 102 us
     - 2.54

The one_shot bench first ran 5 us with a largest step of 0.1 ns and took 16 s. Its second spike was moved up to 1.5 us and its step set to 0.5 ns, and t_spike moved by 0.05 ns at tt_hot.
