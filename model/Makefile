# Paths are from the repository root, so run it as make -f model/Makefile
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build/model
KNOWN := tests/cases/model_params_known.txt
GARBLED := $(wildcard tests/cases/model_params_garbled_*.txt)
ABSENT := tests/cases/model_params_absent.txt

.PHONY: model

# Every case runs, and the target fails at the end if any of them failed.
model: $(BUILD)/jaslna_tb.vvp $(BUILD)/jaslna_probe.vvp
	@failed=0; \
	$(VVP) -n $(BUILD)/jaslna_tb.vvp || failed=1; \
	for lowband in 0 1; do \
	    $(VVP) -n $(BUILD)/jaslna_probe.vvp +params=$(KNOWN) +code=5 +carrier=5e9 +lowband=$$lowband \
	        || { echo "FAIL probe of $(KNOWN) at lowband=$$lowband"; failed=1; }; \
	done; \
	if [ -z "$(GARBLED)" ]; then echo "FAIL no garbled parameter files in tests/cases"; failed=1; fi; \
	if [ -e $(ABSENT) ]; then echo "FAIL $(ABSENT) exists"; failed=1; fi; \
	for file in $(GARBLED) $(ABSENT); do \
	    if [ -e $$file ]; then expect=$$(grep -m 1 '^# expect: ' $$file | sed 's/^# expect: //'); else expect="cannot open"; fi; \
	    if [ -z "$$expect" ]; then echo "FAIL $$file has no expect line"; failed=1; continue; fi; \
	    if $(VVP) -n $(BUILD)/jaslna_probe.vvp +params=$$file +code=5 +carrier=6.85e9 +lowband=0 > $(BUILD)/garbled.log 2>&1; then \
	        echo "FAIL $$file was accepted"; failed=1; continue; \
	    fi; \
	    if ! grep '^FATAL: .*jaslna: ' $(BUILD)/garbled.log | grep -qF -- "$$expect"; then \
	        echo "FAIL $$file stopped without '$$expect'"; cat $(BUILD)/garbled.log; failed=1; continue; \
	    fi; \
	    echo "PASS $$file: $$expect"; \
	done; \
	if [ $$failed -ne 0 ]; then echo "FAIL model: see the FAIL lines above"; exit 1; fi

$(BUILD)/jaslna_tb.vvp: model/jaslna.sv model/jaslna_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(BUILD)/jaslna_probe.vvp: model/jaslna.sv model/jaslna_probe.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^
