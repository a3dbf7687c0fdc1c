Firing comparator
=================

The firing comparator compares the membrane voltage at INP with the threshold at INN. OUT goes high when INP rises above the upper trip point and returns low when INP falls below the lower trip point. The block has no clock. EN gates every bias current, so a front end can switch the comparator off between frames, and OUT is held low while EN is low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP
     - input
     - membrane voltage
   * - INN
     - input
     - threshold, 0.9 V nominal
   * - EN
     - input
     - enable, active high, 1.8 V logic; must stay low until VDD and IBIAS have settled. With EN high and no bias current, OUT can go high whatever the inputs
   * - IBIAS
     - input
     - bias reference, ibias / 8 sunk into the block (1.25 uA for the default ibias of 10 uA)
   * - OUT
     - output
     - firing output, 1.8 V logic, drives 50 fF
   * - VDD
     - supply
     - 1.8 V
   * - VSS
     - supply
     - ground and substrate

The circuit is the open-loop and regenerative comparator of *High speed comparator circuit for broadband transmitter architecture* (chapter 4, Design 2) without its clock: a preamplifier, a decision stage with hysteresis, and an output stage that turns the decision into one full-swing node.

Signal chain
------------

The NMOS input pair (MINP, MINN) sits on a 5-unit tail (MTAIL) and has diode-connected PMOS loads (MLP on P1, MLN on P2). Each load is copied at twice its current into the decision stage: MCPX copies P1 into X and MCPY copies P2 into Y. X and Y each carry a diode-connected NMOS (MDX, MDY) and a cross-coupled NMOS (MKX, MKY) whose width is alpha = 1.4 times the diode's. The ratio sets the hysteresis, as in section II of *Design and Simulation of High Speed, Low power Preamplifier Based CMOS Comparator Using 0.13μ technology*.

The output stage is an NMOS pair on X and Y (MOX, MOY) over a 3-unit tail of its own (MTO) and a PMOS mirror (MPM, MPZ). MOX drives the mirror's diode node M, and MPZ sources that current into Z against MOY. The stage draws its tail current only while X is high, and the tail bounds it at any input. Two inverters (MI1N and MI1P into ZB, MI2N and MI2P into OUT) drive the 50 fF load. OUT is high when INP is above INN.

Bias and enable
---------------

IBIAS enters through the enable switch MSWR into the bias line NB, which is the drain and gate of the reference diode MREF. Both tails mirror NB. A local inverter (MENN, MENP) makes ENB. While EN is low:

- MSWR leaves the IBIAS pin open, so a bias source that stays on rises to its rail and stops sourcing;
- MCLB holds NB at VSS, which cuts both tails;
- MCLX, MCLY and MCLZ hold X, Y and Z at VSS, so the decision stage forgets its last state and OUT is low;
- MUP1, MUP2 and MUPM pull P1, P2 and M to VDD, which turns off the loads, the copies and the output mirror.

The clamp acts on the bias line only, never on the pin, so the disabled current does not count a bias source pushing into a clamp. X and Y are cleared because a comparator re-enabled shortly after a firing would otherwise fire again with INP below INN.

Every PMOS that is off with full VDS while EN is low is either 0.25 um long or of the least width. The last inverter's PMOS (MI2P) is therefore 2 um by 0.25 um, because a 0.15 um device of that width drew 66 nA at ff_hot in the sketch that finding R13 of *Design review of the firing comparator plan* records.

Sizes
-----

``cumulatecells/blocks/firing_comparator/sizes.py`` holds every width, length, finger count and unit multiple, derived from ``ibias``. The IBIAS pin takes ibias / 8, one unit. The preamp tail is 5 units and the output tail 3 units, and each copy is twice its load, so the budget is 19 units (23.75 uA at the default ibias of 10 uA). The module names the five points of the sizing trade and e1 (``sizes.POINTS``), and ``blocks.firing_comparator(ibias, point)`` takes any of them. The trade of doc/sizing.rst chose w2, which differs from the starting point u1 only in loads and copies 1.1 um long in place of 1.25 um. The default is e1, which is w2 with one unit moved from the output tail to the preamp tail, because the wiring of the drawn block slowed w2 past the delay row (doc/layout.rst). Sizes at the default point:

