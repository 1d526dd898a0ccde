# Keelgap build and checks

CELLS := kg_pnp_array kg_core_res kg_error_amp kg_startup kg_buffer
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/keelgap.toml
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist check test signoff clean review review-core review-noise review-stab review-enable
.DELETE_ON_ERROR:

# main job: the whole reference at typical
all: netlist
	signoff sim $(CONFIG) func --corner tt

netlist: $(NETLISTS)

# netlist one leaf cell and insist on its port order
build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/check_ports.py
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlisting $*"
	@$(XSCHEM) -o build/netlist $< > build/netlist/$*.xschem.log 2>&1 || { cat build/netlist/$*.xschem.log; exit 1; }
	@$(PYTHON) scripts/check_ports.py $@ $*

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

check: test signoff

# review runs, longer than CI allows; each log is kept in build/review
REVIEW := build/review
SIM := signoff sim $(CONFIG)

review: review-core review-noise review-stab review-enable

review-core: netlist
	@mkdir -p $(REVIEW)
	for corner in tt ss_cold ff_hot; do $(SIM) core_sweep --corner $$corner; done 2>&1 | tee $(REVIEW)/core.txt

review-noise: netlist
	@mkdir -p $(REVIEW)
	for corner in tt ff_hot; do \
	  $(SIM) noise_devices --corner $$corner --at code=0,16,31 && \
	  for run in build/signoff/keelgap.sim.noise_devices/spec/noise_devices/*/; do echo "== $$run"; cat $$run/post.log; done; \
	done 2>&1 | tee $(REVIEW)/noise.txt

review-stab: netlist
	@mkdir -p $(REVIEW)
	for corner in tt ss_cold ff_hot; do $(SIM) stab_amp --corner $$corner --at code=0,16,31; done 2>&1 | tee $(REVIEW)/stab.txt

review-enable: netlist
	@mkdir -p $(REVIEW)
	$(SIM) func --corner ff_hot --at en_level=0.8,1 2>&1 | tee $(REVIEW)/enable.txt

clean:
	rm -rf build spec
