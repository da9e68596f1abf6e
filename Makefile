# gt_osc build and checks

PYTHON ?= python3
CONFIGS := $(sort $(wildcard signoff/*.toml))
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))
CORNER ?= tt
VDD ?= 1.8

.PHONY: setup demo test pytest layout signoff sizing plots crossings trimsweep clean

# Install the Python package and its test and plot extras
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test,plot]'

# Run the oscillator at one corner, print its figures and plot its waveforms
demo: layout
	signoff sim signoff/gt_osc.toml freq --corner $(CORNER)
	$(PYTHON) -m gtosc.plot waves build/signoff/gt_osc.sim.freq/spec/freq/$(CORNER) $(VDD) build/gt_osc_$(CORNER).png

# Run the unit tests, draw the layout and run every signoff configuration
test: pytest layout signoff

# Draw the five leaf cells and the core into build/gds
layout: setup
	$(PYTHON) layout/gt_osc.py build/gds

pytest: setup
	$(PYTHON) -m pytest -q tests

# Run the configurations side by side, since the drawn core's runs fill the cores that the model
# bench leaves idle at the end of the leaves' run, then print each log in turn
signoff: layout
	@mkdir -p build; pids=""; for config in $(RUNS); do \
	  echo "== signoff run $$config started, log in build/signoff-$$(basename $$config .toml).log"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF PASS\|^SIGNOFF OPEN' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Print the gm/ID and current-density tables
sizing:
	$(PYTHON) sizing/gmid.py

# Redraw the committed plots from fresh runs with the leaves extracted, and the drawn core from its GDS
plots: layout
	signoff sim signoff/gt_osc.toml freq --corner tt
	for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/gt_osc.toml curve --corner $$corner --out build/signoff/gt_osc.sim.curve_$$corner || exit 1; \
	  signoff sim signoff/gt_osc.toml model --corner $$corner --out build/signoff/gt_osc.sim.model_$$corner || exit 1; \
	  signoff sim signoff/gt_osc.toml supply --corner $$corner --out build/signoff/gt_osc.sim.supply_$$corner || exit 1; \
	  signoff sim signoff/gt_osc.toml temp --corner $$corner --out build/signoff/gt_osc.sim.temp_$$corner || exit 1; \
	  signoff sim signoff/gt_osc.toml trim --corner $$corner --out build/signoff/gt_osc.sim.trim_$$corner || exit 1; \
	done
	$(PYTHON) -m gtosc.plot waves build/signoff/gt_osc.sim.freq/spec/freq/tt 1.8 doc/waveforms.png
	$(PYTHON) -m gtosc.plot curve $(foreach corner,tt slow_cold fast_hot,build/signoff/gt_osc.sim.curve_$(corner)/spec/curve/$(corner) build/signoff/gt_osc.sim.model_$(corner)/spec/model/$(corner)/model_parameters.txt) doc/curve.png
	$(PYTHON) -m gtosc.plot range $(foreach corner,tt slow_cold fast_hot,build/signoff/gt_osc.sim.supply_$(corner)/spec/supply/$(corner)_temp_27 build/signoff/gt_osc.sim.temp_$(corner)/spec/temp/$(corner) build/signoff/gt_osc.sim.model_$(corner)/spec/model/$(corner)/model_parameters.txt) doc/range.png
	$(PYTHON) -m gtosc.plot trim $(foreach corner,tt slow_cold fast_hot,build/signoff/gt_osc.sim.model_$(corner)/spec/model/$(corner)/model_parameters.txt build/signoff/gt_osc.sim.trim_$(corner)/spec/trim/$(corner)/command.log) doc/trim.png
	$(PYTHON) layout/plot.py build/gds/gt_osc.gds doc/layout.png

# Run the block benches and the freq and edges benches at the four crossings, and the freq bench on the
# drawn core, four at a time
CROSSING_CORNERS := fast_hot_low slow_cold_high slow_passives_low fast_passives_high
CROSSING_BENCHES := mirror ramp comparator oneshot phases freq edges
JOBS ?= 4
crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo "crossings $$bench $$corner"; done; \
	  echo "core freq $$corner"; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'echo "running $$1 at $$2 ($$0)"; signoff sim benches/crossings/$$0.toml $$1 --corner $$2 \
	    --out build/crossings/$$0_$$1_$$2 > build/crossings/$$0_$$1_$$2.log 2>&1 || echo "FAILED $$1 at $$2 ($$0)"'
	@grep -h "^[a-z]* [a-z_]*: " build/crossings/*.log

# Run every trim code at 16 nA at tt on the extracted core, four at a time, and write the sweep note.
# The note is written from the runs that finished even when some failed, and the target then fails.
TRIMSWEEP := build/signoff/gt_osc_core.sim.trimsweep
trimsweep: layout
	signoff sim signoff/gt_osc_core.toml trimsweep --corner tt --out $(TRIMSWEEP); status=$$?; \
	  $(PYTHON) -m gtosc.trim note $(TRIMSWEEP)/spec/trimsweep/tt doc/trimsweep.md || exit 1; exit $$status

clean:
	rm -rf build
