# violin-bridge build

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
CELLS = bridge comparator driver reference
SIM_NETLISTS = $(CELLS:%=build/sch/%.spice)
LVS_NETLISTS = $(CELLS:%=build/lvs/%.spice)

.PHONY: all netlists test signoff check pce_fast clean

all: netlists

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

$(HOME)/.xschem:
	mkdir -p $@

test: netlists
	python3 -m pytest -v tests

signoff: netlists
	@echo "signoff/pending, the rows and parts not met or not built yet:"
	@cat signoff/pending
	signoff run signoff/violin_bridge.toml

check: test signoff

pce_fast: netlists
	signoff sim signoff/violin_bridge.toml pce_fast --corner tt

clean:
	rm -rf build
