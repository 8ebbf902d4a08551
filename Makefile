PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/modulator.toml
DIN ?= 0.3
CORNER ?= tt

.PHONY: check test layout signoff run ron pending crossings datasheet psrr_sweep clean

check: test pending layout signoff

test:
	$(PYTHON) -m pytest -q tests

# the drawn OTA1, its rule checks, and Magic's extraction with the parallel fingers merged, which the
# benches simulate (the configurations name it as OTA1's extracted netlist)
layout:
	$(KLAYOUT_PYTHON) layout/ota1.py build/layout/ota1.gds
	$(KLAYOUT_PYTHON) layout/rules.py build/layout/ota1.gds
	signoff extract layout/magic.toml ota1
	cp build/extracted/ota1.spice build/layout/ota1.magic.spice
	$(PYTHON) layout/reduce.py build/layout/ota1.magic.spice build/layout/ota1.spice

# both configurations simulate the drawn OTA1, so the GDS comes first. The small OTA1 configuration runs on
# two cores beside the modulator's, whose last long runs leave cores idle; its report follows the modulator's
signoff: layout
	@signoff run signoff/ota1.toml -j 2 > build/ota1.signoff.log 2>&1 & drawn=$$!; status=0; \
	  signoff run signoff/modulator.toml || status=1; \
	  wait $$drawn || status=1; cat build/ota1.signoff.log; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d; s/^/  /'

# the run prints its simulated time into its log, which is shown here while it runs
RUN_OUT := build/run
run: layout
	@rm -rf $(RUN_OUT) && mkdir -p build
	@signoff sim $(CONFIG) mod_dc --corner $(CORNER) --at din=$(DIN) -j 1 --out $(RUN_OUT) > build/run.out 2>&1 & sim=$$!; \
	  shown=0; while :; do sleep 5; running=1; kill -0 $$sim 2>/dev/null || running=0; \
	    lines=$$(cat $(RUN_OUT)/spec/mod_dc/*/run.log 2>/dev/null | grep '^progress:'); \
	    count=$$(printf '%s' "$$lines" | grep -c .); \
	    printf '%s\n' "$$lines" | tail -n +$$((shown + 1)) | grep .; shown=$$count; \
	    [ $$running = 1 ] || break; done; \
	  wait $$sim; status=$$?; cat build/run.out; exit $$status

ron: layout
	signoff sim $(CONFIG) switch_ron --corner ss_cold

CROSSING_CONFIG := crossings/crossings.toml
CROSSINGS := x_slow_cold x_fast_hot_low x_slow_bcs x_fast_wcs
CROSSING_BENCHES := ota1_ol ota2_ol ota1_loop ota2_loop settle noise psrr switch_ron comparator clockgen bias
CROSSING_DINS := -0.5 0.5
CROSSING_OUT ?= build/crossings
JOBS ?= 4

# every bench at every crossing, and mod_dc at each input of the density and start-up rows, one ngspice
# thread each. mod_dc goes first because its runs are the longest. a failed run is listed and fails the target
crossings: layout
	@mkdir -p $(CROSSING_OUT) && rm -f $(CROSSING_OUT)/failed.txt
	@{ for din in $(CROSSING_DINS); do for corner in $(CROSSINGS); do echo mod_dc $$corner din=$$din; done; done; \
	   for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done; } | \
	  xargs -r -L 1 -P $(JOBS) sh -c 'run=$$0.$$1$${2:+.$$2}; signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 $${2:+--at $$2} \
	    -j 1 --out $(CROSSING_OUT)/$$run > $(CROSSING_OUT)/$$run.log 2>&1 || echo "$$run: FAILED" >> $(CROSSING_OUT)/failed.txt'
	@cat $(CROSSING_OUT)/*.log | grep -v '^Not a sign-off' | sort > $(CROSSING_OUT)/figures.txt
	@cat $(CROSSING_OUT)/figures.txt
	@if [ -s $(CROSSING_OUT)/failed.txt ]; then cat $(CROSSING_OUT)/failed.txt; rm $(CROSSING_OUT)/failed.txt; exit 1; fi

REPORT ?= build/signoff/modulator/report.json
RUN_NAME ?= make check
RUNS ?= build/signoff/modulator build/datasheet/psrr_sweep
# the psrr run folder of the worst mismatch sample, which the sweep runs again at other frequencies and at
# more held levels of x1
PSRR_RUN ?= build/signoff/modulator/spec/psrr/ss_cold_sample_20
TABLE_CONFIG ?= $(CONFIG)
PLOT_PYTHON ?= build/venv/bin/python

# the table from a sign-off report, and the plots from the run folders of ota1_loop, mod_dc and model and from
# the psrr sweep. The table is
# written aside first, so that a report it refuses leaves the committed one in place
datasheet: $(PLOT_PYTHON)
	@mkdir -p build/datasheet
	$(PYTHON) doc/datasheet.py table $(REPORT) "$(RUN_NAME)" --config $(TABLE_CONFIG) > build/datasheet/characteristics.rst
	mv build/datasheet/characteristics.rst doc/characteristics.rst
	$(PLOT_PYTHON) doc/datasheet.py plots $(RUNS)

psrr_sweep:
	@mkdir -p build/datasheet/psrr_sweep
	$(PYTHON) benches/psrr_sweep.py $(PSRR_RUN) build/datasheet/psrr_sweep

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib numpy

clean:
	rm -rf build
