# jaslna: benches, product tests and sign-off
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function rf trim wake iip3

.PHONY: typical test unit signoff pending $(addprefix typical-,$(BENCHES))

# MAIN JOB, every bench at the typical corner
typical: $(addprefix typical-,$(BENCHES))

$(addprefix typical-,$(BENCHES)): typical-%:
	$(SIGNOFF) sim signoff/jaslna.toml $* --corner typical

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
