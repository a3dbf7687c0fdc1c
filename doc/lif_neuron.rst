Leaky integrate-and-fire neuron
===============================

The neuron integrates an input current on a 1 pF membrane capacitor (VMEM). A leak mirror sinks a copy of the ILEAK reference from VMEM, and the firing comparator compares VMEM with VTH. When the comparator's output (FIRE) rises, a one-shot drives SPIKE high for t_spike and turns on a reset transistor that takes VMEM back to VSS for the whole pulse. The comparator is the signed-off cell of doc/firing_comparator.rst at ibias = 10 uA and point e1, placed unchanged. Its bias line is not a pin, so the neuron splits its own IBIAS reference: an NMOS diode takes the pin's current, and a PMOS copy sources 1.25 uA into the comparator's IBIAS pin, while an NMOS copy times the one-shot.

The comparator's bias, the leak mirror, the one-shot and the bias split run from an internal enable ENI, which is EN or one-shot busy. A spike that has started therefore finishes even when EN falls during it. While ENI is low the leak mirror's gate is held at VSS, the reset is open and every bias is off, so VMEM holds its charge through a disabled frame.

The period is T = C (VTRP_hi - V_reset) / (IIN - ILEAK) + t_spike + tpd_rise, about 9.1 us (110 kHz) with 1 pF, VTH at 0.9 V and 100 nA in.

The neuron's schematic (``cumulatecells/blocks/lif_neuron/lif_neuron.sch``) places the three cells, and ``blocks.lif_neuron()`` netlists it with the comparator sized for its bias and point. The membrane cell and the one-shot are drawn, and the neuron's own layout is not yet, so every row of the specification (signoff/lif_neuron.limits.toml) is judged on the schematic only and stays listed in signoff/pending until the layout exists.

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

Rows on the schematic
---------------------

The neuron's benches (doc/benches.rst, section Neuron) read every row of the specification. signoff judges each row's item ROW/schematic on the neuron's schematic netlist, at the ten corners and, for the two mismatch rows, over 40 samples at each of tt_cold and tt_hot. Every binding row is met at every corner and in every sample. Where a bench prints a figure for each spike, the cell gives the least and the greatest.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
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
   * - rate_100n (kHz)
     - 80 to 140
     - 106.4
     - 106.0
     - 94.88
     - 94.43
     - 120.2
     - 119.8
     - 106.3
     - 106.0
     - 106.2
     - 105.8
   * - rate_ratio_high
     - 9.0 to 10.5
     - 9.486
     - 9.509
     - 9.474
     - 9.513
     - 9.491
     - 9.509
     - 9.464
     - 9.481
     - 9.522
     - 9.549
   * - rate_ratio_low
     - 0.09 to 0.11
     - 0.1007
     - 0.1006
     - 0.1005
     - 0.1006
     - 0.1007
     - 0.1005
     - 0.1009
     - 0.1007
     - 0.1006
     - 0.1004
   * - leak_rate (kHz)
     - 42 to 70
     - 54.57
     - 54.38
     - 48.72
     - 48.48
     - 61.67
     - 60.82
     - 54.47
     - 53.84
     - 54.67
     - 53.87
   * - leak_silence (spikes)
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
     - 0
   * - spike_width (ns)
     - 20 to 100
     - 46.7 to 46.8
     - 41.2 to 43.8
     - 52.6 to 54.3
     - 46.7 to 49.4
     - 40.3 to 40.4
     - 38.5
     - 47.7 to 51.0
     - 43.2 to 48.5
     - 42.6
     - 39.1 to 39.3
   * - reset_level (mV)
     - 50 or less
     - -0.01 to 0.08
     - 0.33 to 0.52
     - 0.19 to 0.34
     - 0.59 to 0.73
     - -0.25 to -0.01
     - 0.06 to 0.15
     - -0.08 to -0.01
     - 0.25 to 0.33
     - 0.05 to 0.14
     - 0.42 to 0.53
   * - active_current (uA)
     - 27 or less
     - 20.71
     - 21.36
     - 20.47
     - 21.10
     - 20.91
     - 21.58
     - 20.91
     - 21.52
     - 20.43
     - 21.14
   * - disabled_current (nA)
     - 60 or less
     - 0.054
     - 0.585
     - 0.055
     - 0.141
     - 0.054
     - 3.36
     - 0.054
     - 0.294
     - 0.056
     - 5.30
   * - hold_droop (mV)
     - 20 or less
     - 0.059
     - 0.602
     - 0.053
     - 0.303
     - 0.067
     - 2.05
     - 0.059
     - 1.52
     - 0.059
     - 0.340
   * - enable_in_spike (mV)
     - 50 or less
     - -1.78
     - -2.18
     - -1.30
     - -1.74
     - -2.04
     - -2.21
     - -1.93
     - -2.34
     - -1.65
     - -1.92
   * - enable_in_spike_width (ns)
     - 20 to 100
     - 46.8
     - 43.9
     - 54.3
     - 49.3
     - 40.2
     - 38.6
     - 51.1
     - 48.4
     - 42.6
     - 39.3
   * - enable_in_spike_current (nA)
     - 60 or less
     - 0.24
     - 1.01
     - 0.31
     - 0.64
     - 0.13
     - 3.69
     - 0.19
     - 0.65
     - 0.27
     - 5.78
   * - wakeup (ns)
     - 300 or less
     - 65.4
     - 62.8
     - 68.3
     - 65.2
     - 62.6
     - 60.2
     - 63.7
     - 60.7
     - 67.4
     - 64.4
   * - energy_per_spike (pJ), stretch
     - 300 or less
     - 352.3
     - 365.0
     - 390.5
     - 405.0
     - 314.7
     - 326.2
     - 355.5
     - 367.4
     - 348.2
     - 362.1

