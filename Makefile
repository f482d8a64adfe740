SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
BENCHES := function rf trim wake iip3 overdrive model switch emitter rules
CROSSINGS := ff_cold_low ss_hot_high ss_cold_high ff_hot_low tt_hot_low_rppd
APPLICATION_CROSSINGS := slow_cold_pad_low slow_cold_pad_high slow_hot_pad_high slow_cold_lin_ends ff_cold_low_lin_ends \
    slow_cold_lin_low slow_cold_lin_high slow_cold_lin_low_half slow_cold_lin_high_half slow_cold_lin_q7 slow_cold_lin_q5 \
    slow_hot_lin_q7 slow_hot_lin_q5
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,trim rf wake,crossing-$(corner)-$(bench))) \
    $(foreach corner,$(APPLICATION_CROSSINGS),crossing-$(corner)-rf)
LEAF ?=
JOBS ?= $(shell nproc 2>/dev/null || echo 1)

.PHONY: typical typical-benches test ci-unit ci-model unit model signoff $(CONFIG_RUNS) pending layout layout-diff lef route-loads emitter-return plots datasheet-plots model-params crossings $(addprefix typical-,$(BENCHES)) $(CROSSING_RUNS)

# MAIN JOB, every bench at the typical corner, in both gain settings where it has low-band rows
# The benches are independent, so they run side by side, JOBS at a time unless make is given its own -j.
typical:
	$(MAKE) $(if $(filter -j% --jobserver%,$(MAKEFLAGS)),,-j$(JOBS)) typical-benches

typical-benches: $(addprefix typical-,$(BENCHES))

$(addprefix typical-,$(BENCHES)): typical-%: layout
	$(SIGNOFF) sim signoff/jaslna.toml $* --corner typical --out build/typical/$*

# LAYOUT, every drawn leaf and the core into build/gds (LEAF=jaslna_gain draws one)
# The kit's PCell library writes each module to TMPDIR under a fixed name and deletes it after loading,
# so every run gets a temp folder of its own to keep KLayout runs that start together apart.
layout:
	tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && \
	TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/jaslna_layout.py -rd out=build/gds -rd leaf=$(LEAF)

# LAYOUT DIFF, every layer of every cell XORed against the drawing of REF (make layout-diff REF=commit)
layout-diff: layout
	@test -n "$(REF)" || { echo "layout-diff: give the reference as REF=commit"; exit 1; }
	$(PYTHON) layout/layout_diff.py --ref $(REF) build/gds

# LEF abstract of the core, written from its GDS
lef: layout
	$(PYTHON) layout/write_lef.py build/gds/jaslna_core.gds build/lef/jaslna_core.lef

# ROUTE LOADS for the model bench's block runs, from the core's extraction (committed)
route-loads: layout
	$(SIGNOFF) extract signoff/jaslna.toml
	$(PYTHON) layout/route_loads.py --run "signoff extract signoff/jaslna.toml at commit $$(git rev-parse --short HEAD)"

# EMITTER RETURN, the shift that 50 pH in Q1's emitter return gives on the schematic at typical
emitter-return:
	$(SIGNOFF) sim signoff/jaslna.toml emitter --corner typical --schematic --out build/emitter

# PLOTS of the drawn leaves and the core for doc/
plots: layout
	for cell in gain dac bias decap load buffer sleep supply core; do \
	    $(PYTHON) layout/plot_layout.py build/gds/jaslna_$$cell.gds doc/layout_$$cell.png || exit 1; \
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

# TESTS, as CI runs them: the unit tests and the model's testbench run beside the signoff
# configurations
test: layout lef
	@$(call logged,ci-unit ci-model $(CONFIG_RUNS)); \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

ci-unit:
	$(MAKE) unit > build/ci/unit.log 2>&1

ci-model:
	$(MAKE) model > build/ci/model.log 2>&1

unit:
	tclsh trim/tests/all.tcl
	tclsh trim/tests/all.tcl -testdir $(CURDIR)/bench/tests
	$(PYTHON) -m pytest -q tests

# MODEL, the real-number model's testbench, probe and garbled parameter files
model:
	$(MAKE) -f model/Makefile

# SIGNOFF, every configuration side by side
signoff: layout lef
	@$(call logged,$(CONFIG_RUNS)); exit $$status

# Runs the given targets, JOBS at a time, each into build/ci/NAME.log (signoff-NAME and ci-NAME
# write NAME.log), and prints every log whole once all have ended; status is 1 if any failed.
define logged
mkdir -p build/ci && rm -f build/ci/*.log; \
status=0; \
$(MAKE) -k $(if $(filter -j% --jobserver%,$(MAKEFLAGS)),,-j$(JOBS)) $(1) > /dev/null 2>&1 || status=1; \
for log in $(patsubst ci-%,%,$(patsubst signoff-%,%,$(1))); do \
    echo "== $$log"; \
    cat build/ci/$$log.log || status=1; \
done
endef

$(CONFIG_RUNS): signoff-%:
	$(SIGNOFF) run signoff/$*.toml > build/ci/$*.log 2>&1

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
