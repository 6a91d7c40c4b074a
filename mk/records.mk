# Long runs outside CI, each leaving its output in build/records

RECORDS := build/records
SIM     := signoff sim signoff/goa5t.toml

.PHONY: converge march-step march-1mhz crossings mismatch-read

# whole-core benches at the default step and at 50 ps, at tt; standby
# settles for 2 us at 50 ps, against 10 ms at its own step. The march's
# pair is march-step.
converge: netlist logic
	@mkdir -p $(RECORDS)
	for bench in power clockheld standby; do \
	    $(SIM) $$bench --corner tt | tee $(RECORDS)/converge_$${bench}_default.txt; \
	done
	for bench in power clockheld; do \
	    $(SIM) $$bench --corner tt --at maxstep=50p | tee $(RECORDS)/converge_$${bench}_50p.txt; \
	done
	$(SIM) standby --corner tt --at maxstep=50p --at settle=2u | tee $(RECORDS)/converge_standby_50p.txt

# the march with a 1 MHz clock at tt
march-1mhz: netlist logic
	@mkdir -p $(RECORDS)
	$(SIM) march --corner tt --at period=1u | tee $(RECORDS)/march_1mhz.txt

# the whole march at tt and ss with its own step control, and with trtol 1
# and steps of at most 50 ps as the reference
march-step: netlist logic
	@mkdir -p $(RECORDS)
	$(SIM) march --corner tt,ss | tee $(RECORDS)/march_step.txt
	$(SIM) march --corner tt,ss --at maxstep=50p --at xtrtol=0 | tee $(RECORDS)/march_step_50p.txt

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high
crossings: netlist
	@mkdir -p $(RECORDS)
	for bench in leakage retention disturb blbread hammer ctrl delay standby timing; do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	        | tee $(RECORDS)/crossings_$$bench.txt; \
	done

# the guard step against the read spread over 40 mismatch samples at ss and fs,
# two samples at a time
mismatch-read: netlist
	@mkdir -p $(RECORDS)
	for corner in ss fs; do \
	    signoff sim -j 2 benches/mismatch_read.toml mismatch_read --corner $$corner --samples 40 \
	        | tee $(RECORDS)/mismatch_read_$$corner.txt; \
	done
