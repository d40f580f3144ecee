# mazstage build and checks

CONFIG := signoff/mazstage.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: residue model agreement logic flow test layout extract layout-plot pytest signoff sizing sizing-repeat plots pending crossing clean

# residue bench at the typical corner
residue:
	signoff sim $(CONFIG) residue --corner tt

# stage model's pipeline and its agreement with the transistors at the typical corner
model:
	signoff sim $(CONFIG) model --corner tt

agreement:
	signoff sim $(CONFIG) agreement --corner tt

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

# datasheet plots from the folders of a whole sign-off run of the stage (make signoff)
CORNERS := tt ss_cold ss_hot ff_cold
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
