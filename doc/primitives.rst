Layout primitives
=================

The primitives draw sky130A transistors with klayout.db in um on the 5 nm grid. Every call returns a ``Cell`` that holds its geometry, its named terminals, its bounding box and the list of devices it drew. The SPICE netlist of a cell is written from that device list, never extracted from the geometry, so that LVS compares two independent views. Rule values come from ``cumulatecells.tech``, which names each rule as the kit's KLayout deck does, or as Magic's full rules do where the deck has no such rule.

Row structure
-------------

A primitive is one row of fingers along x. Diffusion strips and gates alternate, and every strip carries one column of licon, an li1 strip, mcons and a met1 stub. Each stub runs up or down to the met2 track of its net, where it lands on a via. Drains and gates have their tracks above the row and the source below it, so a met1 stub crosses other tracks and the li1 gate straps without touching them. The drain stubs of a pair all run up to the outer of the two drain tracks, so both drains carry the same met1 and each passes under the other's track.

The gates of one net are joined by a poly bar above or below the diffusion, with a poly contact over every gate and an li1 strap over the contacts. A gate net with its own track reaches it through stubs in the columns whose strip stubs leave in the other direction. The gate bar of a mirror instead takes an mcon wherever a reference drain stub crosses it, which makes the diode connection.

Each letter of a pair pattern and each unit of a mirror is two fingers that share a drain, so every row begins and ends on a source strip. A dummy finger abuts each end. Its gate runs down to a poly pad below the row, and the pad is joined on li1 to the outer strip, which is on the same net as the strip that the dummy abuts. The dummy is therefore off, and LVS drops it as a shorted device on both sides.

The implant encloses the diffusion by 0.125 um, and a PMOS row draws its own n-well 0.18 um around the diffusion.

The block's generator calls the same row builder with ``local=False``, which draws a row without stubs, tracks or terminals and returns where each strip's contacts and each gate bar's strap lie, so that the block routes from them. Two options serve it. ``l`` may be a list with one length for each finger, so that a clamp of 0.15 um and a diode of 1.25 um share one drain strip. ``ends`` names gate nets whose bar runs out past the row's first or last strip (``"left"`` or ``"right"``) to a contact of its own, which the block reaches from outside the row.

Calls
-----

``prims.mos(kind, w, l, fingers=1, dummies=False, name=None)``
   One transistor with ``fingers`` fingers of width ``w`` and length ``l``. Its strips alternate source and drain from the left, so an odd finger count ends on a drain. Ports: D G S B.

``prims.diff_pair(kind, w, l, fingers, pattern="ABBA", dummies=True, name=None)``
   Devices A and B, each with ``fingers`` fingers, interleaved by ``pattern`` with a common source S. The pattern is tiled along the row, so ``fingers`` must be a multiple of twice the number of A in the pattern. Ports: DA DB GA GB S B.

``prims.mirror(kind, w, l, ratio=(1, 1), dummies=True, name=None)``
   A reference of ``ratio[0]`` units, diode-connected at DIN, and an output of ``ratio[1]`` units at DOUT, with a common source S. Half of each device's units are spread evenly over the left half of the row and mirrored into the right half, with an odd unit in the middle, so the two devices share a centroid unless both counts are odd. Ratio (1, 1) is drawn as reference then output, and (2, 2) as R O O R. Ports: DIN DOUT S B.

``prims.mim_cap(w, l, name=None)``
   One sky130_fd_pr__cap_mim_m3_1 capacitor: capm of ``w`` by ``l`` um (x by y) over a met3 bottom plate that encloses it by 0.14 um. The top plate takes via3 cuts of 0.2 um on a 0.4 um pitch, 0.14 um inside the capm, under met4 over the whole capm, labelled TOP. The bottom plate extends left of the capm to a column of via3 under a met4 strip, labelled BOT, which keeps 0.4 um from the top plate's met4 because that met4 is wider than 3 um from a side of 3 um on. ``w`` and ``l`` run from 2 to 30 um, the range of the kit's own device generator for this capacitor (the capm width rule alone allows 1 um). The netlist writes the top plate first, as the kit's subcircuit has it. Ports: TOP BOT.

