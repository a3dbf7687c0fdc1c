# cumulatecells

cumulatecells is a Python library of SKY130 analog layout primitives, drawn with klayout.db, and of the blocks built from them for duty-cycled spiking front ends. The first block is the firing comparator of an integrate-and-fire neuron on sky130_fd_pr 1.8 V devices. Two example cells of the primitives, a guarded NMOS pair `cc_input_pair` (four fingers of 4 um by 1 um each side) and a guarded PMOS mirror `cc_load_mirror` (2 um by 2 um), use the library's example sizes rather than the block's. They and the whole block are drawn, checked and extracted, and signoff holds every row of the comparator's specification to the netlist extracted from its layout. Every item still open is listed in `signoff/pending`.

## Set-up and the two commands

On a fresh machine with the tools below, each command does its own set-up: `make setup`, which both call, installs this tree with pip (editable, with its Python dependencies) where python, run outside the tree, imports cumulatecells from another tree or misses a dependency. The build targets run this tree's code through PYTHONPATH and install only where a dependency is missing, so a copy of the tree, such as the one signoff plants a fault in, leaves the installed package alone.

| Command | What it does |
| --- | --- |
| `make signoff` | the main job: builds every layout and netlist from source and runs `signoff run signoff/firing_comparator.toml`, then `signoff run signoff/lif_neuron.toml`, which holds the neuron, its membrane cell and its one-shot to drc, lvs and pex, every row of the neuron's specification to the netlist extracted from its layout, and plants its six faults |
| `make test` | runs the tests of the primitives, the stacked cells, the comparator's sizes and layout, the neuron's cells, netlist, layout and fault copies, the layout check, the wiring sum and couplings, the crossing finder, the spike finder, the sizing model, the neuron's hand model and the trade study's summary with pytest, and installs a copy of the package with `pip install --target` into a temporary folder to call it from outside the checkout (pip fetches setuptools for the build, as it does for the set-up) |

