# elltag-supply build and checks

PYTHON ?= python3
VENV := build/venv
VENV_READY := $(VENV)/packages.stamp
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/elltag_supply.toml

.PHONY: all seq harvest test pytest signoff gmid clean

all: seq

# Sequencer netlist, with the kit buffer that loads PG in the benches
seq: build/seq/elltag_seq.spice

build/seq/elltag_seq.spice: rtl/elltag_seq.sv syn/elltag_seq.ys syn/netlist_spice.py
	mkdir -p build/seq
	sed 's#$$LIBERTY#$(LIBERTY)#g' syn/elltag_seq.ys > build/seq/elltag_seq.ys
	yosys -q -l build/seq/yosys.log -s build/seq/elltag_seq.ys
	$(PYTHON) syn/netlist_spice.py build/seq/elltag_seq.json $(KIT_SPICE) $@ --with sky130_fd_sc_hd__buf_1

# Main job: harvest at -10 dBm, typical
harvest: seq layout
	signoff sim $(CONFIG) harvest_m10 --corner tt

# Tests: measurement cases, then every sign-off check
test: pytest signoff loop-crossings rect-core

pytest: $(VENV_READY)
	$(VENV)/bin/python -m pytest -q tests

$(VENV_READY):
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest gdstk numpy
	touch $@

signoff: seq layout model
	signoff run $(CONFIG)

# LDO loop at the passives-low crossing, a configuration of its own
.PHONY: loop-crossings
loop-crossings:
	signoff run signoff/loop_crossings.toml

# rect_core layout, its picture and its own sign-off
# The GDS is redrawn on every call, because a planted layout fault patches the script.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
.PHONY: layout layout-png rect-core

layout: $(VENV_READY)
	mkdir -p build/gds
	$(VENV)/bin/python layout/rect_core.py build/gds/rect_core.gds

layout-png: layout
	$(KLAYOUT_PYTHON) layout/rect_core_png.py build/gds/rect_core.gds doc/rect_core_layout.png

rect-core: layout
	signoff run signoff/rect_core.toml

# Crossings of the specification's ranges, outside CI (results in doc/crossings.rst)
# One call a corner, because signoff asks a deck that ignores {vdd} to give a
# reason whenever the corners of one call differ in vdd.
CROSSING_CORNERS := ss_cold ff_hot_low ss_passives_low_145 ss_passives_low_195 ff_passives_high_145 ff_passives_high_195
CROSSING_BENCHES := rect limiter_leak limiter_step limiter_loop bgr_start loop loop_clamped line brownout sleep quiescent wakeup
.PHONY: crossings

crossings: seq layout
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
		signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 3 \
			--out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1 || status=1; \
		cat build/crossings/$$corner.txt; \
	done; \
	exit $$status

# gm/ID tables (committed; rerun after a kit update)
gmid:
	$(PYTHON) design/gmid.py --out design/gmid

clean:
	rm -rf build

# Bandgap start-up beyond ten samples, outside CI (results in doc/design_log.rst)
.PHONY: bgr-skew
bgr-skew: seq layout
	mkdir -p build/skew
	$(PYTHON) bench/skew/skew_cells.py --out build/skew
	signoff sim bench/skew/skew.toml bgr_skew --out build/skew/runs -j 4
	signoff sim $(CONFIG) bgr_start --corner fast --samples 100 --out build/skew/samples -j 4

# VREG spread over 100 samples at typical and fast, outside CI (results in doc/design_log.rst)
.PHONY: vreg-spread
vreg-spread: seq layout
	status=0; \
	signoff sim $(CONFIG) line --corner tt,fast --samples 100 --out build/vreg_spread -j 4 || status=1; \
	$(PYTHON) -m elltag.spread build/vreg_spread/spec/values.csv line_vreg_min line_vreg_max || status=1; \
	exit $$status

# Power-good trip points over 30 samples at every corner, outside CI (results in doc/design_log.rst)
.PHONY: pg-thresholds
pg-thresholds: seq layout
	signoff sim bench/pg_thresholds.toml pg_thresholds --corner tt,slow,fast --samples 30 --out build/pg_thresholds -j 2
	$(PYTHON) -m elltag.spread build/pg_thresholds/spec/values.csv pg_rise pg_fall pg_ov_trip pg_ov_release pg_vref

# Sequencer logic bench and OpenROAD flow
.PHONY: seq-tb seq-flow

seq-tb:
	tb/seq_tb.sh

seq-flow:
	$(PYTHON) flow/seq_flow.py

# Envelope model
# OpenVAF compiles for the build machine's CPU unless it is told otherwise.
.PHONY: model sweep

model: build/model/elltag_env.osdi

build/model/elltag_env.osdi: model/elltag_env.va
	mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

# Model charge-up and power sweep at every corner, outside CI
# Each corner's model bench fits its own parameters, then the tables and plots
# are collected in build/sweep. A failed corner does not stop the others.
SWEEP_CORNERS := tt slow fast
PLOT_READY := $(VENV)/plot.stamp

$(PLOT_READY): $(VENV_READY)
	$(VENV)/bin/pip install -q matplotlib
	touch $@

sweep: seq layout model $(PLOT_READY)
	mkdir -p build/sweep
	status=0; \
	for corner in $(SWEEP_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out build/sweep/runs/$$corner || status=1; \
	done; \
	$(VENV)/bin/python -m elltag.sweep build/sweep/runs build/sweep || status=1; \
	cp build/sweep/sweep.png doc/model_sweep.png && cp build/sweep/charge.png doc/model_chargeup.png || status=1; \
	exit $$status

# Datasheet curves from the last whole sign-off run and from make sweep
.PHONY: plots
SIGNOFF_SPEC ?= build/signoff/elltag_supply/spec

plots: $(PLOT_READY)
	$(VENV)/bin/python doc/plots.py --spec $(SIGNOFF_SPEC) --sweep build/sweep --out doc
