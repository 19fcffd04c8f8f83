# Nevtik

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/nevtik.toml
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/.installed
VENV_PATH := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

# Built files
# The drawings are the layout keys of the sign-off configuration, so a newly drawn
# cell joins the layout rule when the configuration names its GDS.
LAYOUT_GDS := $(shell sed -n 's/^layout = "\(build\/layout\/[^"]*\.gds\)"$$/\1/p' $(CONFIG))
COSIM_VVP := build/cosim/nevtik_cosim.vvp
MODEL_BINARY := build/model/Vnevtik_model_bench
LINE := build/line/fixed_line.py

.PHONY: all build layout line test main logic flow model cosim plots signoff crossings crossings-extracted mismatch clean

all: build

# Install the readout package and its test tools
$(VENV_STAMP): pyproject.toml $(wildcard nevtik/*.py)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check ".[test]"
	touch $@

build: $(VENV_STAMP) layout cosim model $(LINE)

# Draw the generator and start-up into build/layout/ with KLayout's Python
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: $(wildcard layout/*.py)
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "layout: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE" >&2; exit 1; }
	$(PYTHON_EXE) layout/nevtik_core.py --out build/layout

# Regenerate the fixed line beside the committed one, and the committed one itself
LINE_SOURCES := tools/make_line.py benches/linearity.sp benches/post.py benches/cosim.py \
	$(filter-out nevtik/fixed_line.py,$(wildcard nevtik/*.py)) $(wildcard spice/*.spice) \
	$(CONFIG) signoff/nevtik.limits.toml

$(LINE): $(VENV_STAMP) $(LINE_SOURCES)
	$(VENV_PYTHON) tools/make_line.py $@

line: $(VENV_STAMP)
	$(VENV_PYTHON) tools/make_line.py

test: $(VENV_STAMP) $(MODEL_BINARY)
	$(VENV_PYTHON) -m pytest -q tests

# Run the whole circuit and the counter at typical and print the counts and the reading
main: $(VENV_STAMP) $(COSIM_VVP) $(LAYOUT_GDS)
	$(VENV_PATH) signoff sim $(CONFIG) main --corner tt

# Crossings of the specification's ranges
# Every short bench runs at all 32 crossings, and the accuracy bench with its row's
# samples at the crossings that tools/crossings_table.py names for it (1.62 V, -40 C).
# signoff sim holds every row at every corner that --corner names, so it also holds
# the typical corner's rows there and can exit 1 while every crossing row is met.
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := dcsweep stability startup oscillator main supply headroom settling
CROSSING_ACCURACY := accuracy
EXTRACTED_BENCHES := startup dcsweep headroom
CROSSINGS_JOBS ?= 4
CROSSING_TOOL := $(VENV_PYTHON) tools/crossings_table.py

# $(call crossing_sim,FOLDER,BENCHES,FLAGS): simulate where the first bench runs
crossing_sim = corners=$$($(CROSSING_TOOL) corners $(CROSSINGS) $(firstword $(2))) || exit 1; \
	echo "$@: signoff sim $(2) at $$corners"; \
	$(VENV_PATH) signoff sim $(CROSSINGS) $(2) --corner $$corners $(3) -j $(CROSSINGS_JOBS) --out $(1) || sim=$$?

# $(call crossing_table,FOLDER,RUNS): tabulate the runs, then give the status and its cause
crossing_table = $(CROSSING_TOOL) table $(CROSSINGS) $(2) > $(1)/table.md || table=1; \
	echo "$@: table in $(1)/table.md, signoff's own rows in each run's spec/table.md"; \
	[ $$sim -ne 1 ] || echo "$@: signoff sim exited 1, as it does when a crossing misses any row, the typical corner's own rows included, which it holds there too; table.md says which rows hold at the crossings"; \
	[ $$sim -le 1 ] || echo "$@: signoff sim exited $$sim, so it could not make every run"; \
	[ $$table -eq 0 ] || echo "$@: table.md finds a crossing row missed or a figure missing"; \
	[ $$sim -eq 0 ] && [ $$table -eq 0 ] || { echo "$@: exit 1"; exit 1; }

crossings: $(VENV_STAMP) $(COSIM_VVP)
	@sim=0; table=0; \
	$(call crossing_sim,build/crossings,$(CROSSING_BENCHES),--schematic); \
	$(call crossing_sim,build/crossings_accuracy,$(CROSSING_ACCURACY),--schematic); \
	$(call crossing_table,build/crossings,--run build/crossings $(CROSSING_BENCHES) --run build/crossings_accuracy $(CROSSING_ACCURACY))

# Run the generator and start-up benches on the drawn cells at the crossings
crossings-extracted: $(VENV_STAMP) $(LAYOUT_GDS)
	@sim=0; table=0; \
	$(call crossing_sim,build/crossings_extracted,$(EXTRACTED_BENCHES),); \
	$(call crossing_table,build/crossings_extracted,--run build/crossings_extracted $(EXTRACTED_BENCHES))

# Run the accuracy row over many mismatch seeds
MISMATCH_JOBS ?= 3
MISMATCH_SAMPLES := tt:100 ss_cold:30 ff_hot:30 sf_cold:30

mismatch: $(VENV_STAMP)
	@status=0; corners=; \
	for run in $(MISMATCH_SAMPLES); do \
		corner=$${run%%:*}; samples=$${run##*:}; corners="$$corners $$corner"; \
		echo "mismatch: $$samples samples at $$corner"; \
		$(VENV_PATH) signoff sim $(CONFIG) accuracy --schematic --samples $$samples --corner $$corner -j $(MISMATCH_JOBS) --out build/mismatch/$$corner || status=1; \
	done; \
	$(VENV_PYTHON) tools/mismatch_table.py build/mismatch $$corners > build/mismatch/table.md || status=1; \
	echo "mismatch: table in build/mismatch/table.md"; \
	[ $$status -eq 0 ] || echo "mismatch: exit 1, because a run failed or a seed misses the accuracy row (see the table and each run's spec/table.md)"; \
	exit $$status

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

model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES) $(MODEL_GRID)
	@[ -n "$(MODEL_POINTS)" ] || { echo "model: no GRID_POINTS in $(MODEL_GRID)" >&2; exit 1; }
	mkdir -p $(@D)
	verilator --binary --timing -O3 -Wno-INITIALDLY -Wno-ZERODLY -GPOINTS=$(MODEL_POINTS) \
		--top-module nevtik_model_bench -Mdir $(@D) --build-jobs 2 \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" $(MODEL_SOURCES)

# Compile the counter and its d_cosim wrapper for the whole-circuit run
COSIM_SOURCES := rtl/nevtik_counter.sv tb/nevtik_cosim.sv

cosim: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(COSIM_SOURCES)

# Draw the datasheet's plots from a sign-off run
PLOT_RUN ?= build/signoff/nevtik
PLOT_COMMAND ?= signoff run signoff/nevtik.toml, generator and start-up extracted

$(VENV)/.plots: $(VENV_STAMP)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check ".[plots]"
	touch $@

plots: $(VENV)/.plots
	$(VENV_PYTHON) tools/plots.py $(PLOT_RUN) --run "$(PLOT_COMMAND)"

signoff: build
	$(VENV_PATH) signoff run $(CONFIG)

clean:
	rm -rf build
