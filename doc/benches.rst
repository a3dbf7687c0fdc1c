Testbenches of the firing comparator
====================================

The testbenches are plain ngspice decks in ``benches/``, one for each bench that the specification names. signoff supplies the models, the temperature, the supply ``{vdd}``, each mismatch sample's seed and the block's netlist, and judges every figure that a deck prints as ``name = value``. No deck sets a seed.

Every deck drives the block in the same way, from the supplies, meters and bias reference of ``benches/fixture.inc``. The IBIAS reference is a PMOS mirror (two pfet_01v8 of 2 um by 2 um) whose diode branch runs from a supply of its own with a 1.25 uA reference, so no figure counts the diode's current. The VDD pin and the IBIAS pin are each measured through a 0 V source, and a supply figure is the sum of the two. OUT carries 50 fF, and input steps take 10 ps.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - delay
     - INP steps from INN - 50 mV to INN + 50 mV and back, INN at 0.9 V
     - ``tpd_rise_ns``, ``tpd_fall_ns``: INP crossing INN to OUT crossing VDD/2, ``failed`` where an edge does not come within 200 ns; ``ibias_ua`` and ``vibias_v``, the current that the bias source delivers into IBIAS before the first step and the pin's voltage
   * - ramp
     - INP ramps from INN - 80 mV to INN + 80 mV and back at ``slope`` (1250 V/s)
     - ``trip_up_mv``, ``trip_dn_mv`` (INP - INN where OUT crosses VDD/2), ``offset_mv`` (their mean), ``hyst_mv`` (up minus down)
   * - supply
     - EN high with INP at INN + 50 mV, INN - 50 mV, 0.4 V and 1.4 V, then two operating points with EN low and INP at INN +/- 50 mV
     - ``iactive_ua`` four times, ``idisabled_na`` twice, ``vibias_dis_v`` twice
   * - wakeup
     - EN rises at 1 us with INP at INN + 50 mV; at 3 us EN falls for 100 ns while INP steps to INN - 50 mV
     - ``twake_ns`` (EN to OUT, both at VDD/2), ``false_fire_v`` (highest OUT in the microsecond after EN rises again)
   * - icmr_low
     - as delay with INN at 0.4 V, 10 us for each edge
     - ``tpd_ns`` for both edges, ``failed`` where an edge does not come within 10 us
   * - icmr_high
     - as delay with INN at 1.2 V
     - ``tpd_ns`` for both edges, ``failed`` where an edge does not come within 200 ns
   * - step
     - INP steps from 0.4 V to 1.4 V and back, INN at 0.9 V
     - ``tpd_ns`` for both edges

A figure printed twice is measured in a ``.control`` block, which cannot read ``.param`` values, so those decks read INN and VDD/2 from the nodes. The disabled current is read from operating points rather than from a transient window. Once EN falls the tail nodes float, and at the cold corners they take longer than 10 us to leak back, so a window after the fall reads their recovery current instead of the settled state. delay, icmr_low and icmr_high list their measures in ``may_fail``, so an edge that never comes prints ``failed`` and leaves the other corners' figures standing. A delay row still fails where its bench prints ``failed``.

The fixture includes ``benches/wiring.inc``, which puts a capacitor from each inner node of the signal chain (P1, P2, X, Y, M, Z and ZB) to ground. Each is 0 F unless a run sets ``cwire`` for all seven, or ``cwirep``, ``cwirexy``, ``cwirem`` or ``cwirez`` for one group, as in ``signoff sim signoff/firing_comparator.toml delay --schematic --at cwire=2f``. This is the wiring allowance of the sizing trade (doc/sizing.rst); the schematic is never edited for it. The bias source's supply is the parameter ``vsource``, which follows VDD unless a run sets it, so a supply sweep can hold the source at 1.8 V.

Ramp slope
----------

The trip happens at a fold of the decision stage, where the lag grows without bound as the excess input goes to zero, so a ramp reads each trip point late by an amount that falls with the slope. The slope is set where runs at s and at s/4 agree within 0.2 mV at tt_cold and ff_hot. The deck's largest time step is 2e-5 / slope, so the ramp moves 0.02 mV in one step at any slope and a run costs the same at every slope (about 16,000 points).

