# unfurl-margins job control

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PYTHON := $(VENV)/bin/python
UNFURL := $(PYTHON) -m unfurl_margins.cli
SAMPLE ?= config/sample.toml
JOBS_FILE := build/sample.mk
INSTALLED := $(VENV)/installed

# Inputs of every job
CONFIG := config/corners.toml config/cells.toml
DECKS := $(wildcard decks/*.sp)
METHOD := $(shell find src/unfurl_margins -type f -name '*.py' -o -type f -name '*.lark')
NGSPICE := $(shell command -v ngspice)
NGSPICE_LIBRARY := $(wildcard $(dir $(realpath $(NGSPICE)))../lib/libngspice.so.0)

# Inputs of each transient arc, whose rules build/sample.mk lists
TRAN_INPUTS := $(CONFIG) config/grids.toml $(DECKS) $(METHOD) $(NGSPICE) $(NGSPICE_LIBRARY)

.DELETE_ON_ERROR:
.SECONDARY:
.PHONY: all sample netlists check report test clean bench-dc grids

all: sample

# Set up the virtual environment once
$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# Per-job rules come from build/sample.mk, which `unfurl rules` writes with
# make_rules in src/unfurl_margins/assemble/library.py. They tie each job's runs
# to the kit's model files of its process and to its netlist, and each cell's
# Liberty to the kit header and LEF that assembly reads.
-include $(JOBS_FILE)

$(JOBS_FILE): $(SAMPLE) $(CONFIG) $(METHOD) | $(INSTALLED)
	@mkdir -p $(@D)
	$(UNFURL) rules --sample $(SAMPLE) > $@.partial && mv $@.partial $@

# Characterise and write the libraries and reports
sample: $(LIBRARIES) $(JOBS:%=build/runs/%/holdout.json) $(ESTIMATES) | $(INSTALLED)
	$(UNFURL) report --sample $(SAMPLE)

netlists: | $(INSTALLED)
	$(UNFURL) netlist

# Commit the final grids of the built arcs, so that the next run simulates them first
grids: $(LIBRARIES) | $(INSTALLED)
	$(UNFURL) grids

# Run the bench, write the cell's Liberty and run the holdout
#
# Make compares the times of the files named here and in build/sample.mk. It
# does not see a file that a netlist includes, the Python packages in .venv, a
# change of PDK_ROOT, or a kit or ngspice installed with file times older than
# the results. After such a change, run make clean and make. The runner's cache
# is keyed by the text of every file that a deck includes, by ngspice --version
# and by the content of libngspice, so ngspice runs again only for the decks
# that the change touched.
build/runs/%/dc.json: $(CONFIG) $(DECKS) $(METHOD) $(NGSPICE) $(NGSPICE_LIBRARY) | $(INSTALLED)
	$(UNFURL) dc $*

build/cells/%.lib: build/runs/%/dc.json $(CONFIG) $(METHOD) | $(INSTALLED)
	$(UNFURL) assemble $*

build/runs/%/holdout.json: build/cells/%.lib build/runs/%/dc.json $(CONFIG) $(DECKS) $(METHOD) $(NGSPICE) | $(INSTALLED)
	$(UNFURL) holdout $*

# Measure the pin capacitance
build/runs/%/cap.json: $(CONFIG) $(DECKS) $(METHOD) $(NGSPICE) | $(INSTALLED)
	$(UNFURL) cap $*

# Estimate an own cell's levels by the square law, a figure for reading beside the bench's
build/runs/%/squarelaw.json: $(CONFIG) $(DECKS) $(METHOD) $(NGSPICE) | $(INSTALLED)
	$(UNFURL) squarelaw $*

# Own gates: the holdout and the pin order
check: $(JOBS:%=build/runs/%/holdout.json) $(LIBRARIES)
	@for library in $(LIBRARIES); do $(UNFURL) order $$library || exit 1; done

test: | $(INSTALLED)
	$(PYTHON) -m pytest -q

# Time each pin's DC bench against a batch run that only loads its deck
bench-dc: | $(INSTALLED)
	$(UNFURL) bench-dc --sample $(SAMPLE)

clean:
	rm -rf build/runs build/cells build/lib build/report $(JOBS_FILE)
