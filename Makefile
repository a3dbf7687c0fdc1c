CONFIG := signoff/firing_comparator.toml
PYTHON ?= python3
PY := PYTHONPATH=$(CURDIR) $(PYTHON)
COMPARATOR_CELLS := cc_input_pair cc_load_mirror firing_comparator
NEURON_CELLS := cc_membrane cc_one_shot lif_neuron
CELLS := $(COMPARATOR_CELLS) $(NEURON_CELLS)

.PHONY: all help setup deps layout netlist drc lvs pex check-layout test signoff wiring crossing sizing images sweep trade cross-widths sim mc datasheet views compare-model crossings clean neuron-cells

all: layout netlist

help:
	@printf '%s\n' \
		'make signoff        build every layout and netlist and run the whole signoff' \
		'make test           the tests, with pytest' \
		'make layout         GDS and SPICE of each cell in build/ (POINT=name for another sizing point)' \
		'make netlist        the sized schematic netlisted into build/netlist/' \
		'make drc, make lvs  signoff with drc or lvs only' \
		'make pex            signoff extract of each cell' \
		'make check-layout   the layout check of the input pair, alone and in the block' \
		'make views          symbol, LEF and behavioural model into build/views/' \
		'make compare-model  the behavioural model beside the extracted block' \
		'make sim            every bench at CORNERS (SCHEMATIC=1, JOBS=n)' \
		'make mc N=40        the ramp bench with N mismatch samples' \
		'make datasheet      doc/datasheet.rst from make sim, make mc (MC=folders) and the last signoff run' \
		'make crossings      the crossings study of the comparator and the neuron, outside CI' \
		'make wiring         wiring of each node, from the last signoff run' \
		'make crossing       the crossing finder over the last signoff run' \
		'make sizing         the sizing model beside the last signoff run' \
		'make sweep          the primitive variants and scaled blocks through drc, lvs and pex' \
		'make neuron-cells   the neuron cell benches at every corner (SCHEMATIC=1 on the schematic)' \
		'make cross-widths   every cross-pair width through drc and lvs, outside CI' \
		'make trade          the sizing trade, outside CI' \
		'make images         the cell pictures in doc/images/' \
		'make setup          install this tree with pip where needed' \
		'make clean          remove build/'

INSTALL := $(PYTHON) -m pip install --quiet --disable-pip-version-check -e "$(CURDIR)[test]"

# installs this tree where python, run outside it, imports cumulatecells from another tree or
# misses a dependency
setup:
	@cd / && $(PYTHON) -c "import sys, pathlib, klayout.db, numpy, matplotlib, pytest, cumulatecells; \
		sys.exit(pathlib.Path(cumulatecells.__file__).resolve().parent != pathlib.Path(sys.argv[1]).resolve())" \
		"$(CURDIR)/cumulatecells" 2>/dev/null || $(INSTALL)

# the targets below run this tree's code through PYTHONPATH and need only the dependencies, so a
# copy of the tree, such as a planted fault's, leaves the installed package alone
deps:
	@$(PY) -c "import klayout.db, numpy, matplotlib" 2>/dev/null || $(INSTALL)

# POINT selects a sizing point of sizes.POINTS for the block; empty, the default point
POINT ?=
POINT_ARG = $(if $(POINT),--point $(POINT))

layout: deps
	$(PY) -m cumulatecells.build --out build $(POINT_ARG) $(CELLS)

# sizes are written into the schematic first, then xschem netlists it with the kit's xschemrc
netlist: deps
	$(PY) -m cumulatecells.build --netlist --out build/netlist $(POINT_ARG)

drc: layout
	signoff run $(CONFIG) --only drc
	signoff run signoff/lif_neuron.toml --only drc

lvs: layout netlist
	signoff run $(CONFIG) --only lvs
	signoff run signoff/lif_neuron.toml --only lvs

pex: layout
	signoff extract $(CONFIG) $(COMPARATOR_CELLS)
	signoff extract signoff/lif_neuron.toml $(NEURON_CELLS)

# the input pair's own cell and the pair inside the block; both run before the verdict
check-layout: layout
	@status=0; \
	$(PY) -m cumulatecells.checks.layout build/cc_input_pair.gds --cell cc_input_pair || status=1; \
	$(PY) -m cumulatecells.checks.layout build/firing_comparator.gds --cell firing_comparator || status=1; \
	exit $$status

test: setup
	$(PY) -m pytest -q

signoff: setup layout netlist
	signoff run $(CONFIG)
	signoff run signoff/lif_neuron.toml

# wiring capacitance of the signal path's nodes in the netlist that the last signoff run simulated,
# each beside the aim of the block floorplan in fF where it has one
NODES ?= P1=3.5 P2=3.5 X=2.0 Y=2.0 M=2.0 Z=2.0 ZB=2.0 OUT NB=7.0
# and the neuron's membrane, its coupling to the spike and to the one-shot's delay node, its six
# largest couplings, and the wiring on the spike and the delay node
NEURON_NODES ?= VMEM VMEM~SPIKE VMEM~XO_D 'VMEM~*' SPIKE XO_D
wiring:
	$(PY) -m cumulatecells.checks.wiring build/signoff/firing_comparator/netlists/firing_comparator.spice $(NODES)
	$(PY) -m cumulatecells.checks.wiring build/signoff/lif_neuron/netlists/lif_neuron.spice $(NEURON_NODES)