Run at commit 774d5aa, with mismatch off, as ``signoff sim signoff/firing_comparator.toml ramp --corner tt_cold,ff_hot --schematic --samples 0 --at slope=5000,2500,1250,625,312.5 -j 3 --out build/signoff/firing_comparator.ramp_convergence``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Slope (V/s)
     - Upper trip (mV)
     - Lower trip (mV)
     - Change to s/4, upper and lower (mV)
   * - tt_cold
     - 5000
     - 9.561
     - -9.520
     - 0.228, 0.197
   * - tt_cold
     - 2500
     - 9.425
     - -9.380
     - 0.152, 0.109
   * - tt_cold
     - 1250
     - 9.332
     - -9.323
     - 0.093, 0.091
   * - tt_cold
     - 625
     - 9.272
     - -9.272
     -
   * - tt_cold
     - 312.5
     - 9.240
     - -9.232
     -
   * - ff_hot
     - 5000
     - 11.881
     - -11.860
     - 0.233, 0.240
   * - ff_hot
     - 2500
     - 11.720
     - -11.720
     - 0.128, 0.140
   * - ff_hot
     - 1250
     - 11.648
     - -11.620
     - 0.091, 0.068
   * - ff_hot
     - 625
     - 11.592
     - -11.580
     -
   * - ff_hot
     - 312.5
     - 11.557
     - -11.552
     -

2500 V/s is the fastest slope that meets 0.2 mV at both corners. The deck runs at 1250 V/s, which halves the change at no cost in run time and leaves margin for the extracted netlist. At 1250 V/s the hysteresis still reads about 0.2 mV above the 312.5 V/s figure.

The ramp is the longest bench of a signoff run: 91 runs of the specification and about 90 more in the faults that read the offset and hysteresis rows. Every trip point of the block lies within 40 mV of INN (over the 500 samples of section Characterisation runs below, the farthest is 25.6 mV from INN), so the ramp keeps 1250 V/s only there and runs ten times as fast between 40 and 80 mV, where only a faulty copy trips, and its largest time step moves the slow part 0.08 mV. That takes about a fifth of the points. Against the bench before the change (0.02 mV a step at 1250 V/s over the whole span), every trip point moved by 0.080 mV at most at tt_cold, at ff_hot and over 10 mismatch samples at each, on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Command
     - CPU time on two cores
   * - bench before the change
     - 7c9029a
     - ``signoff sim signoff/firing_comparator.toml ramp --corner tt_cold,ff_hot --samples 10 -j 2``
     - 254 s
   * - bench as it is
     - 22cf008
     - the same
     - 52 s

The largest moves were -0.080 mV on the upper trip point of tt_cold sample 2 and of ff_hot sample 5, and +0.060 mV on the lower trip point of ff_hot sample 2. The crossing finder's differences from the deck stayed under 0.0001 mV. A step of 0.04 mV moved no trip point by more than 0.043 mV and took 93 s of CPU in the same comparison.

Mismatch samples
----------------

