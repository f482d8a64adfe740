SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function rf trim wake iip3 overdrive model switch rules
CROSSINGS := ff_cold_low ss_hot_high ss_cold_high ff_hot_low tt_hot_low_rppd
APPLICATION_CROSSINGS := slow_cold_pad_low slow_cold_pad_high slow_hot_pad_high slow_cold_lin_ends ff_cold_low_lin_ends
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,trim rf wake,crossing-$(corner)-$(bench))) \
    $(foreach corner,$(APPLICATION_CROSSINGS),crossing-$(corner)-rf)
LEAF ?=
JOBS ?= $(shell nproc 2>/dev/null || echo 1)

.PHONY: typical typical-benches test unit model signoff pending layout plots datasheet-plots model-params crossings $(addprefix typical-,$(BENCHES)) $(CROSSING_RUNS)

# MAIN JOB, every bench at the typical corner, in both gain settings where it has low-band rows
# The benches are independent, so they run side by side, JOBS at a time unless make is given its own -j.
typical:
	$(MAKE) $(if $(filter -j% --jobserver%,$(MAKEFLAGS)),,-j$(JOBS)) typical-benches

typical-benches: $(addprefix typical-,$(BENCHES))

$(addprefix typical-,$(BENCHES)): typical-%: layout
	$(SIGNOFF) sim signoff/jaslna.toml $* --corner typical --out build/typical/$*

# LAYOUT, every drawn leaf into build/gds (LEAF=jaslna_gain draws one)
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/jaslna_layout.py -rd out=build/gds -rd leaf=$(LEAF)

# PLOTS of the drawn leaves for doc/
plots: layout
	for leaf in gain dac bias decap; do \
	    $(PYTHON) layout/plot_layout.py build/gds/jaslna_$$leaf.gds doc/layout_$$leaf.png || exit 1; \
	done

# DATASHEET PLOTS and the model's parameter files, from the last whole run of signoff/jaslna.toml
datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py build/signoff/jaslna doc

model-params:
	@mkdir -p model/params
	for corner in typical slow_cold fast_hot slow_hot; do \
	    cp build/signoff/jaslna/spec/model/$$corner/jaslna_params.txt model/params/$$corner.txt || exit 1; \
	done

# CROSSINGS, outside CI (make -k -j8 crossings, so that a missed row stops no other run); each run's output,
# both gain settings, lands in build/crossings/CORNER-BENCH.txt
crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): crossing-%: layout
	@mkdir -p build/crossings
	$(SIGNOFF) sim crossings/jaslna_crossings.toml $(lastword $(subst -, ,$*)) \
	    --corner $(firstword $(subst -, ,$*)) --out build/crossings/$* > build/crossings/$*.txt

# TESTS, as CI runs them
test: unit model layout signoff pending

unit:
	tclsh trim/tests/all.tcl
	tclsh trim/tests/all.tcl -testdir $(CURDIR)/bench/tests
	$(PYTHON) -m pytest -q tests

# MODEL, the real-number model's testbench, probe and garbled parameter files
model:
	$(MAKE) -f model/Makefile

signoff: layout
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
