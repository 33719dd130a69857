# ---------------------------------------------------------------------------
# Makefile: set-up, benches, tests and sign-off of cobalt-trip
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
DRAWN   := ct_vtoi ct_mirror ct_sense ct_string ct_output
GDS     := $(DRAWN:%=build/gds/%.gds) build/gds/cobalt_trip.gds build/lef/cobalt_trip.lef
MODEL   := build/model/cobalt_trip.osdi
YIELD   := build/yield/spec/yield/tt

.PHONY: setup function test pytest signoff pending bench layout extracted wireload model yield \
        plots crossings vref_ramp clean

# set-up
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy klayout

# main job: trip and release at typical
function: setup extracted model
	signoff sim signoff/cobalt_trip.toml function --corner $(CORNER) --samples 0

# one bench at one corner without the mismatch samples, e.g. make bench BENCH=trim CORNER=slow
bench: setup extracted model
	signoff sim signoff/cobalt_trip.toml $(BENCH) --corner $(CORNER) --samples 0

# drawn blocks and macro, GDS into build/gds, the abstract into build/lef
layout: $(GDS) build/lvs/cobalt_trip.spice

$(GDS) &: $(wildcard layout/*.py)
	$(PYTHON) layout/cobalt_trip.py build/gds

# top cell for LVS, without the wire loads that only simulation wants
build/lvs/cobalt_trip.spice: cells/cobalt_trip.spice
	mkdir -p $(dir $@)
	sed '/cparasitic/d' $< > $@

# extracted netlists: every block, and the sense block and the macro with
# selft=0 back on their npn13G2
extracted: layout
	signoff extract signoff/ct_sense.toml ct_sense
	$(PYTHON) -m cobalt_trip.extracted build/extracted/ct_sense.spice build/extracted/own/ct_sense.spice
	signoff extract signoff/cobalt_trip.toml ct_vtoi ct_mirror ct_string ct_output
	signoff extract signoff/cobalt_trip_macro.toml cobalt_trip -D own=
	$(PYTHON) -m cobalt_trip.extracted build/extracted/cobalt_trip.spice build/extracted/own/cobalt_trip.spice

# top-level wire loads of the extracted macro, for the top cell's cparasitic lines
wireload: extracted
	$(PYTHON) -m cobalt_trip.wireload build/extracted

# Verilog-A model for every core, never tuned to this host
model: $(MODEL)

$(MODEL): model/cobalt_trip.va
	mkdir -p $(dir $@)
	openvaf --target_cpu generic $< -o $@

# tests: Python first, then the whole sign-off of every configuration
test: setup model pytest extracted signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  /usr/bin/time -f "cpu_s = %U user + %S system, wall_s = %e" signoff run $$config; \
	  echo "wall time $$(( $$(date +%s) - start )) s"; \
	done

# trim yield of the model over 1,000 dice, recorded in runs/yield.md
yield: setup extracted model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/cobalt_trip.toml yield --corner tt --out build/yield
	$(PYTHON) -m cobalt_trip.record $(YIELD) runs/yield.md
	$(PYTHON) -m cobalt_trip.plot dice $(YIELD)/yield.csv doc/yield_histogram.png "model, tt"

# datasheet curves, committed as doc/*.png
plots: setup extracted model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/cobalt_trip.toml trim_range --corner tt --out build/plots/trim_range
	$(PYTHON) -m cobalt_trip.plot trim_range build/plots/trim_range/spec/trim_range/tt/trim_range.csv \
	  doc/trim_range_tt.png "tt, 3.3 V, extracted blocks"
	signoff sim signoff/cobalt_trip.toml powerup --corner slow --at temp=-40 --out build/plots/powerup
	$(PYTHON) -m cobalt_trip.plot powerup build/plots/powerup/spec/powerup/slow_temp_-40.0/settle.dat \
	  doc/powerup_slow.png "slow, -40 C, extracted blocks"
	signoff sim signoff/cobalt_trip.toml thermal --corner tt --out build/plots/thermal
	$(PYTHON) -m cobalt_trip.plot thermal build/plots/thermal/spec/thermal/tt/thermal.csv \
	  doc/thermal_cycle.png "model, tt"
	$(MAKE) layout
	for cell in $(DRAWN) cobalt_trip; do \
	  $(PYTHON) -m cobalt_trip.plot layout build/gds/$$cell.gds doc/layout_$$cell.png $$cell || exit 1; \
	done

# benches at the corner crossings, recorded in runs/crossings.md
crossings: setup extracted model
	$(PYTHON) -m cobalt_trip.crossings build/crossings
	mkdir -p runs && cp build/crossings/crossings.md runs/crossings.md

# longest VREF ramp that the power-up hold tolerates, recorded in runs/vref_ramp.md
vref_ramp: setup extracted model
	$(PYTHON) -m cobalt_trip.vref_ramp build/vref_ramp
	mkdir -p runs && cp build/vref_ramp/vref_ramp.md runs/vref_ramp.md

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

clean:
	rm -rf build spec
