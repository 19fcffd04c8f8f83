# Nevtik

PYTHON ?= python3
CONFIG := signoff/nevtik.toml
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python

.PHONY: all build layout line test main logic flow model cosim plots signoff crossings crossings-extracted mismatch clean

all: build

# Install the readout package and its test tools
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir ".[test]"
	touch $@

# Rebuild the generated fixed line beside the committed one
build: $(VENV)/.installed layout cosim model
	$(VENV_PYTHON) tools/make_line.py build/line/fixed_line.py

# Draw the generator and start-up into build/layout/ with KLayout's Python
PYTHON_EXE ?= /opt/eda/bin/python3

layout:
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "layout: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE" >&2; exit 1; }
	$(PYTHON_EXE) layout/nevtik_core.py --out build/layout

# Regenerate the committed fixed line from the typical schematic
line: $(VENV)/.installed
	$(VENV_PYTHON) tools/make_line.py

test: $(VENV)/.installed
	$(VENV_PYTHON) -m pytest -q tests

# Run the whole circuit and the counter at typical and print the counts and the reading
main: $(VENV)/.installed cosim
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) main --corner tt

# Run the short benches at the crossings of the specification's ranges
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := dcsweep stability startup oscillator main supply headroom settling
CROSSING_CORNERS = $(shell sed -n 's/^name = "\([sf][sf]_[^"]*\)"/\1/p' $(CROSSINGS) | paste -sd, -)
CROSSINGS_JOBS ?= 4

# $(call crossing_run,FOLDER,BENCHES,FLAGS): simulate, then collect the table
crossing_run = PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CROSSINGS) $(2) --corner $(CROSSING_CORNERS) $(3) -j $(CROSSINGS_JOBS) --out $(1); \
	status=$$?; \
	$(VENV_PYTHON) tools/crossings_table.py $(1) $(CROSSINGS) $(2) > $(1)/table.md || status=1; \
	echo "$@: table in $(1)/table.md, signoff's rows in $(1)/spec/table.md"; \
	exit $$status

crossings: $(VENV)/.installed cosim
	$(call crossing_run,build/crossings,$(CROSSING_BENCHES),--schematic)

# Run the generator and start-up benches on the drawn cells at the crossings
EXTRACTED_BENCHES := startup dcsweep headroom

crossings-extracted: $(VENV)/.installed layout
	$(call crossing_run,build/crossings_extracted,$(EXTRACTED_BENCHES),)

# Run the accuracy row over many mismatch seeds
MISMATCH_JOBS ?= 3
MISMATCH_SAMPLES := tt:100 ss_cold:30 ff_hot:30

mismatch: $(VENV)/.installed
	for run in $(MISMATCH_SAMPLES); do \
		corner=$${run%%:*}; samples=$${run##*:}; \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) accuracy --schematic --samples $$samples --corner $$corner -j $(MISMATCH_JOBS) --out build/mismatch/$$corner || exit 1; \
	done
	$(VENV_PYTHON) tools/mismatch_table.py build/mismatch tt ss_cold ff_hot > build/mismatch/table.md
	@echo "mismatch: table in build/mismatch/table.md"

# Counter: Icarus testbench and the stock flow
logic:
	sh tb/logic.sh

flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow sh flow/run.sh

# Oscillator model
# The binary holds one model and counter for each point of the bench's temperature
# grid, so its size is read from GRID_POINTS in benches/model_common.py.
# The C++ is built at -O2, which runs about a sixth faster than Verilator's default -Os.
MODEL_GRID := benches/model_common.py
MODEL_POINTS = $(shell sed -n 's/^GRID_POINTS = \([0-9][0-9]*\)$$/\1/p' $(MODEL_GRID))
MODEL_SOURCES := model/nevtik_random.sv model/nevtik_osc_model.sv model/nevtik_model_bench.sv rtl/nevtik_counter.sv

model: build/model/Vnevtik_model_bench

build/model/Vnevtik_model_bench: $(MODEL_SOURCES) $(MODEL_GRID)
	@[ -n "$(MODEL_POINTS)" ] || { echo "model: no GRID_POINTS in $(MODEL_GRID)" >&2; exit 1; }
	verilator --binary --timing -O3 -Wno-INITIALDLY -Wno-ZERODLY -GPOINTS=$(MODEL_POINTS) \
		--top-module nevtik_model_bench -Mdir build/model --build-jobs 2 \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" $(MODEL_SOURCES)

# Compile the counter and its d_cosim wrapper for the whole-circuit run
COSIM_SOURCES := rtl/nevtik_counter.sv tb/nevtik_cosim.sv

cosim: build/cosim/nevtik_cosim.vvp

build/cosim/nevtik_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p build/cosim
	iverilog -g2012 -Wall -o $@ $(COSIM_SOURCES)

# Draw the datasheet's plots from a sign-off run
PLOT_RUN ?= build/signoff/nevtik
PLOT_COMMAND ?= signoff run signoff/nevtik.toml, generator and start-up extracted

plots: $(VENV)/.installed
	$(VENV)/bin/pip install --quiet --no-cache-dir ".[plots]"
	$(VENV_PYTHON) tools/plots.py $(PLOT_RUN) --run "$(PLOT_COMMAND)"

signoff: $(VENV)/.installed
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

clean:
	rm -rf build
