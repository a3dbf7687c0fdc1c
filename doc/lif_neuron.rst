Leaky integrate-and-fire neuron
===============================

The neuron integrates an input current on a 1 pF membrane capacitor (VMEM). A leak mirror sinks a copy of the ILEAK reference from VMEM, and the firing comparator compares VMEM with VTH. When the comparator's output (FIRE) rises, a one-shot drives SPIKE high for t_spike and turns on a reset transistor that takes VMEM back to VSS for the whole pulse. The comparator is the signed-off cell of doc/firing_comparator.rst at ibias = 10 uA and point e1, placed unchanged. Its bias line is not a pin, so the neuron splits its own IBIAS reference: an NMOS diode takes the pin's current, and a PMOS copy sources 1.25 uA into the comparator's IBIAS pin, while an NMOS copy times the one-shot.

The comparator's bias, the leak mirror, the one-shot and the bias split run from an internal enable ENI, which is EN or one-shot busy. A spike that has started therefore finishes even when EN falls during it. While ENI is low the leak mirror's gate is held at VSS, the reset is open and every bias is off, so VMEM holds its charge through a disabled frame.

The period is T = C (VTRP_hi - V_reset) / (IIN - ILEAK) + t_spike + tpd_rise, about 9.1 us (110 kHz) with 1 pF, VTH at 0.9 V and 100 nA in.

Two of the neuron's cells are drawn so far, the membrane cell and the one-shot. The neuron's schematic, its benches and its layout are not built yet, so every row of its specification (signoff/lif_neuron.limits.toml) is listed open in signoff/pending.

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
     - enable, active high
   * - SPIKE
     - output
     - spike, 1.8 V logic, drives 50 fF
   * - VDD, VSS
     - supply
     - 1.8 V and ground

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

The bias split takes the neuron's IBIAS pin through a switch (MBSW) into an NMOS diode (MBN, 1 um by 4 um). MBC copies it into the PMOS diode MPD, and MPC, two fingers of 1 um by 2 um like MPD and placed round it, sources the copy into the comparator's IBIAS pin (CBIAS). MNT, a second copy of MBN, is the delay's current sink. While ENI is low, MBSW is open, MBCL holds the NMOS gates at VSS and MPU holds the PMOS gates at VDD, so neither the pin nor the copies carry current.

The delay node D sits on a 5 um by 5 um MIM capacitor (53.3 fF). It idles at VDD, held by MPP while the latch is idle and by MPCL while ENI is low. During a spike, MNS connects it to MNT, which discharges it with one bias copy. When D falls through the threshold of the inverter MIRP and MIRN, R rises and resets the latch, and the latch's idle state charges D again. By hand, t_spike is C (VDD - V_M) / I = 53.3 fF times about 0.9 V over 1.25 uA, or 38 ns, plus the wiring on D and the latch's delay. The wide window of spike_width (20 to 100 ns) takes the spread of the inverter threshold.

The latch is two NOR gates. QB = nor(FIRE, Q) and Q = nor(R, QB, ENIB), so FIRE sets Q, R resets it, and a reset wins over a FIRE that is still high. The delay runs while QB is low (QBN high). If FIRE is still high when R ends the spike, QB stays low, D stays discharged and R stays high, so the one-shot fires once for each rising edge of FIRE. ENIB = nor(EN, Q) and ENI = not ENIB give the internal enable. Q drives SPIKE and RST through QN and two separate inverters, so the 50 fF on SPIKE does not slow the reset.

D idles high, so the delay capacitor also clears the latch at power-up (finding N4 of doc/design_review.rst). With every node at 0 V, D holds R high while VDD ramps, R holds Q low, and ENIB and QB rise to VDD. D then charges and R falls with the latch idle. The first design idled D at VSS and charged it from a PMOS copy during a spike. Its latch came up set on the 1 us ramp at tt_hot, and SPIKE followed VDD for about 280 ns. With the NOR gates skewed towards Q low (wider pull-downs on Q, narrower pull-ups, longer devices where Q pulls QB and ENIB down), it still came up set on both ramps at ff_cold and sf_cold.