.. list-table::
   :header-rows: 1

   * - Devices
     - Kind
     - W / L (um)
     - Multiple
   * - MREF, MTAIL, MTO (bias unit)
     - nfet_01v8
     - 1 / 2
     - 1, 5, 3
   * - MINP, MINN
     - nfet_01v8
     - 8 / 1, 4 fingers
     - 1
   * - MLP, MLN
     - pfet_01v8
     - 1.2 / 1.1
     - 1
   * - MCPX, MCPY
     - pfet_01v8
     - 1.2 / 1.1
     - 2
   * - MDX, MDY
     - nfet_01v8
     - 0.42 / 1.25
     - 1
   * - MKX, MKY
     - nfet_01v8
     - 0.59 / 1.25
     - 1
   * - MOX, MOY
     - nfet_01v8
     - 0.84 / 0.5
     - 1
   * - MPM, MPZ
     - pfet_01v8
     - 0.42 / 0.15
     - 1
   * - MI1N, MI1P
     - nfet_01v8, pfet_01v8
     - 0.42 / 0.15, 0.84 / 0.15
     - 1
   * - MI2N, MI2P
     - nfet_01v8, pfet_01v8
     - 1 / 0.15, 2 / 0.25
     - 1
   * - MSWR
     - nfet_01v8
     - 1 / 0.15
     - 1
   * - MCLB, MCLX, MCLY, MCLZ, MENN
     - nfet_01v8
     - 0.42 / 0.15
     - 1
   * - MUP1, MUP2, MUPM
     - pfet_01v8
     - 0.42 / 0.15
     - 1
   * - MENP
     - pfet_01v8
     - 0.84 / 0.15
     - 1

The sizing trade sets neither the input pair's length nor the bias unit. The pair is 1 um long, and the bias unit is 1 um by 2 um, long for mirror accuracy.

Every device that carries bias current scales with ibias. The groups that must match (the bias units; the pair; the loads and copies; the decision devices; the output pair; the output mirror) scale together. A group scales in width while every finger stays at least 0.42 um wide, and below that it keeps the least width and grows in length, so each current density and each ratio stays as drawn. The enable devices and the inverters do not scale, except that a clamp or pull-up drawn in one diffusion with a scaled device takes that device's width when it grows past 0.42 um (MCLX with MDX, MCLY with MDY, MUPM with MPM), which happens only above ibias = 10 uA. ``blocks.firing_comparator(ibias)`` refuses, naming the value, an ibias that is not a positive finite number (a string or a bool is not a number, even where it would convert), one whose budget exceeds the 25 uA active-current row (above 10.53 uA for the 19 units of e1, above 11.76 uA for the 17 units of w2, above 10 uA for the 20 units of u3), and one that would need a length past 20 um (below 0.625 uA). The kit's models reach 100 um, but they bin lengths finely only up to 20 um and put 20 to 100 um in one bin, so the sizing stretches no length further. A point given as a ``sizes.Point`` must have alpha from 1 to 4 (``sizes.ALPHA_RANGE``): below 1 the cross pair cannot regenerate, and the layout's decision stage is drawn and checked over that range (finding R22 of doc/design_review.rst).

Schematic and netlist
---------------------

The schematic is ``cumulatecells/blocks/firing_comparator/firing_comparator.sch``, drawn in xschem with the kit's symbols and labelled pins, and its symbol is ``firing_comparator.sym`` beside it. Both are package data, so an installed copy of the library writes and netlists the schematic as a checkout does. The sizes module writes W, L, nf and mult into the schematic's instance attributes, and nothing else edits them. The junction areas (ad, as, pd, ps) are the expressions that the kit's symbols carry.

``make netlist`` writes the sizes into the schematic and netlists it with the kit's xschemrc into ``build/netlist/firing_comparator.spice``. The committed copy in ``netlist/`` is compared with it by a ``[[rebuilt]]`` entry, and the tests check that the committed schematic and netlist carry the sizes module's values.

.. code-block:: python

   from cumulatecells import blocks

   block = blocks.firing_comparator(ibias=10e-6)
   block.sizes["MKX"]          # Device(name, model, w, l, nf, mult, group)
   block.unit_current          # 1.25e-06
   block.write_schematic("build/fc/firing_comparator.sch")
   text = block.netlist()      # xschem netlist of the sized schematic

``block.layout()`` draws the block from the same sizes, and ``block.write_gds(path)`` writes it; doc/layout.rst describes the floorplan. signoff holds every row to the netlist that it extracts from that layout. The results on the schematic are in the benches document, and the schematic and extracted figures side by side in the layout document.