The offset and hysteresis_mismatch rows have ``samples = 40`` and ``corners = ["tt_cold", "tt_hot"]``, so each draws 40 mismatch samples at both typical corners, as the specification asks, and judges the 80 runs together. signoff gives sample N the seed N at both temperatures (``.option seed=N`` in each run's deck), so the two sets share their mismatch draws. The other eight corners hold the nominal rows only.

For the offset row, ``statistic = "3sigma"`` judges mean - 3 sigma against the lower limit and mean + 3 sigma against the upper one at each corner, with the sample standard deviation (n - 1), and the row's figure is the worst of the four values. This was read from ``report.json`` and ``spec/values.csv`` of a whole run, which gave the two values -10.904 and 11.214 mV at tt_cold (commit 774d5aa), and the same two values follow from the 40 samples' ``offset_mv`` in their run logs. With limits of -15 and 15 mV this is the row's abs(mean) + 3 sigma, so no stand-in is needed.

Crossing finder
---------------

The delay and ramp figures are measured a second time, outside ngspice, by the crossing finder (``python3 -m cumulatecells.checks.crossing``). Each of the two decks writes its waveforms after ``run``, as ``delay.raw`` or ``ramp.raw`` in ngspice's binary raw format with V(INP), V(INN), V(OUT) and V(VDD). The finder runs as the bench's ``post`` script after every corner and mismatch sample. It reads the raw file and the deck's own figures from ``run.log``, finds each crossing by linear interpolation between the two points on either side of it, and prints its own figures and their differences from the deck's. INN and VDD/2 are read from the first point of their vectors, as the delay deck reads them.

The delay of an edge runs from the first crossing of INN by INP in that edge's sense to the first crossing of VDD/2 by OUT in the same sense after it, and an edge that does not come within 200 ns prints ``failed``, as in the deck. The upper trip point is INP - INN at the first rising crossing of VDD/2 by OUT, and the lower trip point is INP - INN at the first falling crossing after that. Every difference is the finder's figure minus the deck's.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Meaning
     - Rows and bounds
   * - delay
     - ``xf_tpd_rise_ns``, ``xf_tpd_fall_ns``
     - the finder's delays
     -
   * - delay
     - ``xf_rise_diff_ps``, ``xf_fall_diff_ps``
     - less ``tpd_rise_ns`` and ``tpd_fall_ns``
     - crossing_rise and crossing_fall, -20 to 20 ps
   * - ramp
     - ``xf_trip_up_mv``, ``xf_trip_dn_mv``, ``xf_hyst_mv``, ``xf_offset_mv``
     - the finder's trip points, their difference and their mean
     -
   * - ramp
     - ``xf_trip_up_diff_mv``, ``xf_trip_dn_diff_mv``
     - less ``trip_up_mv`` and ``trip_dn_mv``
     - crossing_trip_up and crossing_trip_down, and over the mismatch samples crossing_trip_up_mismatch and crossing_trip_down_mismatch, -0.2 to 0.2 mV
   * - ramp
     - ``xf_hyst_diff_mv``
     - less ``hyst_mv``
     -

The rows bound the signed difference from both sides, because signoff fails a figure that meets a lone maximum only by being negative. The mismatch rows draw their 40 samples at tt_cold and tt_hot, as the hysteresis_mismatch row does.

The finder exits with an error, and signoff then voids the run, only where it cannot measure. This covers a raw file or ``run.log`` that is missing, truncated or garbled, a header line that it cannot parse, a missing vector, complex or non-finite data, a deck figure that is missing or not a finite number, and a ramp on which OUT does not rise and then fall through VDD/2. ``failed`` is accepted from the deck for ``tpd_rise_ns`` and ``tpd_fall_ns`` only. Where neither method finds an edge, the difference prints ``failed``. Where exactly one of them finds it, the difference prints ``failed`` as well and ``post.log`` in the run folder states what each method found, so the crossing row fails on the missing value and the disagreement is never silent. The delay bench lists the four ``xf_`` figures in ``may_fail``.

The ramp deck ends its ``.control`` block with ``quit``. Without it, ngspice in batch mode runs the transient a second time for the ``.meas`` lines, and the ``param`` measures then print ``failed``. With ``quit`` the ``.meas`` lines print exactly as before, which was compared at tt_cold and its first two samples.

After a signoff run, ``python3 -m cumulatecells.checks.crossing summary build/signoff/firing_comparator/spec`` prints the differences of every delay and ramp run from its ``post.log``, then the largest absolute difference of each kind with the run that gave it, judged against the bounds above. It exits with 1 where a bench has no runs, a run folder has no ``post.log``, a ``post.log`` holds a line that is neither a figure nor a note of the finder, a difference is missing, garbled or ``failed``, or a largest difference is past its bound.

The largest differences on the extracted netlist, at commit e65f919 from ``signoff sim signoff/firing_comparator.toml delay ramp --corner tt_cold,ss_hot,ff_hot --samples 2 -j 3`` and ``python3 -m cumulatecells.checks.crossing summary`` on its output:

.. list-table::
   :header-rows: 1

   * - Difference
     - Largest
     - Where
   * - rising delay
     - -0.0050 ps
     - ff_hot
   * - falling delay
     - 0.0041 ps
     - tt_cold
   * - upper trip point
     - -0.000042 mV
     - ss_hot, sample 1
   * - lower trip point
     - 0.000043 mV
     - ff_hot
   * - hysteresis
     - 0.000049 mV
     - ss_hot, sample 1

Over a whole signoff run, ``make crossing`` in ``bash .ci/run`` at commit e65f919 read the ten delay runs and the 90 ramp runs (ten corners and 40 samples at each of tt_cold and tt_hot). The largest differences were -0.0052 ps on the rising delay (sf_hot), -0.0050 ps on the falling delay (ff_cold), -0.000043 mV on the upper trip point and -0.000048 mV on the lower one (tt_cold samples 15 and 25), and -0.000049 mV on the hysteresis.

At tt_cold the deck prints 6.49515 ns and 6.99159 ns, and the finder reads 6.495154 ns and 6.991594 ns. The differences are the rounding of the deck's printed figures to six digits. The finder's tests also hold it to a raw file that ngspice wrote for an RC step of 1 kohm and 1 pF, whose output crosses 50% at RC ln 2 (693.1 ps) after each input edge. The finder reads 693.2 ps on both edges.

The fault quarter_supply_threshold plants a deck that measures OUT at a quarter of VDD. Its rising delay then reads 159 ps short and its falling delay 92 ps long at ss_hot, and crossing_rise and crossing_fall fail at both corners run (commit e65f919 with the patch applied, ``signoff sim signoff/firing_comparator.toml delay --corner tt_cold,ss_hot``). signoff's faults check runs it against crossing_rise.

Results on the schematic
------------------------

These figures are of the default point e1 on the schematic netlist, from ``signoff sim signoff/firing_comparator.toml delay ramp supply wakeup icmr_low icmr_high step --schematic -j 3`` in a clean clone of commit 6d61d89. signoff judges every row on the netlist extracted from the layout; doc/layout.rst gives e1's figures on the schematic and after extraction side by side.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range over the corners
   * - delay_rise
     - 10 ns
     - 6.52 ns
     - ss_hot
     - 4.67 to 6.52 ns
   * - delay_fall
     - 10 ns
     - 6.57 ns
     - ss_hot
     - 4.89 to 6.57 ns
   * - hysteresis
     - 5 to 40 mV
     - 17.56 mV
     - sf_cold
     - 17.56 to 28.89 mV
   * - active_current
     - 25 uA
     - 23.27 uA
     - ff_hot, INP at 1.4 V
     - 18.06 to 23.27 uA
   * - disabled_current
     - 50 nA
     - 5.26 nA
     - fs_hot
     - 0.027 to 5.26 nA
   * - wakeup
     - 200 ns
     - 45.13 ns
     - fs_cold
     - 40.29 to 45.13 ns
   * - wakeup_quiet
     - 0.2 V
     - 43 uV
     - ff_cold
     - 28 to 43 uV
   * - delay_1v_step (stretch)
     - 10 ns
     - 7.17 ns
     - sf_cold
     - 3.86 to 7.17 ns

The active current is 22.1 to 23.3 uA with OUT high and 18.1 to 19.2 uA with OUT low, because the output stage draws its tail only while X is high. V(IBIAS) is 1.8 V in every disabled operating point, so the bench mirror stops sourcing. The offset of the nominal netlist is 0.02 mV or less in magnitude at every corner.

Over the 40 samples at each temperature (the same run):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_cold
     - tt_hot
     - Limit or target
   * - offset, mean and sigma
     - 0.17 mV, 3.80 mV
     - 0.17 mV, 3.77 mV
     -
   * - offset, abs(mean) + 3 sigma
     - 11.58 mV
     - 11.48 mV
     - 15 mV (target 12.5 mV)
   * - offset, least to greatest
     - -7.97 to 7.26 mV
     - -7.90 to 7.22 mV
     -
   * - VH, mean and sigma
     - 20.00 mV, 3.53 mV
     - 25.62 mV, 3.22 mV
     -
   * - VH, least to greatest
     - 11.64 to 30.47 mV
     - 17.88 to 35.11 mV
     - 5 to 40 mV
   * - VH - 3.5 sigma at tt_cold, VH + 3.5 sigma at tt_hot
     - 7.66 mV
     - 36.87 mV
     - above 5 mV, below 40 mV (targets)

The means, sigmas and extremes were computed from the samples' ``offset_mv`` and ``hyst_mv`` in their run logs, with the sample standard deviation. The abs(mean) + 3 sigma figure at tt_cold agrees with the offset row's worst value that signoff printed (11.575 mV), and the extremes of VH with the range of its hysteresis_mismatch row (11.639 to 35.112 mV). A sigma from 40 samples is known only to about -18% and +28% (95%).

Characterisation runs
---------------------

``make sim`` runs every bench of ``signoff/firing_comparator.toml`` that a row reads (the model bench of doc/views.rst is left out) at both temperatures of each process in ``CORNERS``, each as its own ``signoff sim`` with one core and its own run folder, ``JOBS`` at a time. The corners are read from the specification, so ``CORNERS='tt ss'`` gives tt_cold, tt_hot, ss_cold and ss_hot, and a name that is not one of the five processes stops the command before anything is built or run. A run folder keeps the spec/values.csv and spec/table.md that signoff wrote, and a run whose measure found nothing says so in its log (``row icmr_high, not measured``). ``run.json`` beside the folders holds the commit and the command.

``make mc N=...`` runs the ramp bench with N samples at tt_cold and tt_hot in one ``signoff sim``, so the seeds are signoff's own: sample N has seed N at both temperatures. The offset and hysteresis of every sample are read from its run log, and the crossing finder's differences from its post log. The sigmas are sample standard deviations, and each 95% interval comes from the chi-square distribution with N - 1 degrees of freedom. Before it prints, the command checks its mean - 3 sigma and mean + 3 sigma of the offset against the two values of signoff's offset row and fails where they differ by more than 0.01 mV. Every sample is judged against the rows that each sample must hold (hysteresis_mismatch and the crossing finder's mismatch rows), and each one that misses is listed.