Every PMOS of the logic is 0.35 um long. Several of them are off while the neuron is disabled, and at 0.15 um one pfet_01v8 of 0.84 um leaks 27 nA at 1.8 V and ff_hot, against the neuron's 60 nA disabled budget. At 0.35 um it leaks 2 pA.

.. list-table::
   :header-rows: 1

   * - Device
     - Nets (D G S)
     - W / L (um)
     - Role
   * - MBSW
     - IBIAS ENI NBN
     - 1 / 0.15
     - bias switch
   * - MBN, MBC
     - NBN NBN VSS, PBN NBN VSS
     - 1 / 4 each
     - NMOS diode and its copy into the PMOS diode
   * - MBCL
     - NBN ENIB VSS
     - 0.42 / 0.15
     - holds NBN at VSS while ENI is low
   * - MPD, MPC
     - PBN PBN VDD, CBIAS PBN VDD
     - 2 / 2 each (two fingers)
     - PMOS diode and the copy into the comparator
   * - MPU
     - PBN ENI VDD
     - 0.42 / 0.35
     - holds PBN at VDD while ENI is low
   * - MNT, MNS
     - DSN NBN VSS, D QBN DSN
     - 1 / 4, 1 / 0.15
     - delay sink and its switch
   * - MPP, MPCL
     - D QBN VDD, D ENI VDD
     - 0.42 / 0.35 each
     - charge D while idle and while ENI is low
   * - CD
     - D, VSS
     - 5 by 5
     - delay capacitor, cap_mim_m3_1
   * - MIRP, MIRN
     - R D
     - 0.42 / 0.35, 0.42 / 0.15
     - reset of the latch, R = not D
   * - MQBP1, MQBP2, MQBN1, MQBN2
     - QB = nor(FIRE, Q)
     - 0.84 / 0.35, 0.42 / 0.15
     - latch
   * - MQIP, MQIN
     - QBN = not QB
     - 0.42 / 0.35, 0.42 / 0.15
     - delay control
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

Figures on the schematic, from the one_shot bench (``benches/one_shot.sp``) with the comparator's schematic as the load on CBIAS and ENI. The IBIAS pin is fed 1.25 uA by the same PMOS mirror as the comparator's benches. FIRE pulses for 10 ns at 1 us and at 1.5 us, and EN falls 10 ns into the second spike. t_spike and the reset pulse are measured at VDD/2. The copy ratio is the current into the comparator's IBIAS pin over the current into the neuron's IBIAS pin. The one-shot's current counts its VDD pin (which includes the copy) and its IBIAS pin. The comparator's current counts its VDD pin and the copy. The current after the cut spike is the whole of both cells, averaged from about 1.05 to 1.45 us after that spike ends. The disabled current is the operating point with EN and FIRE low.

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
     - Disabled (nA)
   * - tt_cold
     - 46.6
     - 47.0
     - 1.25
     - 46.6
     - 0.989
     - 3.72
     - 18.22
     - 0.68
     - 0.06
   * - tt_hot
     - 43.7
     - 44.0
     - 1.21
     - 43.6
     - 1.000
     - 3.75
     - 18.93
     - 1.47
     - 0.59
   * - ss_cold
     - 53.9
     - 54.3
     - 1.49
     - 54.1
     - 0.988
     - 3.71
     - 18.00
     - 0.69
     - 0.06
   * - ss_hot
     - 49.0
     - 49.4
     - 1.39
     - 49.2
     - 0.999
     - 3.74
     - 18.72
     - 1.01
     - 0.14
   * - ff_cold
     - 40.3
     - 40.5
     - 1.06
     - 40.3
     - 0.991
     - 3.72
     - 18.41
     - 0.66
     - 0.05
   * - ff_hot
     - 38.4
     - 38.6
     - 1.02
     - 38.5
     - 1.002
     - 3.75
     - 19.13
     - 4.19
     - 3.35
   * - sf_cold
     - 51.0
     - 51.1
     - 1.30
     - 51.0
     - 0.989
     - 3.71
     - 18.42
     - 0.64
     - 0.06
   * - sf_hot
     - 48.2
     - 48.6
     - 1.22
     - 48.4
     - 1.000
     - 3.75
     - 19.09
     - 1.09
     - 0.28
   * - fs_cold
     - 42.3
     - 42.6
     - 1.26
     - 42.4
     - 0.990
     - 3.72
     - 17.96
     - 0.72
     - 0.06
   * - fs_hot
     - 39.1
     - 39.0
     - 1.21
     - 39.0
     - 1.001
     - 3.75
     - 18.75
     - 6.24
     - 5.31

