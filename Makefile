# ---------------------------------------------------------------------------
# Makefile   Build, sign off and test the Nyara primitives
# ---------------------------------------------------------------------------

PYTHON3  ?= python3.11
VENV     := .venv
PY       := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
BUILD    := build
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views picture bias detector bias-loop-probe signoff checks decap-hand mirror-hand centroid layout-effects rejection-cross aggressor-margin test pytest bench clean gmid sizing bias-probe

# views, then signoff, then the own checks on that run
all: signoff
	$(MAKE) checks

# environment
$(VENV)/.done: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# layout, netlist and pin list of every catalogued cell
views: bias detector
	$(PY) -m nyara.build --out $(BUILD)

# netlist of the bias cell from the sizing file
bias: $(VENV)/.done
	$(PY) -m nyara.blocks.bias --out $(BUILD)/spice/constant_gm_bias.spice

# netlist of the whole detector, the bias cell and comparator subcircuits included
detector: $(VENV)/.done
	$(PY) -m nyara.blocks.detector --out $(BUILD)/spice/droop_detector.spice

# phase margin of the cascode gate loop at every corner and supply, from the bench's two
# injections on the cell and from Tian's probe on a copy opened at the follower's gate
LOOP_JOBS ?= 2

bias-loop-probe: bias
	$(PY) -m nyara.checks.bias_loop --out $(BUILD)/probes/bias_loop --jobs $(LOOP_JOBS)

# floorplan pictures for the README, drawn by KLayout from the built GDS; PYTHON_EXE is
# a Python with the klayout module
PYTHON_EXE ?= python3
PICTURES   := constant_gm_bias

picture: views
	@for cell in $(PICTURES); do \
	  $(PYTHON_EXE) nyara/picture.py $(BUILD)/gds/$$cell.gds doc/images/$$cell.png || exit 1; \
	done

# every configuration; the last line of each run is its verdict
signoff: views
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# own checks on the last sign-off runs, without starting one; a check stops when a file
# of that run is missing
PRIMITIVES_RUN := $(BUILD)/signoff/primitives
DETECTOR_RUN   := $(BUILD)/signoff/droop_detector
signoff-run     = @for path in $(1); do test -e $$path || \
                    { echo "$@: $$path is missing; run make signoff first"; exit 1; }; done

checks: decap-hand mirror-hand centroid layout-effects rejection-cross

decap-hand: $(VENV)/.done
	$(call signoff-run,$(PRIMITIVES_RUN)/spec/values.csv)
	$(PY) -m nyara.checks.decap_hand --config signoff/primitives.toml \
	  --values $(PRIMITIVES_RUN)/spec/values.csv

mirror-hand: $(VENV)/.done
	$(call signoff-run,$(PRIMITIVES_RUN)/spec/mirror/tt/run.log)
	$(PY) -m nyara.checks.mirror_hand --config signoff/primitives.toml \
	  --log $(PRIMITIVES_RUN)/spec/mirror/tt/run.log

centroid: $(VENV)/.done
	$(PY) -m nyara.checks.centroid

# diffusion stress of the drawn fingers at tt, and the extracted wiring capacitance of
# each pair, for every catalogued pair and mirror row
layout-effects: $(VENV)/.done
	$(call signoff-run,$(BUILD)/gds $(PRIMITIVES_RUN)/netlists)
	$(PY) -m nyara.checks.layout_effects --gds $(BUILD)/gds \
	  --netlists $(PRIMITIVES_RUN)/netlists --run $(BUILD)/checks/layout_effects

# the small-signal trip slope at ss_cold and 0.9 V against the stepped secant from 0.90 V
# to 0.91 V at the same corner
REJECTION_AC   := $(DETECTOR_RUN)/spec/rejection_ac/ss_cold_vdd_0.9/run.log
REJECTION_STEP := $(DETECTOR_RUN)/spec/rejection_step/ss_cold/run.log

rejection-cross: $(VENV)/.done
	$(call signoff-run,$(REJECTION_AC) $(REJECTION_STEP))
	$(PY) -m nyara.checks.rejection_cross --ac $(REJECTION_AC) --step $(REJECTION_STEP)

pytest: $(VENV)/.done
	$(PY) -m pytest -q

test: pytest
	$(MAKE) all

# generation time of each primitive size, median of 7 runs
bench: $(VENV)/.done
	$(PY) -m nyara.build --out $(BUILD)/bench --bench 7

# native cascode headroom and leg currents of the bias cell's schematic at every corner
# and both supplies, outside sign-off; BIAS_NETLIST and BIAS_PROBES point it at another
# netlist and folder
BIAS_NETLIST ?= $(BUILD)/spice/constant_gm_bias.spice
BIAS_PROBES  ?= $(BUILD)/probes

bias-probe: bias
	$(PY) -m nyara.checks.bias_op --netlist $(BIAS_NETLIST) --out $(BIAS_PROBES)

# smallest clean VREG margin under the aggressor at tt and ff_hot, 1.2 V, codes 4/4 and
# 7/7, outside sign-off; MARGIN_NETLIST points it at any netlist of droop_detector, and
# MARGIN_STEPS sets the halvings
MARGIN_NETLIST ?= $(BUILD)/spice/droop_detector.spice
MARGIN_JOBS    ?= 4
MARGIN_STEPS   ?= 5

aggressor-margin: detector
	$(PY) -m nyara.checks.aggressor_margin --netlist $(MARGIN_NETLIST) \
	  --out $(BUILD)/probes/aggressor_margin --jobs $(MARGIN_JOBS) --halvings $(MARGIN_STEPS)

clean:
	rm -rf $(BUILD)

# gm/ID tables at every locked corner and the Pelgrom file, under sizing/, with their
# plots in doc/
GMID_JOBS ?= 4

gmid: $(VENV)/.done
	$(PY) -m nyara.sizing.gmid --jobs $(GMID_JOBS)

# sizes of the bias cell and comparator from the tables, with the sizing report
sizing: $(VENV)/.done
	$(PY) -m nyara.sizing.report --jobs $(GMID_JOBS)
