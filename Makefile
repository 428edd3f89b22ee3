CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: setup rtl layout convert sim pytest signoff test overrange drift reference noise plots crossings clean

setup:
	bash tools/setup.sh

rtl: build/rtl/dabra_ctrl_cosim.vvp

build/rtl/dabra_ctrl_cosim.vvp: rtl/dabra_ctrl.sv rtl/dabra_ctrl_cosim.sv rtl/build.sh
	bash rtl/build.sh

layout: build/layout/nc_membrane.gds build/layout/nc_neuron.gds build/layout/nc_reset.gds build/layout/nc_pump.gds

# one run of the script draws every cell
build/layout/nc_membrane.gds build/layout/nc_neuron.gds build/layout/nc_reset.gds build/layout/nc_pump.gds &: layout/core.py layout/canvas.py layout/neuron.py layout/pump.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

convert: setup rtl layout
	signoff sim signoff/dabra.toml convert --corner $(CORNER)

sim: rtl layout
	signoff sim signoff/dabra.toml $(BENCH) --corner $(CORNER) --samples 0

pytest:
	python3 -m pytest -q tests

signoff: rtl layout
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do signoff run $$config; done

test: setup rtl pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# runs outside CI, written to doc/runs/ with the commit that made them
overrange: rtl layout
	tools/run_outside.sh overrange signoff sim signoff/dabra.toml overrange --corner fast --samples 0
	python3 tools/collect_runs.py doc/runs/overrange.md "Over-range at 20 uA" build/runs/overrange

drift: rtl layout
	tools/run_outside.sh drift signoff sim signoff/dabra.toml drift --corner tt --samples 0
	python3 tools/collect_runs.py doc/runs/drift.md "Temperature drift of a part trimmed at 27 C" build/runs/drift

reference: rtl layout
	tools/run_outside.sh reference signoff sim signoff/dabra.toml reference --corner tt --samples 0
	python3 tools/collect_runs.py doc/runs/reference.md "Reference-current shift and waveforms of a part trimmed at tt" build/runs/reference

NOISE_CORNERS := tt slow fast
noise: layout
	@for corner in $(NOISE_CORNERS); do \
		tools/run_outside.sh noise_$$corner signoff sim signoff/dabra.toml noise --corner $$corner --samples 0; \
	done
	python3 tools/collect_runs.py doc/runs/noise.md "Input path noise estimate" $(addprefix build/runs/noise_,$(NOISE_CORNERS))

# the model's run folders, one per corner, and the reference run: make plots RAMPS="tt=DIR slow=DIR fast=DIR"
RAMPS ?=
WAVEFORMS ?= build/runs/reference
plots: setup
	python3 -m pytest -q tests/test_plots.py
	python3 tools/plots.py $(addprefix --ramp=,$(RAMPS)) --waveforms $(WAVEFORMS) --out doc

CROSSED := neuron pump membrane pdnode stability
CROSS_CORNERS := slow fast_low slow_fast_passives fast_slow_passives
crossings: rtl layout
	@for corner in $(CROSS_CORNERS); do \
		tools/run_outside.sh crossings_$$corner signoff sim signoff/crossings/dabra.toml $(CROSSED) --corner $$corner --samples 0 -j 2; \
	done
	python3 tools/collect_runs.py doc/runs/crossings.md "Block benches at the crossing corners" $(addprefix build/runs/crossings_,$(CROSS_CORNERS))

clean:
	rm -rf build
