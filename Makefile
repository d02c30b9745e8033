CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all sim test pytest signoff pending clean drives presets startup-grid startup-onset passive-rail review-dr3 crossings

all: test

# Main job: the rectifier at typical, 2.6 V tank peak, 2 mA
sim:
	signoff sim signoff/bairect.toml rectifier --corner tt --at tank_peak=2.6 --at load_current=2e-3

# Typed drives, 27 leveled runs of about 3.5 CPU-minutes each
drives:
	$(PYTHON) benches/drives.py --force

# Integrator presets, long nominal mismatch runs at each preset condition
presets:
	$(PYTHON) benches/presets.py --force

# Outside CI, results under runs/
startup-grid:
	$(PYTHON) benches/drives.py --grid --force
	$(PYTHON) benches/startup_grid.py --force

startup-onset:
	$(PYTHON) benches/startup_grid.py --onset-only --force

passive-rail:
	$(PYTHON) benches/passive_rail.py --force

review-dr3:
	$(PYTHON) benches/review_dr3.py

crossings:
	$(PYTHON) benches/crossings.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