``prims.mim.capacitance(w, l)``
   The capacitance in F at the typical corner as the kit's model computes it: camimc (2.00 fF/um2) times the area plus cpmimc (0.19 fF/um) times the perimeter, each side shortened by m3_dw (0.025 um) and tol_m3 (0 at typical). The parameters are read from the kit's ngspice files under ``$PDK_ROOT``. 10 um by 10 um gives 206.58 fF, and about 22.17 um square gives 1 pF.

``prims.guard_ring(cell, tap="psub", net="B", name=None)``
   A closed tap ring 0.3 um outside the cell's bounding box, 0.34 um wide and strapped on li1 and met1, labelled ``net`` on met1. ``tap="psub"`` draws p+ tap, for NMOS cells only. ``tap="nwell"`` draws n+ tap in an n-well that covers the ring and the whole cell, for PMOS cells. The cell is placed as a subcell, and its terminals are drawn again and labelled in the ring's top cell, where signoff looks for them.

``prims.stack.stack(name, ports, devices, groups, caps=())``
   A small cell drawn from a transistor table: ``Device(name, kind, w, l, drain, gate, source, bulk, fingers=1)`` with ``w`` the width of one finger, rows ``Row(name, fingers, start, dummies="")`` that list one device name for each finger from the strip of net ``start``, groups ``Group(tap, net, rows)`` each inside a tap ring of ``net``, and capacitors ``Cap(name, w, l, top, bot)`` drawn by ``mim_cap``. The neuron's membrane cell and one-shot are drawn with it (doc/lif_neuron.rst). An entry of ``rows`` may be a tuple of rows, which are then placed side by side over one channel.

The kinds are ``nfet_01v8`` and ``pfet_01v8``, written in netlists as ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``. Both take the same bounds:

.. list-table::
   :header-rows: 1

   * - Argument
     - Least
     - Greatest
     - Reason for the greatest
   * - ``w`` (one finger)
     - 0.42 um
     - 100 um
     - the kit's binned models end at W = 100 um
   * - ``l``
     - 0.15 um
     - 100 um
     - the kit's binned models end at L = 100 um; ngspice finds no model at 100.5 um
   * - fingers in the row
     - 1
     - 100
     - one row of a primitive, dummies aside: ``fingers`` of ``mos``, twice ``fingers`` of ``diff_pair``, twice the sum of ``ratio`` of ``mirror``

A row of 100 fingers at the greatest w and l is about 10 mm long and draws in under a second. A longer device is built from several rows by the caller.

A cell has these members:

.. list-table::
   :header-rows: 1

   * - Member
     - Meaning
   * - ``name``, ``ports``
     - the subcircuit name and port order
   * - ``terminals``
     - name to ``Terminal`` (layer and box in um); tracks are on met2, a ring on met1
   * - ``bbox``
     - (x0, y0, x1, y1) in um
   * - ``devices``
     - the transistors drawn, dummies flagged
   * - ``write_gds(path)``, ``write_spice(path)``, ``netlist()``
     - the views; the parent folders are made, and ``write_gds`` takes a path ending in .gds or .gds.gz
   * - ``guard``
     - the tap of the guard ring drawn round the whole cell (``"psub"`` or ``"nwell"``), or ``""``

Bad input raises ``cumulatecells.prims.LayoutError`` before anything is written: an unknown kind, a w or l outside its bounds or off the grid, more fingers in the row than 100, a pattern that is not made of A and B in equal numbers, a finger count that the pattern cannot tile, a ratio that is not two positive whole numbers, an unknown tap, an n-well ring around NMOS devices, a p+ ring around PMOS devices, whose n-well it would leave floating, a ring around a cell that has one already, or a ring around anything but transistors. The message names the argument and its value. A second ring of the same tap adds nothing, and an n-well ring around a p+ ring would put the NMOS devices in the well. The block draws its own rings with the ring drawer, so the input pair inside the block lies within the pair's ring and the outer ring, and the layout check's tests build that nesting the same way.

``write_gds`` and ``write_spice`` raise ``LayoutError`` naming the path for anything that is not a path, a folder, a parent that is a file, or a place where the system refuses the file (``/proc``, a read-only mount). ``write_gds`` also refuses a name without the .gds or .gds.gz suffix, because KLayout picks the format from the suffix.

