# mazstage build and checks

CONFIG := signoff/mazstage.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: residue test layout extract layout-plot pytest signoff sizing sizing-repeat plots pending crossing flow clean

# residue bench at the typical corner
residue:
	signoff sim $(CONFIG) residue --corner tt

# what CI runs: layout and extraction, tests and sign-off, then the list of what is not met yet
test:
	@status=0; \
	$(MAKE) --no-print-directory layout || status=1; \
	$(MAKE) --no-print-directory extract || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# core layout from its Magic script, then its extracted netlist
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null
	test -s build/layout/core.gds

extract:
	rm -f build/extracted/core.spice
	signoff extract signoff/core.toml core

layout-plot:
	$(PYTHON_EXE) layout/plot_core.py build/layout/core.gds --output doc/core_layout.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# capacitor sizing from the kit's mismatch models
sizing:
	$(PYTHON) -m mazstage.pelgrom run

sizing-repeat:
	$(PYTHON) -m mazstage.pelgrom repeat --seeds 20

# residue error plot of the datasheet, from the residue bench at each corner
CORNERS := tt ss_cold ss_hot ff_cold
plots:
	mkdir -p build/plots
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) residue --corner $$corner || exit 1; \
	  cp build/signoff/mazstage.sim.residue/spec/residue/$$corner/residue_samples.txt build/plots/residue_$$corner.txt; \
	done
	$(PYTHON) -m mazstage.plots $(foreach corner,$(CORNERS),$(corner)=build/plots/residue_$(corner).txt) --output doc/residue_error.png

# crossing corners, outside sign-off: figures go to build/crossing/BENCH/spec/table.md
CROSSING := ss_cold_high_supply,ff_hot_low_supply,ss_passives_low,ff_passives_high
crossing:
	for bench in residue loop startup powerup; do \
	  signoff sim crossing/crossing.toml $$bench --corner $(CROSSING) --samples 0 --out build/crossing/$$bench || exit 1; \
	done

# stage logic through the OpenROAD flow, timed at the slow and fast libraries
flow:
	signoff sim $(CONFIG) flow

clean:
	rm -rf build
