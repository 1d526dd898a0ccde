# Keelgap build and checks

CELLS := kg_pnp_array kg_core_res kg_error_amp kg_startup kg_bias kg_buffer
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/keelgap.toml
CONFIGS := signoff/keelgap.toml signoff/keelgap_core.toml
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := kg_pnp_array kg_core_res kg_error_amp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
LAYOUT_PLOTS := $(DRAWN:%=doc/layout_%.png)
MAGIC_ERRORS := Error|Unrecognized|couldn't|No such|not found|[Uu]nknown

.PHONY: all netlist layout layout-plots datasheet-plots model-records check test signoff clean review review-core review-noise review-stab review-enable review-spread review-model crossings
.DELETE_ON_ERROR:

# main job: the whole reference at typical
all: netlist layout
	signoff sim $(CONFIG) func --corner tt

netlist: $(NETLISTS)

# netlist one leaf cell and insist on its port order
build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/check_ports.py
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlisting $*"
	@$(XSCHEM) -o build/netlist $< > build/netlist/$*.xschem.log 2>&1 || { cat build/netlist/$*.xschem.log; exit 1; }
	@$(PYTHON) scripts/check_ports.py $@ $*

# draw every cell listed in DRAWN
layout: $(LAYOUTS)

# Magic exits 0 even when its script stops, and goes on after most failed commands,
# so remove the GDS first, insist on it after, and refuse a log with an error in it.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "drawing $*"
	@PDK_ROOT=$(PDK_ROOT) $(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@if grep -E "$(MAGIC_ERRORS)" build/layout/$*.log; then echo "magic failed on $* (log in build/layout/$*.log)"; exit 1; fi
	@test -s $@ || { echo "magic wrote no $@ (log in build/layout/$*.log)"; exit 1; }

# plot every drawn cell for the documents
layout-plots: $(LAYOUT_PLOTS)

doc/layout_%.png: build/layout/%.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py $* $< $@

# plot the datasheet curves from the last signoff run, which this does not start
RUN ?= signoff run at commit $(shell git rev-parse --short HEAD)
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py --run "$(RUN)"

test:
	$(PYTHON) -m pytest -q tests

# run every configuration whole, and fail if any of them fails
signoff: netlist layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# review runs, longer than CI allows; each log is kept in build/review
REVIEW := build/review
SIM := signoff sim $(CONFIG)
JOBS ?= 2

review: review-core review-noise review-stab review-enable review-spread review-model

review-core: netlist layout
	@mkdir -p $(REVIEW)
	for corner in tt ss_cold ff_hot ss_hot; do $(SIM) -j 2 core_sweep --corner $$corner; done 2>&1 | tee $(REVIEW)/core.txt

# The noise review runs on the schematic, because the extracted devices lose
# the names that its breakdown groups by.
review-noise: netlist layout
	@mkdir -p $(REVIEW)
	for corner in tt ff_hot; do \
	  $(SIM) -j 2 noise_devices --corner $$corner --at code=0,16,31 --schematic && \
	  for run in build/signoff/keelgap.sim.noise_devices/spec/noise_devices/*/; do echo "== $$run"; cat $$run/post.log; done; \
	done 2>&1 | tee $(REVIEW)/noise.txt

review-stab: netlist layout
	@mkdir -p $(REVIEW)
	for corner in tt ss_cold ff_hot ss_hot; do $(SIM) -j 2 stab_amp --corner $$corner --at code=0,16,31; done 2>&1 | tee $(REVIEW)/stab.txt

review-enable: netlist layout
	@mkdir -p $(REVIEW)
	$(SIM) func --corner ff_hot --at en_level=0.8,1 2>&1 | tee $(REVIEW)/enable.txt

# each block's shortest bench at the crossings of the ranges, written to doc/crossings.rst
crossings: netlist layout
	$(PYTHON) scripts/crossings.py --out doc/crossings.rst -j 1 -p 8

# the model against the whole reference at five codes, every corner
review-model: netlist layout
	@mkdir -p $(REVIEW)
	$(SIM) -j 4 model --corner tt,ss_cold,ff_hot,ss_hot --at review=1 --out build/signoff/review_model 2>&1 | tee $(REVIEW)/model.txt

# the model trimmed over 1000 draws of offsets a corner, from the model runs of the last signoff run
model-records:
	$(PYTHON) scripts/model_records.py --run "$(RUN)" --out doc/model_records.rst

review-spread: netlist layout
	@mkdir -p $(REVIEW)
	for corner in tt ss_cold ff_hot ss_hot; do $(SIM) -j $(JOBS) spread --corner $$corner --samples 30; done 2>&1 | tee $(REVIEW)/spread.txt

clean:
	rm -rf build spec
