# AMBRO build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
IVERILOG ?= iverilog
PYTHON := $(or $(PYTHON_EXE),python3)
OTA_GDS := build/layout/ota.gds

.PHONY: all startup test unit signoff netlists nodeset rules clean

all: build/trim_ctrl

build/trim_ctrl: rtl/trim_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# GENERATED FILES
# Both outputs are committed; these targets type them out again after a change
# to their script or deck.
netlists:
	tclsh tools/gen_divider.tcl .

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

# LAYOUT RULES
# LU.b and the wide-metal space rules on the drawn amplifier, measured by our own script.
rules:
	@test -f $(OTA_GDS) || { echo "rules: $(OTA_GDS) is missing (layout/ota.tcl draws it)" >&2; exit 1; }
	$(PYTHON) tools/layout_rules.py $(OTA_GDS) ota

clean:
	rm -rf build
