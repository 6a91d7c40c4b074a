# goa5t build

XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem/home
XSCHEM    := HOME=$(CURDIR)/$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
             --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
BLOCKS    := $(basename $(notdir $(wildcard xschem/goa5t_*.sch)))
NETLISTS  := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: all netlist generated-check measure-test drift-test runner-test test clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/top_subckt.tcl
	@mkdir -p build/xschem/raw $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem/raw $<
	tclsh scripts/top_subckt.tcl build/xschem/raw/$*.spice $@

# Regenerate the generated schematics and compare them with the committed ones
generated-check:
	tclsh tests/check_generated.tcl

# Run the known-answer tests of the decks' own measurements, check the
# mismatch bench's read path against the netlisted column, and check that
# the core holds only kit devices and wire loads
measure-test: netlist
	tclsh tests/run_measure.tcl
	tclsh tests/test_strobe_peak.tcl
	tclsh tests/check_read_path.tcl
	tclsh tests/check_core_elements.tcl

# Run the known-answer tests of the drift bench's read count
drift-test:
	tclsh tests/run_drift_reads.tcl

# Check that the test runners count a must-fail case refused for another reason as a failure
runner-test: logic
	tclsh tests/check_runners.tcl

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Sign off every configuration, then print what is still open. The
# configurations run side by side, because the core's marches leave cores
# free for the column, and each one's log is printed when all have ended.
test: netlist layout generated-check logic-test measure-test runner-test column-test drift-test
	@mkdir -p build/test; \
	status=0; jobs=""; \
	for config in $(CONFIGS); do \
	    log=build/test/$$(basename $$config .toml).log; \
	    echo "test: signoff run $$config, log in $$log"; \
	    signoff run $$config > $$log 2>&1 & \
	    jobs="$$jobs $$!:$$config:$$log"; \
	done; \
	for job in $$jobs; do \
	    pid=$${job%%:*}; rest=$${job#*:}; config=$${rest%%:*}; log=$${rest#*:}; \
	    wait $$pid || status=1; \
	    echo "test: signoff run $$config"; \
	    cat $$log; \
	done; \
	echo "test: open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

include mk/logic.mk
include mk/records.mk
include mk/layout.mk
