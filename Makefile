# mazstage build and checks

CONFIG := signoff/mazstage.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
SHELL := /bin/bash

# the core's layout and netlists, which every bench target needs before it simulates
# Prerequisites expand as make reads each rule, so these stand above the first target.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := build/layout/core.gds
EXTRACTED := build/fingers/core.spice
MERGED := build/merged/core.spice
CORE_SCHEMATICS := cells/core.spice cells/ota.spice cells/cmfb.spice cells/caparray.spice

.PHONY: residue model agreement logic flow test layout extract layout-plot pytest signoff sizing sizing-repeat plots pending crossing clean

# residue bench at the typical corner
residue: $(MERGED)
	signoff sim $(CONFIG) residue --corner tt

# stage model's pipeline and its agreement with the transistors at the typical corner
model: $(MERGED)
	signoff sim $(CONFIG) model --corner tt

agreement: $(MERGED)
	signoff sim $(CONFIG) agreement --corner tt

# what CI runs: layout and extraction, tests and sign-off, then the list of what is not met yet
# The tests and the core's sign-off run beside the stage's sign-off, whose planted faults leave
# cores idle, and their logs are printed once all three have ended.
test:
	@status=0; \
	for part in layout extract; do \
	  TIMEFORMAT="time of $$part: %R s wall, %U s user, %S s system"; \
	  time $(MAKE) --no-print-directory $$part || status=1; \
	done; \
	mkdir -p build/ci; \
	logs=build/ci/pytest.log; \
	( TIMEFORMAT="time of pytest: %R s wall, %U s user, %S s system"; \
	  time $(MAKE) --no-print-directory pytest ) > build/ci/pytest.log 2>&1 & jobs_started="$$!"; \
	for config in $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)); do \
	  log=build/ci/$$(basename $$config .toml).log; logs="$$logs $$log"; \
	  ( echo "signoff run $$config"; \
	    TIMEFORMAT="time of signoff run $$config: %R s wall, %U s user, %S s system"; \
	    time signoff run $$config ) > $$log 2>&1 & jobs_started="$$jobs_started $$!"; \
	done; \
	echo "signoff run $(CONFIG)"; \
	TIMEFORMAT="time of signoff run $(CONFIG): %R s wall, %U s user, %S s system"; \
	time signoff run $(CONFIG) || status=1; \
	for job in $$jobs_started; do wait $$job || status=1; done; \
	for log in $$logs; do echo "---- $$log"; cat $$log; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# core layout from its Magic scripts, then Magic's extraction and its merged copy
# The file targets let every bench target draw and extract what it simulates; the phony ones redo it.

$(GDS): layout/core.tcl layout/amplifier.tcl
	rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null
	test -s $(GDS)

# Magic's finger-level netlist, written outside build/extracted, where signoff extract writes a
# cell's own netlist in place of Magic's once the cell has an extracted key
$(EXTRACTED): $(GDS) $(CORE_SCHEMATICS)
	rm -f $(EXTRACTED)
	signoff extract signoff/core.toml core --to $(dir $(EXTRACTED))
	test -s $(EXTRACTED)

# the stage's benches simulate one device for each group of parallel fingers
$(MERGED): $(EXTRACTED) mazstage/merge_extracted.py
	rm -f $(MERGED)
	$(PYTHON) -m mazstage.merge_extracted $(EXTRACTED) $(MERGED)

layout:
	rm -f $(GDS)
	$(MAKE) --no-print-directory $(GDS)

extract:
	rm -f $(EXTRACTED) $(MERGED)
	$(MAKE) --no-print-directory $(MERGED)

layout-plot: $(GDS)
	$(PYTHON_EXE) layout/plot_core.py $(GDS) --output doc/core_layout.png

pytest: $(MERGED)
	$(PYTHON) -m pytest -q tests

signoff: $(MERGED)
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  TIMEFORMAT="time of signoff run $$config: %R s wall, %U s user, %S s system"; \
	  time signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# capacitor sizing from the kit's mismatch models
sizing:
	$(PYTHON) -m mazstage.pelgrom run

sizing-repeat:
	$(PYTHON) -m mazstage.pelgrom repeat --seeds 20

# datasheet plots from the folders of a whole sign-off run of the stage (make signoff)
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RUN ?= build/signoff/mazstage
DNL_CORNER ?= tt
plots:
	$(PYTHON) -m mazstage.plots residue $(foreach corner,$(CORNERS),$(corner)=$(RUN)/spec/residue/$(corner)/residue_samples.txt) --netlist "extracted core" --output doc/residue_error.png
	$(PYTHON) -m mazstage.plots loop $(foreach corner,$(CORNERS),$(corner)=$(RUN)/spec/loop/$(corner)/loop_gain.txt) --netlist "extracted core" --output doc/loop_gain.png
	$(PYTHON) -m mazstage.plots dnl $(DNL_CORNER)=$(RUN)/spec/model/$(DNL_CORNER)/code_hits.txt --output doc/pipeline_dnl.png
	$(PYTHON) -m mazstage.plots timing --output doc/timing.png

# logic: truth table and reset test of the RTL in Icarus, and the RTL against the transistor logic
logic:
	signoff sim $(CONFIG) logic
	signoff sim $(CONFIG) logic_match

# crossing corners, outside sign-off: figures go to build/crossing/BENCH/spec/table.md
CROSSING := ss_cold_high_supply,ss_passives_low,ff_passives_high
crossing: $(MERGED)
	for bench in residue loop startup powerup; do \
	  signoff sim crossing/crossing.toml $$bench --corner $(CROSSING) --samples 0 --out build/crossing/$$bench || exit 1; \
	done

# stage logic through the OpenROAD flow, timed at the slow and fast libraries
flow:
	signoff sim $(CONFIG) flow

clean:
	rm -rf build