The tools that the project needs are on the PATH of the machine, with the process kit in `$PDK_ROOT` (sky130A):

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC (KLayout deck and Magic's full rules), LVS with Magic and netgen, extraction, the specification rows, the faults and the lock. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. |
| KLayout (Python module `klayout`) | all geometry, the layout check and the cell pictures |
| Magic, netgen, ngspice | run by `signoff`; Magic also writes the LEF abstract |
| xschem | netlists the comparator's and the neuron's schematics with the kit's xschemrc (`$HOME/.xschem` must exist) |
| iverilog, vvp, verilator | the behavioural model: its simulation and its lint |
| python3 with pip | the package and its tests |

`bash .ci/run` is what CI runs: it installs the above where it can, builds the layouts, the netlist and the views, runs `make test`, the whole `signoff run` of the comparator and of the neuron, `make wiring`, `make crossing`, `make sizing`, `make compare-model` and `make sweep`, prints `signoff/pending`, the wall time of each step and its own, and fails when signoff or any of these fails.

## Primitives

```python
from cumulatecells import prims

pair = prims.diff_pair("nfet_01v8", w=4.0, l=1.0, fingers=4, pattern="ABBA", dummies=True)
cell = prims.guard_ring(pair, tap="psub")
cell.write_gds("build/pair.gds")
cell.write_spice("build/pair.spice")
print(cell.bbox, sorted(cell.terminals))
```

| Call | Result |
| --- | --- |
| `prims.mos(kind, w, l, fingers, dummies)` | one transistor with shared source and drain strips |
| `prims.diff_pair(kind, w, l, fingers, pattern, dummies)` | devices A and B in one row, interleaved by pattern, with a common source |
| `prims.mirror(kind, w, l, ratio, dummies)` | a diode-connected reference and its output, interleaved in units |
| `prims.mim_cap(w, l)` | one cap_mim_m3_1 capacitor of 2 to 30 um a side, both plates on met4 (TOP, BOT); `prims.mim.capacitance(w, l)` gives its typical value from the kit's model |
| `prims.guard_ring(cell, tap)` | a closed p+ (`tap="psub"`) or n+ in n-well (`tap="nwell"`) ring around a cell |

`kind` is `nfet_01v8` or `pfet_01v8`, `w` is the width of one finger and `l` its length, both in um, from 0.42 and 0.15 um up to 100 um, where the kit's models end. A row holds at most 100 fingers. A value past a bound, a ring around a cell that has one, and a GDS path that is a folder, lacks the .gds suffix or cannot be written raise `prims.LayoutError`, which names the argument or the path. The reference manual is doc/primitives.rst.

## Firing comparator

```python
from cumulatecells import blocks

block = blocks.firing_comparator(ibias=10e-6)   # IBIAS takes ibias / 8; point="e1", the default
print(block.sizes["MINP"], block.active_current)
block.write_schematic("build/fc/firing_comparator.sch")
block.write_gds("build/fc/firing_comparator.gds")
```

The schematic is `cumulatecells/blocks/firing_comparator/firing_comparator.sch`, shipped with the package, the testbenches are in `benches/`, and doc/firing_comparator.rst and doc/benches.rst describe the block and its benches. doc/datasheet.rst, written by `make datasheet`, gives every row at every corner on the schematic and after extraction, the mismatch statistics of 40 and 500 samples, and plots, each with the run that made it. The layout is drawn from the same sizes and from the net table of `cumulatecells/blocks/firing_comparator/layout.py`; doc/layout.rst gives its floorplan (the second, mirror-symmetric one), the wiring of both drawings and the extracted figures. A bad ibias, an unknown point or a point whose alpha lies outside 1 to 4 raises `blocks.SizingError` before anything is written. The named points are in `sizes.POINTS`: doc/sizing.rst gives the trade's figures and why it chose w2, and doc/layout.rst why the default became e1 once the block was drawn and why e1 stayed the default when e1, w2, e2 and e3 were drawn and extracted again in the second floorplan.

## Make targets

| Target | Result |
| --- | --- |
| `make help` | lists the targets below, each with one line |
| `make layout` | GDS and SPICE of each cell in build/; `POINT=w2` draws another point of `sizes.POINTS` |
| `make netlist` | writes the sizes into the comparator's schematic and netlists it into build/netlist/; `POINT` as for `make layout` |
| `make drc`, `make lvs` | `signoff run` with `--only drc` or `--only lvs` |
| `make pex` | `signoff extract` of each cell into build/extracted/ |
| `make check-layout` | the layout check of the input pair, in its own cell and inside the block (guard ring closed, rows ending on the common source with shorted dummies) |
| `make sim` | `signoff sim` of every bench that a row of the specification reads, at both temperatures of each process in `CORNERS` (default `tt ss ff sf fs`; another name is refused before any run), one run folder for each of `JOBS` workers (default the core count), on the extracted netlist or, with `SCHEMATIC=1`, on the schematic; prints a line for each finished run with the count done and left, and leaves each run's spec/values.csv and spec/table.md in build/sim/layout/ or build/sim/schematic/ with the commit and command in run.json |
| `make mc N=40` | the ramp bench with N mismatch samples at tt_cold and tt_hot through `signoff sim` (its fixed seeds) on the extracted netlist, into build/mc/nN/; prints the mean, sigma with its 95% interval, least and greatest of offset and hysteresis, abs(mean) + 3 sigma of the offset (checked against signoff's offset row) and every sample that misses a row. N must be a positive whole number |
| `make datasheet` | doc/datasheet.rst and its plots in doc/images/ from the last `make sim` of both netlists, the `make mc` runs named in `MC` (default build/mc/n40) and the last signoff run, whose report must have judged the layout and netlists built now |
| `make views` | the views a user places the block with, in build/views/: the xschem symbol written from the schematic's pins and held to the layout's pin labels, the LEF abstract that Magic writes from the GDS (views/lef.tcl), and the behavioural model (views/firing_comparator.sv) compiled by iverilog -g2012 and linted by verilator; the committed symbol and views/firing_comparator.lef must equal the built ones (doc/views.rst) |
| `make compare-model` | the behavioural model and the extracted block driven by one stimulus (benches/model.sp) at tt_cold; fails where a trip point differs by more than 1 mV or a delay by more than 10%, or where the edges differ |
| `make wiring` | the wiring capacitance of each node of the comparator's signal path and of NB in the netlist that the last signoff run extracted, each beside the floorplan's aim, then the neuron's VMEM, its coupling to SPIKE and to the one-shot's delay node, its six largest couplings, and the wiring on SPIKE and the delay node; a node over its aim is reported, not failed; it reads build/signoff/firing_comparator/ and build/signoff/lif_neuron/ of the last signoff runs, so `make signoff` (or `bash .ci/run`) comes first |
| `make test` | pytest |
| `make signoff` | the whole `signoff run` |
| `make images` | the cell pictures in doc/images/ |
| `make crossing` | the crossing finder's differences from .meas for every delay and ramp run of the last signoff run, with the largest of each kind (doc/benches.rst, section Crossing finder); the finder itself runs as the post script of both benches; it reads build/signoff/firing_comparator/ of the last signoff run, so `make signoff` (or `bash .ci/run`) comes first |
| `make sizing` | the sizing model's delay, hysteresis, offset sigma, sigma of the hysteresis and active current beside the figures of the last signoff run (doc/sizing.rst, section Sizing model); a prediction outside its tolerance must have its `miss:sizing` row in signoff/pending; it reads build/signoff/firing_comparator/ of the last signoff run, so `make signoff` (or `bash .ci/run`) comes first |
| `make trade` | the sizing trade of doc/sizing.rst, outside CI: each named point netlisted and run through the benches with `signoff sim`, its figures printed; `POINTS`, `DRAWN` and `J` (cores) may be set |
| `make sweep` | builds the primitive variants of `cumulatecells.library.VARIANTS` (least sizes, odd fingers, other patterns and ratios), the MIM capacitor at its least size, square and as a 2 um by 30 um oblong, the block at ibias = 5 uA, the block with the doubled_cross_ratio fault's cross pair and the widest block the sizes admit into build/sweep/ and runs them through signoff's drc, lvs and pex only |
| `make cross-widths` | outside CI: the block with MKX and MKY at every width from 0.42 to 4.0 um in 5 nm steps, through signoff's drc and lvs (doc/layout.rst) |
| `make crossings` | outside CI: the comparator's delay, ramp and supply benches and every bench of the neuron on the extracted blocks at the crossings of the specification's ranges (doc/crossings.rst), into build/crossings/ and build/crossings_neuron/; fails when a crossing misses a row |

## Leaky integrate-and-fire neuron

```python
from cumulatecells import blocks
from cumulatecells.blocks.lif_neuron import cc_membrane, cc_one_shot

neuron = blocks.lif_neuron()          # the comparator at ibias = 10 uA and point e1
print(neuron.netlist().splitlines()[1])
neuron.write_gds("build/lif_neuron.gds")
cc_membrane().write_gds("build/cc_membrane.gds")
```

The neuron is the firing comparator, a membrane cell (1 pF MIM, gated leak mirror, reset) and a one-shot with the neuron's own bias split. Its schematic is `cumulatecells/blocks/lif_neuron/lif_neuron.sch`; the two cells are drawn by `prims.stack` from their device tables and held by LVS to their own schematics. The neuron's layout places the comparator's own cell unchanged between the one-shot and the mirrored membrane and routes every net from one table (`cumulatecells/blocks/lif_neuron/layout.py`); `make layout` writes build/lif_neuron.gds. `make neuron-cells` runs the cells' benches, and the neuron's benches are in `benches/neuron/`. doc/lif_neuron.rst gives the design, the floorplan and VMEM's wiring, every row on the schematic and after extraction, the faults and the cells' figures, and doc/crossings.rst the neuron's rows at the crossings of the specification's ranges.
