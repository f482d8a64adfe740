# jaslna: benches, product tests and sign-off
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function rf trim wake iip3

.PHONY: typical test unit signoff pending layout $(addprefix typical-,$(BENCHES))

# MAIN JOB, every bench at the typical corner
typical: $(addprefix typical-,$(BENCHES))

$(addprefix typical-,$(BENCHES)): typical-%:
	$(SIGNOFF) sim signoff/jaslna.toml $* --corner typical

# LAYOUT, every drawn leaf into build/gds (LEAF=jaslna_gain draws one)
KLAYOUT ?= klayout
LEAF ?=

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/jaslna_layout.py -rd out=build/gds -rd leaf=$(LEAF)

# TESTS, as CI runs them
test: unit signoff pending

unit:
	tclsh trim/tests/all.tcl
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
