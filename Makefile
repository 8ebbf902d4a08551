PYTHON ?= python3
CONFIG := signoff/modulator.toml
DIN ?= 0.3
CORNER ?= tt

.PHONY: check test signoff run ron pending clean

check: test pending signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d; s/^/  /'

run:
	signoff sim $(CONFIG) mod_dc --corner $(CORNER) --at din=$(DIN)

ron:
	signoff sim $(CONFIG) switch_ron --corner ss_cold

clean:
	rm -rf build
