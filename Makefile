# cedwake

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := startup freq power
STEPS ?= 10,20,50
CORNERS ?= tt,ss_cold,ff_hot
JOBS ?= 2

.PHONY: all typical layout picture test test-scripts signoff pending bench crossings trim-sweep step-study datasheet clean

all: typical

# Run the whole circuit at typical and print its figures
typical: layout
	@for bench in $(TYPICAL_BENCHES); do \
	  $(SIGNOFF) sim signoff/cedwake.toml $$bench --corner tt || exit 1; \
	done

# Run one bench while designing: make bench BENCH=freq CORNER=ss_cold
bench: layout
	$(SIGNOFF) sim signoff/cedwake.toml $(BENCH) --corner $(or $(CORNER),tt)

# Draw the core and write build/gds/cw_core.gds
layout:
	$(PYTHON_EXE) layout/cw_core.py

# Render the layout picture of the README from the GDS
picture: layout
	$(PYTHON_EXE) layout/plot_layout.py doc/cw_core_layout.png

test: test-scripts layout signoff

# Install pytest and matplotlib into a virtual environment, because the system Python refuses pip
$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest matplotlib

test-scripts: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -v tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@if grep -q . signoff/pending; then cat signoff/pending; else echo "(nothing)"; fi

# Run the block benches at the crossings, outside CI, and tabulate them
crossings:
	@status=0; \
	$(SIGNOFF) run crossings/crossings.toml || status=$$?; \
	$(PYTHON) scripts/crossings_table.py --config crossings/crossings.toml \
	  --run build/signoff/crossings --output doc/crossings.md || exit 1; \
	exit $$status

# Sweep every trim code at each corner against the search, outside CI, and record both picks
trim-sweep: layout
	@status=0; \
	$(SIGNOFF) run sweeps/trim_sweep.toml || status=$$?; \
	$(PYTHON) scripts/trim_sweep.py --run build/signoff/trim_sweep \
	  --csv doc/trim_sweep.csv --table doc/trim_sweep.md || exit 1; \
	exit $$status

# Run benches at larger transient steps against the 5 ns run, outside CI, and tabulate every result on record:
# make step-study BENCHES="startup freq" STEPS=10,20,50 CORNERS=tt,ss_cold,ff_hot JOBS=4
# At crossings: make step-study CONFIG=crossings/crossings.toml BENCHES=startup STEPS=10 CORNERS=ff_hot_lv
step-study: layout
	$(PYTHON) scripts/step_study.py $(foreach bench,$(BENCHES),--bench $(bench)) --steps $(STEPS) \
	  --corners $(CORNERS) --jobs $(JOBS) $(if $(CONFIG),--config $(CONFIG)) --table doc/design_notes.md

# Write doc/datasheet.md and its plots from the reports of whole runs of both configurations
datasheet: $(VENV)/bin/pytest
	@$(VENV)/bin/python -c 'import matplotlib' 2>/dev/null || \
	  $(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	$(VENV)/bin/python scripts/datasheet.py

clean:
	rm -rf build spec