t_spike is 38.4 to 53.9 ns, 18 ns inside the lower bound of spike_width and 46 ns inside the upper one. A spike that EN cuts into keeps its full width, and 1 us after it the two cells draw at most 6.2 nA, against the 60 nA of enable_in_spike_current. The copy into the comparator is within 1.3% of the pin's current. With the comparator, the enabled neuron draws 3.75 + 19.13 - 1.25 = 21.6 uA at most before ILEAK, against the 27 uA of active_current. Disabled, the two cells draw at most 5.3 nA (fs_hot), nearly all of it the comparator's.

The power_up bench (``benches/power_up.sp``) ramps VDD from 0 to 1.8 V in 1 us and in 100 us, with EN and FIRE low and every node starting at 0 V. On the schematic SPIKE stays below 20 mV, RST below 0.52 V and ENI below 0.58 V at every corner, and Q ends at 0 V. RST and ENI reach those levels only while VDD is below the thresholds, before the logic decides. On the extracted cells SPIKE peaks at 0.105 V at most (ss_cold) and RST at 0.50 V.

All of the figures above are from commit a8533d4. The schematic figures come from ``signoff sim signoff/lif_cells.toml membrane one_shot power_up --schematic --out build/neuron_cells/schematic``, which is ``make neuron-cells SCHEMATIC=1``. The extracted figures come from ``signoff sim signoff/lif_cells.toml membrane power_up --out build/neuron_cells/layout``.

Layout
------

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
     - 34.11 by 28.16
     - 960.4
     - 41 transistors (two of them dummies) and the capacitor

In the membrane cell the leak pair shares one VSS strip, and the capacitor lies over the NMOS ring with its VSS plate facing the rows. In the one-shot the PMOS mirror is one row of MPC, MPD, MPD and MPC between two dummies, and the NMOS group carries the delay capacitor over its rows.

.. figure:: images/cc_membrane.png

   cc_membrane. The NMOS rows in their p+ ring, the 1 pF capacitor over them, and the met3 risers on the right.

.. figure:: images/cc_one_shot.png

   cc_one_shot. The NMOS group below with the delay capacitor, the PMOS group above in its n-well, and the met3 risers on the right.

Both cells pass signoff's drc, lvs (pins and sizes) and pex in ``signoff run signoff/lif_neuron.toml``, which CI runs whole.

Cell benches and their run times
--------------------------------

The cell benches run outside CI, through ``signoff/lif_cells.toml``, which holds the two cells and the comparator. One run of each on the schematic at tt_hot, held to one core (``taskset -c 3 signoff sim signoff/lif_cells.toml BENCH --corner tt_hot --schematic``, commit a8533d4), took:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Wall time (s)
   * - membrane
     - nine operating points, one operating point and 60 ns
     - 0.84
   * - one_shot
     - 3 us and one operating point
     - 2.77
   * - power_up
     - 3 us and 102 us
     - 2.64

The one_shot bench first ran 5 us with a largest step of 0.1 ns and took 16 s. Its second spike was moved up to 1.5 us and its step set to 0.5 ns, and t_spike moved by 0.05 ns at tt_hot.