rate_mismatch reads 104.78 to 107.34 kHz over the 80 samples and leak_mismatch 50.52 to 60.26 kHz. reset_level and enable_in_spike read a few tenths of a millivolt to 2.3 mV below VSS at some corners, because the reset's gate pulls VMEM down through its gate-drain capacitance as RST falls. Their benches list those figures in ``as_printed``, so that signoff judges the negative values as they are.

The area stretch row reads the neuron's layout, which is not drawn yet, so it has no figure. The energy stretch row misses at every corner, by 5% (ff_cold) to 35% (ss_hot). Nearly all of it is the static current of the comparator and the bias split over the period: at tt_hot, 21.3 uA at 1.8 V over 9.43 us is 361.8 pJ, and the membrane's charge is 1.7 pJ (finding N11 of doc/design_review.rst). ``miss:energy_per_spike:every_corner`` in signoff/pending lists it.

These figures are from commit 7e7c379, ``signoff sim signoff/lif_neuron.toml rate100 leak50 rate leak supply hold wakeup --schematic --out build/neuron_sim/schematic`` held to two cores (``taskset -c 2,3``), which took 3 min 46 s.

Spec faults on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of the four spec faults of *cumulatecells architecture* (section Neuron cells and faults) was applied to a copy of the neuron's netlist at commit 7e7c379 and its row's bench run at the ten corners on the schematic. Each gives a finite figure that fails its row at every corner.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change to the netlist
     - Row
     - Figure over the corners
   * - membrane_halved
     - C1 at 15.7 um by 15.7 um, half the area
     - rate_100n
     - 181.7 to 231.8 kHz
   * - leak_ratio_doubled
     - MLO at twice its width
     - leak_rate
     - 0 kHz, no second spike
   * - reset_gate_grounded
     - MRST's gate on VSS
     - reset_level
     - 1300 mV, VMEM where the rate bench stops a run
   * - leak_enable_left_on
     - MLSW's gate on ILEAK and MLCL's gate on VSS
     - hold_droop
     - 800 mV, all of VMEM

The reset_gate_grounded copy runs the rate bench in 4 min on six cores, against about half a minute for the working neuron, because the one-shot fires again every 45 ns while FIRE stays high. The rate deck stops a run once VMEM passes 1.3 V, which a neuron with a working reset never reaches.

Rate and energy by hand
~~~~~~~~~~~~~~~~~~~~~~~

``cumulatecells.blocks.lif_neuron.hand`` gives the period T = C (VTRP_hi - V_reset) / (IIN - ILEAK) + t_spike + tpd_rise and the energy C (VTRP_hi - V_reset) VDD + I T VDD, and reads C from the extracted membrane cell: its MIM by the kit's model (1000.3 fF) and the 61.3 fF of wiring on VMEM that ``signoff extract`` finds, 1061.6 fF in all. At tt_hot, with VTRP_hi = 0.9128 V from the comparator's ramp bench, tpd_rise = 6.05 ns from its delay bench, t_spike = 43.8 ns and V_reset = 0.37 mV, the hand rate is 102.7 kHz at 100 nA and 51.5 kHz at 100 nA less a 50 nA leak, 3.1% and 5.3% under the schematic's 106.0 and 54.4 kHz. The schematic has none of the extracted wiring, and the formula leaves out the comparator's input and the drains on VMEM. The energy by hand is 363.6 pJ, 0.4% under the schematic's 365.0 pJ. ``tests/test_hand.py`` holds both to these runs, within 7% for the rate and 2% for the energy, and fails them for C or IIN off by a factor of 2 and for IIN and ILEAK swapped.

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

The delay node D sits on a 5 um by 5 um MIM capacitor (53.3 fF). It idles at VDD, held by MPP while Q is low and by MPCL while ENI is low. While Q is high, MNS connects it to MNT, which discharges it with one bias copy. When D falls through the threshold of the inverter MIRP and MIRN, R rises and resets the latch, and D is charged again. By hand, t_spike is C (VDD - V_M) / I = 53.3 fF times about 0.9 V over 1.25 uA, or 38 ns, plus the wiring on D and the latch's delay. The wide window of spike_width (20 to 100 ns) takes the spread of the inverter threshold.

