# unfurl-margins job control

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PYTHON := $(VENV)/bin/python
UNFURL := $(PYTHON) -m unfurl_margins.cli
SAMPLE ?= config/sample.toml
JOBS_FILE := build/sample.mk
INSTALLED := $(VENV)/installed

.DELETE_ON_ERROR:
.SECONDARY:
.PHONY: all sample netlists check report test clean

all: sample

# Set up the virtual environment once
$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

-include $(JOBS_FILE)

$(JOBS_FILE): $(SAMPLE) config/cells.toml config/corners.toml | $(INSTALLED)
	@mkdir -p $(@D)
	$(UNFURL) rules --sample $(SAMPLE) > $@.partial && mv $@.partial $@

# Characterise and write the libraries and reports
sample: $(LIBRARIES) $(JOBS:%=build/runs/%/holdout.json) | $(INSTALLED)
	$(UNFURL) report --sample $(SAMPLE)

netlists: | $(INSTALLED)
	$(UNFURL) netlist

build/runs/%/dc.json: decks/dc.sp | $(INSTALLED)
	$(UNFURL) dc $*

build/cells/%.lib: build/runs/%/dc.json
	$(UNFURL) assemble $*

build/runs/%/holdout.json: build/cells/%.lib build/runs/%/dc.json
	$(UNFURL) holdout $*

# Own gates: the holdout and the pin order
check: $(JOBS:%=build/runs/%/holdout.json) $(LIBRARIES)
	@for library in $(LIBRARIES); do $(UNFURL) order $$library || exit 1; done

test: | $(INSTALLED)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build/runs build/cells build/lib build/report $(JOBS_FILE)
