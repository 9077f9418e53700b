# AMBRO build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
PYTHON := $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
OTA_GDS := build/layout/ota.gds
JOBS ?= 2

.PHONY: all layout picture startup model flow logic test unit rules signoff netlists nodeset crossings comparator_seeds slow_trim plots clean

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

# The model bench at tt: block runs, the model's load step and the transistors' (about 2 minutes).
model: all
	signoff sim signoff/ambro.toml model --corner tt --samples 0

# CONTROLLER FLOW
# The stock OpenROAD flow on the controller into build/flow, then its slack
# at the slow and fast corners (about 2 minutes on 2 cores).
flow:
	tclsh flow/trim_ctrl.tcl build/flow

# CONTROLLER IN ICARUS
# The known-answer bench around the real-number model and the reset test, as the
# logic bench of the sign-off runs them. Logs go to build/logic.
logic:
	tclsh benches/logic/run.tcl build/logic

# RECORDED RUNS
# Outside CI. Each signoff sim call runs two corners at a time, and the calls
# follow one another because several at once have lost runs. What a call
# prints, its exit status and its wall time are kept in build/runs/NAME.log.
CROSSINGS := slow_cold_high,fast_hot_low,slow_cold_bcs,fast_hot_wcs

# The start-up keeps to 1 mA, because the no-load row would add a second
# run at every corner.
crossings: all
	@mkdir -p build/runs
	@failed=""; \
	for bench in divider bias psrr loop line load_step comparator startup iq; do \
		grid=""; \
		[ $$bench = startup ] && grid="--at load_ma=1"; \
		run=crossings_$$bench; \
		echo "== $$run"; \
		start=$$(date +%s); \
		{ signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 $$grid -j $(JOBS) --out build/runs/$$run; \
		  echo "exit $$? wall $$(( $$(date +%s) - start )) s"; } 2>&1 | tee build/runs/$$run.log; \
		tail -n 1 build/runs/$$run.log | grep -q "^exit 0 " || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: a row missed or a run failed in$$failed"; exit 1; fi

# 30 mismatch samples at tt and fast_hot, about an hour.
comparator_seeds: all
	@mkdir -p build/runs
	@start=$$(date +%s); \
	{ signoff sim benches/comparator_seeds.toml comparator --corner tt,fast_hot -j $(JOBS) --out build/runs/comparator_seeds; \
	  echo "exit $$? wall $$(( $$(date +%s) - start )) s"; } 2>&1 | tee build/runs/comparator_seeds.log; \
	tail -n 1 build/runs/comparator_seeds.log | grep -q "^exit 0 "

# Two runs at tt with nominal devices, at 1 mA and at 10 uA, 2.6 ms of transient
# each.
slow_trim: all
	@mkdir -p build/runs
	@start=$$(date +%s); \
	{ signoff sim benches/slow_trim.toml slow_trim --corner tt --samples 0 -j 2 --out build/runs/slow_trim; \
	  echo "exit $$? wall $$(( $$(date +%s) - start )) s"; } 2>&1 | tee build/runs/slow_trim.log; \
	tail -n 1 build/runs/slow_trim.log | grep -q "^exit 0 "

# PLOTS
# Outside CI. The machine's Python has no matplotlib, so it goes into a venv
# under build/.
PLOT_PYTHON := build/plots/venv/bin/python

plots: all $(PLOT_PYTHON)
	$(PLOT_PYTHON) tools/plots.py

$(PLOT_PYTHON):
	python3 -m venv build/plots/venv
	build/plots/venv/bin/pip install matplotlib

# TESTS
test: unit rules signoff

unit:
	tclsh tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# LAYOUT RULES
# LU.b and the wide-metal space rules on the drawn amplifier, measured by our own script.
rules: layout
	@test -f $(OTA_GDS) || { echo "rules: $(OTA_GDS) is missing (layout/ota.tcl draws it)" >&2; exit 1; }
	$(PYTHON) tools/layout_rules.py $(OTA_GDS) ota

clean:
	rm -rf build
