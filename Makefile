# cedwake

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := startup freq power

.PHONY: all typical test test-scripts signoff pending bench clean

all: typical

# Run the whole circuit at typical and print its figures
typical:
	@for bench in $(TYPICAL_BENCHES); do \
	  $(SIGNOFF) sim signoff/cedwake.toml $$bench --corner tt || exit 1; \
	done

# Run one bench while designing: make bench BENCH=freq CORNER=ss_cold
bench:
	$(SIGNOFF) sim signoff/cedwake.toml $(BENCH) --corner $(or $(CORNER),tt)

test: test-scripts signoff

test-scripts:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -v tests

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
	@cat signoff/pending

clean:
	rm -rf build spec
