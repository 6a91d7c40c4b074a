# goa5t build

XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
             --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
BLOCKS    := $(basename $(notdir $(wildcard xschem/goa5t_*.sch)))
NETLISTS  := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: all netlist test clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/top_subckt.tcl
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	$(XSCHEM) -o build/xschem/raw $<
	tclsh scripts/top_subckt.tcl build/xschem/raw/$*.spice $@

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Sign off every configuration, then print what is still open
test: netlist layout logic-test column-test
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "test: signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "test: open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

include mk/logic.mk
include mk/layout.mk
