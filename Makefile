# ============================================================================
# Makefile                 simulation, tests and sign-off of the modulator
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typical

.PHONY: run test unit signoff bench k3-sweep crossings mismatch

# whole modulator at one corner
run:
	signoff sim signoff/modulator.toml half_scale --corner $(CORNER) | grep -E "density|power_mw|peak|Not a sign-off"

# one bench at one corner, e.g. make bench BENCH=ota1_loop CORNER=slow_cold
bench:
	signoff sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------
# Records outside CI, committed under doc/records
# ----------------------------------------------------------------------------

# k3 of the input pair over VG, MOS corner and temperature
k3-sweep:
	$(PYTHON) tools/k3_sweep.py

# each block's shortest bench at the crossings of the ranges
crossings:
	$(PYTHON) tools/crossings.py crossings

# half_scale at typical with five mismatch samples
mismatch:
	$(PYTHON) tools/crossings.py mismatch
