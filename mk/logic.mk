# Calibration logic and its benches

LOGIC_DIR    := build/logic
IVERILOG     := iverilog -g2012 -Wall
LOGIC_RTL    := rtl/goa5t_cal.sv
LOGIC_BENCH  := benches/goa5t_march.sv benches/goa5t_march_top.sv
LOGIC_TESTS  := tests/goa5t_core_model.sv tests/tb_march.sv

.PHONY: logic logic-test

logic: $(LOGIC_DIR)/goa5t_march_top.vvp $(LOGIC_DIR)/tb_march.vvp $(LOGIC_DIR)/tb_reset.vvp

$(LOGIC_DIR)/goa5t_march_top.vvp: $(LOGIC_RTL) $(LOGIC_BENCH)
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -s goa5t_march_top -o $@ $^

$(LOGIC_DIR)/tb_march.vvp: $(LOGIC_RTL) $(LOGIC_BENCH) $(LOGIC_TESTS)
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -s tb_march -o $@ $^

$(LOGIC_DIR)/tb_reset.vvp: $(LOGIC_RTL) tests/tb_reset.sv
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -s tb_reset -o $@ $^

logic-test: logic
	tclsh tests/run_logic.tcl
