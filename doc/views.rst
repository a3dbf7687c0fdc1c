Views of the firing comparator
==============================

A user places the block from three views beside its schematic and layout: an xschem symbol, a LEF abstract and a behavioural model in SystemVerilog. ``make views`` builds the symbol and the LEF into build/views/, compiles the model with its testbench in iverilog and lints it with verilator. signoff's rebuilt check holds the committed symbol and LEF to the built ones, and its lef check holds the LEF to the layout.

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - symbol
     - cumulatecells/blocks/firing_comparator/firing_comparator.sym
     - ``python -m cumulatecells.blocks.firing_comparator.views symbol``, from the schematic's pins
   * - LEF abstract
     - views/firing_comparator.lef
     - Magic in batch mode, views/lef.tcl, from build/firing_comparator.gds
   * - behavioural model
     - views/firing_comparator.sv
     - written by hand; views/firing_comparator_tb.sv drives it in ``make compare-model``

Symbol
------

The symbol is a triangle with the inputs INP, INN, EN and IBIAS on the left, OUT on the right, VDD on top and VSS below, and its pins keep the order and the directions of the schematic's ipin, opin and iopin. It is shipped with the package beside the schematic. ``make views`` writes it again from the schematic and then checks it against the schematic's ports and the pin labels of the block's GDS. The check fails on a port that is missing from the symbol, a symbol pin that is no port or that the layout does not label, a pin whose direction differs from the schematic's, and a symbol, schematic or GDS that cannot be read.

LEF abstract
------------

views/lef.tcl reads the GDS into Magic, makes every label a port, gives each port the direction of the schematic's pin (VDD and VSS are inout with use power and ground), and writes the abstract with ``lef write -hide``. The abstract is CLASS BLOCK, 32.385 um by 19.770 um, with each pin on the metal of its label (INP, INN, VDD and VSS on met1; EN, IBIAS and OUT on met2) and obstructions over the rest of each layer. ``signoff run signoff/firing_comparator.toml --only lef,rebuilt`` passed on the tree of commit f045a42, and every whole run checks both.

Behavioural model
-----------------

The model compares INP with INN as real values. OUT goes high once INP - INN exceeds OFFSET_MV + HYST_MV / 2 and low once it falls below OFFSET_MV - HYST_MV / 2. Each change reaches OUT after the rise or fall delay, and only the last change of the decision does, so a pulse shorter than the delay is lost as in the transistors. EN low clears the decision and pulls OUT low after TOFF_NS. After EN rises, OUT rises no sooner than TWAKE_NS. IBIAS, VDD and VSS are ports for netlist compatibility and do not act.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Source
   * - OFFSET_MV
     - 0.101 mV
     - ramp bench after extraction, tt_cold (doc/datasheet.rst, ``make sim`` at commit 3a558f0)
   * - HYST_MV
     - 19.747 mV
     - the same run, hysteresis
   * - TPD_RISE_NS, TPD_FALL_NS
     - 6.495 ns, 6.992 ns
     - the same run, delay bench
   * - TWAKE_NS
     - 56.41 ns
     - the same run, wakeup bench
   * - TOFF_NS
     - 0.56 ns
     - ``make compare-model`` at commit f045a42 (0.555 ns), since no bench of the specification measures EN falling to OUT

The model compiles with ``iverilog -g2012`` and is clean under ``verilator --lint-only -Wall``. The decision is written as an intended latch (``always_latch``), and the one computed delay carries a lint waiver for ZERODLY, because every wait is at least one of the delays.

The model held to the transistors
---------------------------------

``make compare-model`` runs benches/model.sp on the extracted block at tt_cold with ``signoff sim``: the ramp of the ramp bench up and down, INP stepping 50 mV above and below INN 200 ns apart as in the delay bench and up once more, then EN low for 2 us with INP above INN. Pulse sources on nodes of their own hold the time step at 50 ps after each step and EN edge, because the ramp's 16 ns step would misread a delay by up to 10%. Every point of the run, INP, INN and EN, is written to a stimulus file that the model's testbench replays in iverilog, so both see the same input. The script finds OUT's crossings of VDD / 2 in the transistors and OUT's edges in the model, which must have the same senses in the same order. An edge where the input ramps is compared by INP - INN at the edge, within 1 mV. Any other edge is compared by its delay from the last step of INP through INN or edge of EN before it, within 10%. A missing edge, an edge of the other sense or an edge that follows another change of the input fails.

At commit 1ecd001 (``make views`` and ``make compare-model`` in a clean clone):

.. list-table::
   :header-rows: 1

   * - Edge
     - Extracted block
     - Model
     - Difference
   * - rising, on the ramp
     - 9.975 mV
     - 9.985 mV
     - +0.010 mV
   * - falling, on the ramp
     - -9.772 mV
     - -9.786 mV
     - -0.013 mV
   * - rising, 50 mV step
     - 6.490 ns
     - 6.496 ns
     - +0.1%
   * - falling, 50 mV step
     - 6.992 ns
     - 6.993 ns
     - +0.0%
   * - rising, 50 mV step 600 ns later
     - 6.467 ns
     - 6.496 ns
     - +0.4%
   * - falling, EN low
     - 0.555 ns
     - 0.561 ns
     - +1.1%
   * - rising, EN high (wake-up)
     - 54.810 ns
     - 56.411 ns
     - +2.9%

The wake-up here comes 2 us after EN fell, while the wakeup bench starts disabled from its operating point, which is why the transistors take 54.8 ns here and 56.4 ns there. The comparison runs at tt_cold only, and the model's parameters hold for that corner. Other corners need their own parameters from doc/datasheet.rst.

Two planted faults of the model, each a patch in tests/faults/ with a ``[[fault]]`` entry whose command is ``make compare-model``, must fail it: ``model_hysteresis_sense`` swaps the trip points, so the model trips about 10 mV below INN on both edges (the rising trip point then differs by -19.7 mV), and ``model_enable_ignored`` leaves EN out of the decision and the output, so the model has no edge at EN falling or rising.
