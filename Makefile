# The flow from a scenario to merged per-corner libraries.
SCENARIO ?= scenarios/sample.toml
BUILD ?= build
VENV ?= .venv
PENDING ?= signoff/pending
PYTHON := $(VENV)/bin/python
TOAGE := $(PYTHON) -m toage.cli --build $(BUILD)

.PHONY: all lib merge views views-check samples test unseen calibrate cost margin margin-trial clean

all: lib

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e .
	touch $@

lib: $(VENV)/installed
	$(TOAGE) run $(SCENARIO) --pending $(PENDING)
	$(MAKE) --no-print-directory merge
	$(MAKE) --no-print-directory views

# One library per corner, from the scenario's cells.
merge: $(VENV)/installed
	@set -e; cells="$$($(TOAGE) cells $(SCENARIO))"; \
	for corner in $$($(TOAGE) corners $(SCENARIO)); do \
	  files=""; for cell in $$cells; do files="$$files $(BUILD)/cells/$$corner/$$cell.lib"; done; \
	  $(PYTHON) -m toage.liberty merge $(BUILD)/lib/$$corner/toage_$$corner.lib toage_$$corner $$files; \
	  echo "merged $(BUILD)/lib/$$corner/toage_$$corner.lib"; \
	done

# A Verilog view with a specify block per cell and corner, from its per-cell Liberty.
views: $(VENV)/installed
	$(TOAGE) verilog $(SCENARIO)

# Each view against its Liberty, and each compiled by Icarus Verilog.
views-check: $(VENV)/installed
	$(TOAGE) views-check $(SCENARIO)

# The committed Liberty samples are the CI sample's merged libraries.
samples:
	$(MAKE) --no-print-directory lib SCENARIO=scenarios/ci.toml
	@set -e; for corner in $$($(TOAGE) corners scenarios/ci.toml); do \
	  cp $(BUILD)/lib/$$corner/toage_$$corner.lib liberty/toage_$$corner.lib; done

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# The accuracy gate on points that no table holds, against the libraries that `make lib` wrote. Groups that
# a pending row leaves out of them are named and not judged.
unseen: $(VENV)/installed
	$(TOAGE) unseen $(SCENARIO) tests/cases/unseen_points.csv --pending $(PENDING)

# CPU time of each bench point on fresh, zero-shift and aged netlists, e.g. COST_ARGS="--point 320:46.08".
cost: $(VENV)/installed
	$(TOAGE) cost $(SCENARIO) $(COST_ARGS)

# Each judged arc's move with age against twice the arcs check's tolerance, e.g. MARGIN_ARGS="--pending signoff/pending".
margin: $(VENV)/installed
	$(TOAGE) margin $(SCENARIO) $(MARGIN_ARGS)

# The margin trial over PBTI fraction and workload (R9), each scenario in a build folder of its own.
MARGIN_TRIALS := $(filter-out %_calibration.toml,$(wildcard scenarios/margin/*.toml))
margin-trial: $(VENV)/installed
	@set -e; for trial in $(MARGIN_TRIALS); do \
	  name=$$(basename $$trial .toml); \
	  $(MAKE) --no-print-directory lib SCENARIO=$$trial BUILD=build/margin/$$name; \
	  $(PYTHON) -m toage.cli --build build/margin/$$name margin $$trial; \
	done

calibrate: $(VENV)/installed
	$(TOAGE) calibrate scenarios/calibration.toml

clean:
	rm -rf $(BUILD)
