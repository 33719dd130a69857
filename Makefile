# ---------------------------------------------------------------------------
# Makefile: set-up, benches, tests and sign-off of cobalt-trip
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: setup function test pytest signoff pending bench clean

# set-up
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# main job: trip and release at typical
function: setup
	signoff sim signoff/cobalt_trip.toml function --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=trim CORNER=slow
bench: setup
	signoff sim signoff/cobalt_trip.toml $(BENCH) --corner $(CORNER)

# tests: Python first, then the whole sign-off of every configuration
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  /usr/bin/time -f "cpu_s = %U user + %S system, wall_s = %e" signoff run $$config; \
	  echo "wall time $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

clean:
	rm -rf build spec
