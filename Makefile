CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: setup rtl convert sim pytest signoff test clean

setup:
	bash tools/setup.sh

rtl: build/rtl/dabra_ctrl_cosim.vvp

build/rtl/dabra_ctrl_cosim.vvp: rtl/dabra_ctrl.sv rtl/dabra_ctrl_cosim.sv rtl/build.sh
	bash rtl/build.sh

convert: setup rtl
	signoff sim signoff/dabra.toml convert --corner $(CORNER)

sim: rtl
	signoff sim signoff/dabra.toml $(BENCH) --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: rtl
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do signoff run $$config; done

test: setup rtl pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
