# violin-bridge build

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
CELLS = bridge comparator driver reference
SIM_NETLISTS = $(CELLS:%=build/sch/%.spice)
LVS_NETLISTS = $(CELLS:%=build/lvs/%.spice)
PYTHON_EXE ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = bridge comparator
LAYOUT_GDS = $(LAYOUTS:%=build/layout/%.gds)
LAYOUT_MERGED = $(LAYOUTS:%=build/extracted/%_merged.spice)

.PHONY: all netlists layout plots test signoff check pce_fast reverse_spread crossings special_cases sweep datasheet_plots clean

all: netlists layout

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS)

# netlist a cell with its wire loads, for simulation
build/sch/%.spice: cells/%.sch | $(HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# netlist a cell without its wire loads, for LVS
build/lvs/%.spice: cells/%.sch | $(HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set lvs_netlist 1; set lvs_ignore 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

layout: $(LAYOUT_GDS) $(LAYOUT_MERGED)

# draw a cell with Magic from its Tcl script, in its own folder
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	@grep '^$*:' $(@D)/$*.log
	@test -s $@ || { echo "magic wrote no layout for $*, see $(@D)/$*.log"; exit 1; }

# extract a drawn cell (capacitance only) and write its parallel fingers as one device each, for simulation
build/extracted/%_merged.spice: build/layout/%.gds build/sch/%.spice build/lvs/%.spice layout/merge_parallel.py
	signoff extract layout/extract.toml $*
	python3 layout/merge_parallel.py build/extracted/$*.spice $@

# redraw the layout plot of the documents
plots: layout
	$(PYTHON_EXE) layout/plot.py build/layout/bridge.gds doc/bridge_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/comparator.gds doc/comparator_layout.png

$(HOME)/.xschem:
	mkdir -p $@

test: netlists
	python3 -m pytest -v tests

signoff: netlists layout
	@echo "signoff/pending, the rows and parts not met or not built yet:"
	@cat signoff/pending
	signoff run signoff/bridge.toml
	signoff run signoff/comparator.toml
	signoff run signoff/violin_bridge.toml

check: test signoff

# each block's shortest bench and the whole rectifier at the crossings of the specification's ranges
CROSSINGS = ff_hot_low_coil,ss_hot_low_coil,ss_cold_low_passives,ff_hot_high_passives
CROSSING_BENCHES = bridge_ron comparator_dc comparator_delay driver_sleep reference_wake ref_startup pce_fast pce_slow startup

crossings: netlists layout
	signoff sim benches/cases.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings

# the special cases, at the corners where each is hardest
special_cases: netlists layout
	signoff sim benches/cases.toml wrong_range --corner tt --samples 0 --out build/special_cases/tt
	signoff sim benches/cases.toml field_removed device_voltages --corner ff_hot --samples 0 --out build/special_cases/ff_hot

# the model fitted at the four corners, and its sweep over coil amplitude and load
SWEEP_CORNERS = tt,ss_cold,ff_hot,ss_cold_high_coil

sweep: netlists layout
	signoff sim signoff/violin_bridge.toml model --corner $(SWEEP_CORNERS) --samples 0 --out build/sweep
	OMP_NUM_THREADS=1 python3 model/sweep.py --runs build/sweep --csv build/sweep/sweep.csv --markdown doc/sweep.md

# the datasheet's plots, from the model's sweep and the latest sign-off
datasheet_plots:
	python3 doc/plot_datasheet.py --sweep-csv build/sweep/sweep.csv --model-runs build/sweep \
		--signoff build/signoff/violin_bridge/spec --out doc

# the PCE at 6.78 MHz at the typical corner alone, on the drawn bridge and comparator
pce_fast: netlists layout
	signoff sim signoff/violin_bridge.toml pce_fast --corner tt --samples 0

# the reverse charge at 6.78 MHz over 200 mismatch samples at ss_cold, enough to reach a sample whose control
# current is a third under its nominal value, with each sample's control current beside its reverse charge
SPREAD_SAMPLES = 200

reverse_spread: netlists layout
	signoff sim signoff/violin_bridge.toml pce_fast --corner ss_cold --samples $(SPREAD_SAMPLES) \
		--out build/reverse_spread; status=$$?; \
	python3 benches/spread.py build/reverse_spread/spec/pce_fast --corner ss_cold || exit 1; exit $$status

clean:
	rm -rf build