The long run is ``make mc N=500 JOBS=6`` on the extracted netlist at commit 3a558f0, which took about 40 minutes on six cores. The 40-sample figures are those of ``make mc N=40 JOBS=6`` at the same commit, which draws the same samples as the offset and hysteresis_mismatch rows of every signoff run.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - 40 samples, tt_cold
     - 500 samples, tt_cold
     - 40 samples, tt_hot
     - 500 samples, tt_hot
   * - offset mean
     - 0.065
     - 0.320
     - 0.099
     - 0.327
   * - offset sigma (95% interval)
     - 4.608 (3.775 to 5.917)
     - 4.018 (3.783 to 4.283)
     - 4.565 (3.740 to 5.862)
     - 3.983 (3.750 to 4.246)
   * - offset least to greatest
     - -9.685 to 9.386
     - -10.698 to 10.511
     - -9.580 to 9.319
     - -10.642 to 10.464
   * - offset abs(mean) + 3 sigma (row 15)
     - 13.890
     - 12.373
     - 13.796
     - 12.276
   * - hysteresis mean
     - 20.624
     - 19.968
     - 26.204
     - 25.596
   * - hysteresis sigma (95% interval)
     - 3.447 (2.823 to 4.426)
     - 3.446 (3.245 to 3.674)
     - 3.143 (2.575 to 4.036)
     - 3.149 (2.965 to 3.357)
   * - hysteresis least to greatest (row 5 to 40)
     - 13.851 to 28.913
     - 9.320 to 28.929
     - 20.120 to 33.758
     - 15.590 to 33.758

