CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: setup rtl layout convert sim pytest signoff test overrange drift crossings clean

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

overrange: rtl layout
	signoff sim signoff/dabra.toml overrange --corner fast

drift: rtl layout
	signoff sim signoff/dabra.toml drift --corner tt

CROSSED := neuron pump membrane pdnode stability
crossings: rtl layout
	@set -e; for bench in $(CROSSED); do \
		signoff sim signoff/dabra.toml $$bench --corner slow; \
		signoff sim signoff/dabra.toml $$bench --corner fast --at vdd=1.08; \
	done

clean:
	rm -rf build