The latch is two NOR gates. QB = nor(FIRE, Q) and Q = nor(R, QB, ENIB), so FIRE sets Q and R resets it. If FIRE is still high when a spike ends, D is charged again within a few nanoseconds, R falls, and Q is set again, so the one-shot keeps resetting VMEM for as long as FIRE stays high. A first version held D discharged while FIRE stayed high and fired once for each rising edge of FIRE. In the neuron's benches it stopped for good whenever FIRE was high at the end of a spike, because the reset was open and the input current then held VMEM above the threshold. ENIB = nor(EN, Q) and ENI = not ENIB give the internal enable. Q drives SPIKE and RST through QN and two separate inverters, so the 50 fF on SPIKE does not slow the reset.

D idles high, so the delay capacitor also clears the latch at power-up (finding N4 of doc/design_review.rst). With every node at 0 V, D holds R high while VDD ramps, R holds Q low, and ENIB and QB rise to VDD. D then charges and R falls with the latch idle. A first design that idled D at VSS and charged it from a PMOS copy came up set on the 1 us ramp at tt_hot, and SPIKE followed VDD for about 280 ns. With its NOR gates skewed towards Q low (wider pull-downs on Q, narrower pull-ups, longer devices where Q pulls QB and ENIB down), it still came up set on both ramps at ff_cold and sf_cold.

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
     - DSN NBN VSS, D Q DSN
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
   * - MIRP, MIRN
     - R D
     - 0.42 / 0.35, 0.42 / 0.15
     - reset of the latch, R = not D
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
     - 46.9
     - 47.1
     - 1.38
     - 46.9
     - 0.989
     - 3.72
     - 18.22
     - 0.69
   * - tt_hot
     - 44.0
     - 44.1
     - 1.32
     - 43.9
     - 1.000
     - 3.75
     - 18.93
     - 1.47
   * - ss_cold
     - 54.4
     - 54.7
     - 1.63
     - 54.5
     - 0.988
     - 3.71
     - 18.00
     - 0.70
   * - ss_hot
     - 49.5
     - 49.7
     - 1.55
     - 49.5
     - 0.999
     - 3.74
     - 18.72
     - 1.01
   * - ff_cold
     - 40.5
     - 40.5
     - 1.21
     - 40.4
     - 0.991
     - 3.72
     - 18.41
     - 0.66
   * - ff_hot
     - 38.6
     - 38.6
     - 1.15
     - 38.5
     - 1.002
     - 3.75
     - 19.13
     - 4.21
   * - sf_cold
     - 51.3
     - 51.4
     - 1.46
     - 51.3
     - 0.989
     - 3.71
     - 18.42
     - 0.64
   * - sf_hot
     - 48.6
     - 48.7
     - 1.31
     - 48.7
     - 1.000
     - 3.75
     - 19.09
     - 1.07
   * - fs_cold
     - 42.8
     - 42.8
     - 1.37
     - 42.7
     - 0.990
     - 3.72
     - 17.96
     - 0.73
   * - fs_hot
     - 39.4
     - 39.5
     - 1.35
     - 39.3
     - 1.001
     - 3.75
     - 18.75
     - 6.22

t_spike is 38.6 to 54.4 ns, 18 ns inside the lower bound of spike_width and 45 ns inside the upper one. A spike that EN cuts into keeps its full width, and about 1 us after it the two cells draw at most 6.2 nA, against the 60 nA of enable_in_spike_current. The copy into the comparator is within 1.3% of the pin's current.

The bench also prints the current of an operating point with EN and FIRE low. At ff_cold that operating point put the one-shot's latch at its metastable point, with Q and QB both near 0.7 V, and read 20 uA, while the transient reading after the cut spike is 0.66 nA at the same corner. The figure is a fault of the bench's operating point, not of the circuit. The neuron's own benches take every operating point with EN low and read the enabled current in a transient (doc/benches.rst, section Neuron).

The power_up bench (``benches/power_up.sp``) ramps VDD from 0 to 1.8 V in 1 us and in 100 us, with EN and FIRE low and every node starting at 0 V. On the schematic SPIKE stays below 20 mV, RST below 0.52 V and ENI below 0.58 V at every corner, and Q ends at 0 V. RST and ENI reach those levels only while VDD is below the thresholds, before the logic decides. On the extracted cells SPIKE peaks at 0.102 V at most (ss_cold) and RST at 0.53 V.

The cell figures above are from commit 7e7c379. The schematic figures come from ``signoff sim signoff/lif_cells.toml membrane one_shot power_up --schematic --out build/neuron_cells/schematic``, which is ``make neuron-cells SCHEMATIC=1``. The extracted figures come from ``signoff sim signoff/lif_cells.toml membrane power_up --out build/neuron_cells/layout``. The one_shot bench was not run on the extracted cells: with the extracted one-shot driving the comparator's EN, ngspice took steps of about 0.1 ns even while every node stood still, and one run at tt_hot had not reached 1.1 us after five minutes. The neuron's rate100 bench, which integrates with the gear method, ran 21 us at tt_hot in 13 s on a netlist of the neuron built from the extracted cells, before the one-shot's latch was changed to fire again while FIRE stays high.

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
     - 32.04 by 27.32
     - 875.0
     - 35 transistors in 37 fingers, two dummies and the capacitor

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