No sample of the 500 misses a row at either temperature, so signoff/pending holds no ``miss:mc_long`` row. The first 40 seeds draw an offset sigma about 15% above that of all 500, within the -18% to +28% that bound a 40-sample sigma at 95%. With 500 samples, abs(mean) + 3 sigma is 12.37 mV at tt_cold, inside the 12.5 mV target of *cumulatecells architecture* (section Sizing), which the 40-sample figure of 13.89 mV had missed. The least hysteresis of the 500 samples is 9.32 mV at tt_cold, and VH less 3.5 sigma_VH there is 19.97 - 12.06 = 7.91 mV, above the 5 mV target that finding S2 of doc/design_review.rst doubted.

``make datasheet`` writes doc/datasheet.rst from these runs and a whole signoff run of the same layout.

CI time
-------

``bash .ci/run`` prints the wall time of each step. In a clean clone of commit f1a43ad with an empty HOME, held to two cores with ``taskset -c 0,1``, it took 606 s and ended in SIGNOFF PASS with nine faults of nine caught:

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - install (pip)
     - 5
   * - ``make layout``, ``make netlist``, ``make views``
     - 3
   * - ``make test`` (473 tests)
     - 15
   * - ``signoff run``: spec
     - 308
   * - ``signoff run``: faults
     - 214
   * - ``signoff run``: the other checks
     - 1
   * - ``make sizing``
     - 15
   * - ``make compare-model``
     - 34
   * - ``make wiring``, ``make crossing``
     - 1
   * - ``make sweep``
     - 10

