# AMBRO build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all layout picture startup test unit signoff netlists nodeset clean

all: build/trim_ctrl layout

build/trim_ctrl: rtl/trim_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# LAYOUT
# Magic leaves EXTBlock and the rhigh nSD out of its GDS, so a second step adds them.
layout: build/layout/ota.gds

build/layout/ota.gds: layout/ota.tcl tools/mark_resistors.py
	rm -f build/layout/ota_magic.gds $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null
	test -s build/layout/ota_magic.gds
	$(PYTHON_EXE) tools/mark_resistors.py build/layout/ota_magic.gds $@

# GENERATED FILES
# These outputs are committed; their targets make them again after a change
# to their script, deck or layout.
netlists:
	tclsh tools/gen_divider.tcl .

picture: doc/ota_layout.png

doc/ota_layout.png: build/layout/ota.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@

# Runs benches/settle.sp at three corners and two loads (about 4 minutes).
nodeset:
	tclsh tools/gen_nodeset.tcl .

# MAIN JOB
startup: all
	signoff sim signoff/ambro.toml startup --corner tt --samples 0

# TESTS
test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