# the views a user places the block with, into build/views: the symbol from the schematic's pins,
# held to the layout's pin labels; the LEF abstract that Magic writes from the GDS; the behavioural
# model compiled by iverilog and linted by verilator
VIEWS := $(PY) -m cumulatecells.blocks.firing_comparator.views
views: layout
	@mkdir -p build/views
	$(VIEWS) symbol build/views/firing_comparator.sym
	$(VIEWS) check build/firing_comparator.gds --symbol build/views/firing_comparator.sym
	cd build/views && GDS=../firing_comparator.gds CELL=firing_comparator PINS="$$($(VIEWS) lef-pins)" \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/views/lef.tcl > lef.log 2>&1 || { tail -20 lef.log; exit 1; }
	@test -s build/views/firing_comparator.lef || { echo "magic wrote no LEF"; exit 1; }
	iverilog -g2012 -o build/views/firing_comparator_tb.vvp views/firing_comparator.sv views/firing_comparator_tb.sv
	verilator --lint-only -Wall views/firing_comparator.sv

# the behavioural model beside the extracted block on the stimulus of benches/model.sp at tt_cold
compare-model: layout
	$(PY) -m cumulatecells.blocks.firing_comparator.model

# the crossings of the specification's ranges, outside CI: the comparator's delay, ramp and supply
# benches, and every bench of the neuron. Both runs are made, and the target fails when either
# misses a row
crossings: layout netlist
	status=0; \
	signoff sim signoff/firing_comparator_crossings.toml delay ramp supply --out build/crossings || status=1; \
	signoff sim signoff/lif_neuron_crossings.toml rate100 leak50 rate leak supply hold wakeup --out build/crossings_neuron || status=1; \
	exit $$status

# every bench at both temperatures of each process in CORNERS, one signoff sim a worker, JOBS
# workers; on the extracted netlist, or on the schematic with SCHEMATIC=1
CORNERS ?= tt ss ff sf fs
JOBS ?= $(shell nproc)
SCHEMATIC ?=
CHARACTERISE := $(PY) -m cumulatecells.blocks.firing_comparator.characterise
sim: deps
	@$(CHARACTERISE) check --corners "$(CORNERS)"
	@$(MAKE) --no-print-directory layout netlist
	$(CHARACTERISE) sim --corners "$(CORNERS)" -j $(JOBS) $(if $(SCHEMATIC),--schematic) \
		--out build/sim/$(if $(SCHEMATIC),schematic,layout)

# the ramp bench with N mismatch samples at tt_cold and tt_hot, on the extracted netlist
N ?= 40
mc: deps
	@$(CHARACTERISE) check --samples "$(N)"
	@$(MAKE) --no-print-directory layout netlist
	$(CHARACTERISE) mc --samples "$(N)" -j $(JOBS) --out build/mc/n$(N)

# doc/datasheet.rst and its plots from the last make sim of both netlists, the make mc runs in MC
# and the last signoff run, which must have judged the layout and netlists built now
MC ?= build/mc/n40
datasheet: deps
	$(PY) -m cumulatecells.blocks.firing_comparator.datasheet --mc $(MC)

# the crossing finder's differences over every delay and ramp run of the last signoff run
crossing: deps
	$(PY) -m cumulatecells.checks.crossing summary build/signoff/firing_comparator/spec

# the sizing model's figures beside those of the last signoff run; a prediction outside its
# tolerance must have its miss:sizing row in signoff/pending
sizing: deps
	$(PY) -m cumulatecells.blocks.firing_comparator.sizing

images: layout
	$(PY) doc/images/draw.py build doc/images $(CELLS)

# the sizing trade of doc/sizing.rst, outside CI: every named point, then other mismatch
# draws of the starting point and the chosen one; J cores for each signoff sim
POINTS ?= u1 u2 u3 w1 w2
DRAWN ?= u1 w2
J ?= 2
trade: deps
	$(PY) -m cumulatecells.study.trade run $(POINTS) -j $(J)
	$(PY) -m cumulatecells.study.trade draws $(DRAWN) --seeds 2,3,4,5,6 -j $(J)

# the block with its cross pair at every width from the least to past the widest that the sizes
# admit, through drc and lvs, outside CI
cross-widths: deps
	$(PY) -m cumulatecells.study.cross_widths --out build/cross_widths
	signoff run build/cross_widths/cross_widths.toml --only drc,lvs

clean:
	rm -rf build

sweep: deps
	$(PY) -m cumulatecells.build --variants --out build/sweep
	signoff run signoff/primitive_sweep.toml --only drc,lvs,pex

# the neuron's cell benches at every corner of the neuron's specification, on the schematic with
# SCHEMATIC=1, outside CI
NEURON_BENCHES ?= membrane one_shot power_up
neuron-cells: layout netlist
	signoff sim signoff/lif_cells.toml $(NEURON_BENCHES) $(if $(SCHEMATIC),--schematic) \
		--out build/neuron_cells/$(if $(SCHEMATIC),schematic,layout)