Stacked cells
-------------

A stacked cell is the layout of a small analog cell taken straight from its device table. Each row is drawn by the row builder with ``local=False``. For every net of a row the generator chooses a side, above or below the row, and it takes the choice that adds the fewest tracks to the shared channels and keeps gate bars on one side where it can. Rows of one tier share a met2 channel above and one below, and each net that needs a track gets one there. Nets local to a row share a track position where their spans do not overlap. A net with a single pin gets only met1 over its contacts.

Groups are stacked from the bottom up, each inside a closed tap ring of its own net, and every ring is as wide as the widest. PMOS groups take their n-well from the ring. Between two rings there is 0.63 um for two p+ rings, 1.27 um outside the wells for two n-well rings, and 0.4 um otherwise.

A column of met3 risers (0.33 um wide on a 0.63 um pitch) stands against the right edge of the rings. A net gets a riser when it is used by more than one row, when it is a port, when it is on a capacitor, or when it is a ring's net. Its tracks run out to the riser and land on it with a via2. Each ring is tied from its lower right corner to its own riser. Capacitors are mirrored and placed just left of the risers over the rings, clear of them by capm.11 (1.34 um) and m3.3cd. The bottom plate faces the risers, and the top plate is brought out above it on met4 with via3. The bottom plate is then the plate over the rows and tracks, so it must be a quiet net. In both neuron cells it is VSS.

Ports are labelled on their risers in the top cell, and no subcell carries a label. A label on a piece that is not wired would let Magic join the pieces by name and hide an open.

``stack`` refuses, with a ``LayoutError`` that names the culprit, a device in no row or in two rows, a finger count that differs from the device's, neighbouring fingers that share no strip, a row mixing kinds or widths, a group whose tap does not fit its devices or whose devices' bulk is not its net, a port that no device or capacitor uses, a capacitor on an unknown net, and a row with more than 12 nets. The row builder cannot keep gate bars apart when one gate net's fingers enclose fingers of other gates, or when a gate reaches a strip of its own net across other fingers. Such a row is refused with a hint to put the fingers of each gate net next to each other.

Signed-off cells
----------------

``make layout`` builds both cells from ``cumulatecells.library`` into build/, with their netlists. The committed copies in netlist/ must equal the built ones.

.. list-table::
   :header-rows: 1

   * - Cell
     - Call
     - Size (um)
     - Wiring (fF)
   * - cc_input_pair
     - ``guard_ring(diff_pair("nfet_01v8", w=4.0, l=1.0, fingers=4, pattern="ABBA", dummies=True), tap="psub")``
     - 14.87 by 9.43
     - 20.3
   * - cc_load_mirror
     - ``guard_ring(mirror("pfet_01v8", w=2.0, l=2.0, ratio=(1, 1), dummies=True), tap="nwell")``
     - 15.97 by 6.62
     - 26.3

The sizes and wiring capacitances are those of ``signoff run signoff/firing_comparator.toml -v`` at commit cce4fcb, which passed drc, lvs and pex for both cells.

.. figure:: images/cc_input_pair.png

   cc_input_pair. DB, DA and GA run on met2 above the row, S and GB below it, inside the p+ ring.

.. figure:: images/cc_load_mirror.png

   cc_load_mirror. DIN and DOUT run above the row and S below it, inside the n+ ring and its n-well.

The pictures are drawn from the built GDS by ``make images`` (doc/images/draw.py), with KLayout's layout view in batch mode and the kit's layer properties.

Layout check
------------

``make check-layout`` runs ``python -m cumulatecells.checks.layout build/cc_input_pair.gds``. It finds every cell whose name begins with ``diff_pair`` below the top cell and extracts the nets of the flattened layout with KLayout's netlist extractor. The pair's own ring is the smallest merged tap shape whose bounding box holds the pair's diffusion, so an outer ring cannot stand in for an open inner one. The check fails when no pair is found, when no tap reaches round the pair, when that ring has no hole around the pair's diffusion, when it is not p+ tap all round, or when a row does not begin and end on the common source with a dummy whose gate and both strips are on that net. The common source is the net of the first strip that lies between gates of two different nets and is on neither. A missing, unreadable or truncated file is a failure.