The comparator's whole share is therefore about 10 minutes of the 60 that CI may take on two cores, against the 20 minutes that *cumulatecells architecture* (section CI time) allows it. The ramp bench's two slopes (section Ramp slope) brought the spec check from 689 s (commit 892763c) to 308 s and the faults from 856 s to 214 s, with the typical corner and two faults of the behavioural model added.

Stretch rows
------------

delay_1v_step is met at every corner. icmr_low misses at every corner (26.4 ns rising at sf_hot to 8043 ns falling at fs_cold, same run), because the NMOS pair carries almost no current with INN at 0.4 V. A complementary input stage would be needed. icmr_high misses at five corners on the schematic: 38.74 ns at ss_cold, 24.06 ns at tt_cold and 14.49 ns at ff_cold on the rising edge, and at sf_cold and sf_hot no edge comes at all. With the slow PMOS, and at -40 C, the loads take so much VSG that P1 and P2 fall to the level of the tail node and the input pair is in triode. The pair's gain falls, and the hysteresis referred to the input grows with it.

The ramp bench with INN at 1.2 V shows this (commit 6d61d89, ``signoff sim signoff/firing_comparator.toml ramp --schematic --samples 0 --at vinn=1.2 -j 2``). At tt_hot, ss_hot, ff_hot, fs_cold and fs_hot the hysteresis is 25.8 to 36.0 mV with the nominal offset under 1 mV. At ff_cold, tt_cold, ss_cold and sf_hot it is 56.1, 65.1, 69.1 and 79.8 mV, above the 40 mV of the hysteresis row, and the two trip points are no longer symmetric: the upper one sits 35.2 to 50.7 mV above INN, the lower one 21.0 to 29.0 mV below, so the nominal netlist reads an offset of 7.1 to 10.9 mV. At sf_cold no trip comes within 80 mV of INN. The hysteresis row is specified at INN 0.9 V, so none of this breaks a binding row, but the block's threshold and hysteresis hold only near the middle of the supply; ``miss:ramp_inn_1v2:hysteresis`` in ``signoff/pending`` lists the case. w2, with its 4-unit tail, read 33.7 mV at tt_cold and 34.9 mV at ss_cold in the same bench (commit 615c421). Each stretch miss has a ``miss:`` row in ``signoff/pending`` with the figures of e1 after extraction. ``miss:ramp_inn_1v2:hysteresis`` is a case of the hysteresis row outside its specified INN, and its figures are of the schematic.

Neuron
------

The neuron's benches are plain ngspice decks in ``benches/neuron/``, run through ``signoff/lif_neuron.toml`` on the netlist that signoff extracts from the neuron's layout, with the wiring's resistance and capacitance. Each includes ``benches/neuron/fixture.inc``, which holds VDD, VTH at 0.9 V, meters on the VDD, IBIAS and ILEAK pins, the input current into VMEM drawn from VDD through a meter of its own, and 50 fF on SPIKE. IBIAS and ILEAK come from PMOS mirrors of 20 um by 4 um on a supply of their own, so a source stays on while the neuron is disabled, and so the mirrors' own mismatch adds little to the neuron's in the mismatch samples. With mirrors of 2 um by 2 um, leak_mismatch read 43.5 to 68.6 kHz over the 80 samples, against 50.5 to 60.3 kHz with the large ones. A diode from VMEM to VDD (``benches/neuron/clamp.inc``) keeps a neuron whose reset is broken from driving VMEM to an unbounded voltage. It is left out of the hold run, because its gmin current would offset the droop: at 1 V of reverse bias the simulator's gmin across the junction (1e-12 S) carries about 1 pA into VMEM, about 0.09 mV in 100 us. A bench node of its own integrates the time that SPIKE spends above VDD / 2, 1 V for each microsecond, for the rate deck's stops.

