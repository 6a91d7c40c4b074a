# Long runs outside CI, each leaving its output in build/records

RECORDS := build/records
SIM     := signoff sim signoff/goa5t.toml

.PHONY: converge march-step march-1mhz

# whole-core benches at the default step and at 50 ps, at tt
converge: netlist logic
	@mkdir -p $(RECORDS)
	for bench in march power clockheld standby; do \
	    $(SIM) $$bench --corner tt | tee $(RECORDS)/converge_$${bench}_default.txt; \
	    $(SIM) $$bench --corner tt --at maxstep=50p | tee $(RECORDS)/converge_$${bench}_50p.txt; \
	done

# the march with a 1 MHz clock at tt
march-1mhz: netlist logic
	@mkdir -p $(RECORDS)
	$(SIM) march --corner tt --at period=1u | tee $(RECORDS)/march_1mhz.txt

# the first 55 cycles of the march at tt under the step controls of the record
march-step: netlist logic
	@mkdir -p $(RECORDS)
	$(SIM) march --corner tt --at cycles=55 --at xtrtol=0,2,7 | tee $(RECORDS)/march_step.txt
	$(SIM) march --corner tt --at cycles=55 --at maxstep=50p | tee $(RECORDS)/march_step_50p.txt
