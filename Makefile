# ============================================================================
# Makefile                 simulation, tests and sign-off of the modulator
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typical
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := int1_resistors int1_capacitors ota1

.PHONY: run test unit signoff bench layout layout-png k3-sweep crossings mismatch model-bench model-records \
        logic flow logic-png delay-sweep unit-sweep

# whole modulator at one corner
run: layout
	signoff sim signoff/modulator.toml half_scale --corner $(CORNER) | grep -E "density|power_mw|peak|Not a sign-off"

# one bench at one corner, e.g. make bench BENCH=ota1_loop CORNER=slow_cold
bench: layout
	signoff sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# logic bench and reset test in Icarus, outside signoff
logic:
	rm -rf build/logic && mkdir -p build/logic
	SIGNOFF_DIR=$(CURDIR)/build/logic $(PYTHON) -m subrail.logic_bench
	SIGNOFF_DIR=$(CURDIR)/build/logic $(PYTHON) -m subrail.logic_reset

# logic through the stock OpenROAD flow, outside signoff
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) -m subrail.logic_flow

# datasheet picture of the routed logic, doc/logic_layout.png
logic-png: flow
	GDS=build/flow/orfs/results/ihp-sg13g2/subrail_logic/base/6_final.gds PNG=doc/logic_layout.png \
	    klayout -zz -r tools/layout_png.py

# drawn cells of the first integrator into build/gds, and their merged
# extraction into build/pex, which every bench simulates
# Magic exits 0 after a script error, so its log and every GDS are checked.
layout:
	rm -rf build/gds && mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/integrator1.tcl \
	    < /dev/null > magic.log 2>&1
	@if grep -q "^Error" build/gds/magic.log; then cat build/gds/magic.log; exit 1; fi
	@for cell in $(DRAWN); do \
	    test -s build/gds/$$cell.gds || { cat build/gds/magic.log; echo "no $$cell.gds"; exit 1; }; \
	done
	$(PYTHON) tools/extblock.py $(DRAWN:%=build/gds/%.gds)
	rm -rf build/pex && mkdir -p build/pex
	@for cell in $(DRAWN); do \
	    (cd build/pex && CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl \
	        < /dev/null > $$cell.log 2>&1); \
	    grep -q "^EXTRACTED $$cell" build/pex/$$cell.log || { cat build/pex/$$cell.log; exit 1; }; \
	    $(PYTHON) tools/pex_netlist.py build/pex/$$cell.magic.spice cells/$$cell.sp build/pex/$$cell.spice \
	        || exit 1; \
	done

# datasheet pictures of the drawn cells, doc/CELL.png
layout-png: layout
	for cell in $(DRAWN); do \
	    GDS=build/gds/$$cell.gds PNG=doc/$$cell.png klayout -zz -r tools/layout_png.py || exit 1; \
	done

signoff: layout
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

# k3 of the input pair against the unit's length at the cold ends of VG
unit-sweep:
	$(PYTHON) tools/unit_sweep.py

# each block's shortest bench at the crossings of the ranges
crossings: layout
	$(PYTHON) tools/crossings.py crossings

# half_scale at typical with five mismatch samples
mismatch: layout
	$(PYTHON) tools/crossings.py mismatch

# model bench at the three corners, into doc/records/model_bench.txt
model-bench: layout
	$(PYTHON) tools/model_records.py bench

# model sweeps with the recorded parameters: level, k, DC transfer, overload
model-records:
	$(PYTHON) tools/model_records.py records

# model SNDR against the loop's total delay at both ends of k, and the choice of Rz
delay-sweep:
	$(PYTHON) tools/delay_sweep.py