Every deck that fires writes its waveforms (``v(spike)``, ``v(vmem)``, ``v(en)``, ``v(vdd)`` and the summed supply current) to a raw file, and the spike finder (``python3 -m cumulatecells.checks.spikes BENCH``) reads every figure from it as the bench's ``post`` script. It counts rising edges of SPIKE through half of VDD at the end of the run. A rate is (n - 1) over the time from the first to the last edge, and 0 when fewer than two fall in the window, so a rate is read over the spikes after the first. ``--guard 2e-7`` leaves out an edge in the last 200 ns, so a spike that the run's end cuts is not read. A ratio over a rate of 0 prints ``failed``. The reset level is read at the falling edge of each spike, and with no spike the deck's last VMEM stands in.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
     - Simulated
     - One run (s)
   * - rate100
     - IIN 100 nA, ILEAK 0, VMEM from 0.8 V
     - ``f_khz``, ``spike_ns`` for every spike, ``energy_pj`` from the first to the last edge
     - 15 us
     - 5.3
   * - leak50
     - IIN 100 nA, ILEAK 50 nA, VMEM from 0.8 V
     - ``f_khz``
     - 26 us
     - 7.0
   * - rate
     - IIN 10 nA, 100 nA and 1 uA in turn, ILEAK 0, VMEM from 0.8 V
     - ``rate_10n_khz``, ``rate_100n_khz``, ``rate_1u_khz``, ``ratio_1u``, ``ratio_10n``, ``vreset_mv`` for every spike of the 1 uA run
     - 130 us, 15 us and 6 us
     - 24.4
   * - leak
     - IIN 25 nA, ILEAK 50 nA, VMEM from 0.8 V
     - ``spikes_below``
     - 200 us
     - 7.1
   * - supply
     - EN high with VMEM held at 0.5 V and ILEAK 50 nA; then EN low with VMEM at 0.2 V and 0.8 V
     - ``iactive_ua`` averaged from 1.5 to 2 us, ``idisabled_na`` at two operating points
     - 2 us and two operating points
     - 1.9
   * - hold
     - EN low, ILEAK 50 nA, VMEM set to 0.8 V; then IIN 200 nA, ILEAK 50 nA, and EN falling 10 ns after SPIKE rises
     - ``droop_mv``; ``cut_spike_vreset_mv``, ``cut_spike_ns``, ``cut_idle_na`` averaged from 0.9 to 1.1 us after that spike
     - 100 us and 2.5 us
     - 7.5
   * - wakeup
     - EN rises at 1 us from a settled disabled state with VMEM at VTH + 50 mV
     - ``twake_ns``, EN through VDD/2 to SPIKE through VDD/2
     - 2 us
     - 6.4

The run times are one run of each at tt_hot on the netlist extracted from the neuron's layout, held to one core while the others ran other work (``taskset -c 7 signoff sim signoff/lif_neuron.toml BENCH --corner tt_hot --samples 0 -j 1``, commit b156a64). In a rate100 run whose use ngspice printed (``rusage all``), 1.6 s of 5.4 s went to reading the kit's models and the netlist before the analysis. On the schematic the benches of commit 7e7c379 took 1.0 to 8.1 s a run.

These choices keep the figures true to the circuit. The decks integrate with the gear method, because the trapezoidal rule rang on the one-shot's logic nodes. A 0.1 GHz tone on a bench node of its own (a B source through 1 kOhm into 1 pF) runs while VMEM is within 10 mV of VTH, while SPIKE is up, and for about 90 ns after EN changes (while EN differs by more than 0.1 V from a copy of it through 30 ns, long enough for the comparator's bias to come up and its first decision). It holds the time step near 1 ns through every firing and every wake, and the largest step elsewhere can then be 100 ns in rate100, 200 ns in leak50, where VMEM rises at half the rate, and 50 ns in the rate deck's 100 nA run, so that no step moves VMEM by more than about 10 mV. Without a tone, steps of 5 ns left the one-shot's latch set or fired it twice in some mismatch samples, and on the extracted netlist the spikes read 13% to 34% short at tt_hot and ss_cold. Last, every operating point is taken with EN low, and EN rises 0.3 us into the run. With EN high the operating point could settle the one-shot's latch at its metastable point (Q and QB both near 0.7 V), and with VMEM inside the comparator's hysteresis it could start with OUT high. VMEM starts at 0.8 V, so that at 100 nA it is still about 70 mV below VTH when EN rises. The operating point also starts the one-shot's delay node at VDD and its state Q at VSS (a ``.nodeset`` in the fixture, under the names of both the schematic and the extracted netlist; ngspice warns of the two it does not find). The loop through D, R and Q has an unstable point at mid-supply, and without the nodeset the operating point landed there at sf_hot and in one mismatch sample at tt_hot after extraction: the run fired a spike at 0 s, which reset VMEM, and rate100 read 0 kHz, with one spike in its window (``signoff run signoff/lif_neuron.toml`` on the tree of commit 7c0273e with R's hysteresis added, before the nodeset). The stop counter of the rate deck counts from 0 s on, so an operating point with SPIKE high cannot stop a run before it starts.

