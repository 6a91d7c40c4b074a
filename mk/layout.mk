# Drawn column

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: layout

layout: build/layout/goa5t_column.gds build/layout/goa5t_column15.gds

build/layout/goa5t_column.gds: layout/goa5t_column.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/goa5t_column.tcl </dev/null

# Column 15 of the core is the same drawing under its own cell name
build/layout/goa5t_column15.gds: layout/goa5t_column.tcl
	@mkdir -p build/layout
	COLUMN_CELL=goa5t_column15 $(MAGIC) layout/goa5t_column.tcl </dev/null

.PHONY: layout-png

# The picture in doc/ is committed; remake it after the layout changes
layout-png: build/layout/goa5t_column.gds
	$(PYTHON_EXE) scripts/column_png.py

.PHONY: column-test

column-test:
	tclsh tests/run_column_reads.tcl