The decks of commit e03b7c0 started VMEM at 0.85 V and ran the tone only near VTH and through spikes. At 100 nA VMEM was then 0.88 V when EN rose, and on the schematic (``signoff sim signoff/lif_neuron.toml rate100 leak50 rate leak supply hold wakeup --schematic``) sample 19 of rate100 at tt_hot and sample 22 of leak50 at tt_cold read a rate of 0: in the first the first spike never ended, in the second VMEM was reset with no spike. With VMEM from 0.8 V alone, sample 7 of rate100 at tt_hot stuck in the same way. In that sample, run again with the step held to 0.1 ns, FIRE stayed below 0.3 mV through the wake and the latch stayed idle, so the runt on FIRE that had set the latch halfway was one of the time steps across the comparator's wake, which the tone now covers. With the tone at EN's changes every row was met on the schematic at every corner and in every sample.

The tone was 0.2 GHz from 15 mV below VTH up to commit 1451b71, with largest steps of 50 ns. On the netlist that signoff extracted from the neuron's layout as drawn at commit 7c0273e, copies of the decks of 1451b71 edited by hand were run once each in ngspice: with the 0.1 GHz tone from 10 mV below VTH, rate100 read the rate within 0.02%, the spike widths within 1% and the energy within 0.01% of the 0.2 GHz tone at tt_hot, ss_cold and in a mismatch sample at tt_cold, leak50 the rate within 0.01% at tt_hot and ss_cold, and wakeup 0.1 ns apart at ss_cold, in about half the time. With the largest steps doubled as well the figures moved by no more than that; rate100 keeps 100 ns, as 200 ns steps move VMEM by 19 mV at 100 nA, more than the tone's window. The rate deck's 10 nA run was 115 us long, and after extraction the second spike at ss_cold fell after its end, which read the rate 0 and failed rate_ratio_low; it now runs 130 us.

A neuron whose reset is broken fires again every spike, and the steps then stay a fraction of a nanosecond for as long as the run goes on. The rate deck therefore stops its 10 nA and 100 nA runs once SPIKE has been high for 0.35 us in all, which the three spikes at most that fit the 100 nA run do not reach even at the widest width that spike_width admits, or once VMEM passes 1.0 V, well above any trip point. The 1 uA run stops at 1.3 V, because VMEM climbs to about 1.2 V there in the 0.3 us before EN rises. The 10 nA run starts its tone at VTH rather than 10 mV below it, as VMEM takes 1 us to cross 10 mV there and the deck runs at the corners only, where the upper trip point lies at least half the least hysteresis above VTH. ngspice's ``reset``, which the deck needs to change the tone's window, takes the stops away, so the deck sets them again after each reset; before it did, the copy whose reset's gate is on VSS (the reset_gate_grounded fault) ran for over four minutes at its first corner in CI. With the reset's gate on VSS the rate deck now takes 2 min 22 s of processor time over the ten corners on the fault's extracted netlist (``signoff sim signoff/lif_neuron.toml rate`` in the fault's copy, commit e5f0a16), and reset_level reads 1160.6 to 1300.7 mV, where the runs stop.

The mismatch rows read rate100 and leak50 only. ``bash .ci/run`` on a clean clone at commit e5f0a16, with HOME empty and held to two cores (``taskset -c 0,1``), took 1429 s in all. ``signoff run signoff/lif_neuron.toml`` took 813 s of it, inside the 18 minutes that *cumulatecells architecture* (section CI time) gives the neuron: drc, lvs and pex about 10 s, the spec 618 s and the six faults 194 s. The 160 mismatch runs took 707 s of the spec's 1125 s of runs on the two cores. The comparator's ``signoff run`` took 505 s. At commit 7c0273e, before the one-shot's hysteresis and the benches' later changes, the same run took 610 s for the neuron's spec and 256 s for its faults.

Neuron cells
------------

The benches of the neuron's cells (``benches/membrane.sp``, ``benches/one_shot.sp`` and ``benches/power_up.sp``) run through ``signoff/lif_cells.toml`` and outside CI. doc/lif_neuron.rst describes their stimuli, their figures at every corner and the wall time of one run of each.
