# Paths are from the repository root, so run it as make -f model/Makefile
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build/model
GARBLED := $(wildcard tests/cases/model_params_garbled_*.txt)
ABSENT := tests/cases/model_params_absent.txt

.PHONY: model

model: $(BUILD)/jaslna_tb.vvp $(BUILD)/jaslna_probe.vvp
	$(VVP) -n $(BUILD)/jaslna_tb.vvp
	$(VVP) -n $(BUILD)/jaslna_probe.vvp +params=tests/cases/model_params_known.txt +code=5 +carrier=5e9
	@test -n "$(GARBLED)" || { echo "FAIL no garbled parameter files in tests/cases"; exit 1; }
	@test ! -e $(ABSENT) || { echo "FAIL $(ABSENT) exists"; exit 1; }
	@for file in $(GARBLED) $(ABSENT); do \
	    if [ -e $$file ]; then expect=$$(grep -m 1 '^# expect: ' $$file | sed 's/^# expect: //'); else expect="cannot open"; fi; \
	    if [ -z "$$expect" ]; then echo "FAIL $$file has no expect line"; exit 1; fi; \
	    if $(VVP) -n $(BUILD)/jaslna_probe.vvp +params=$$file +code=5 +carrier=6.85e9 > $(BUILD)/garbled.log 2>&1; then \
	        echo "FAIL $$file was accepted"; exit 1; \
	    fi; \
	    if ! grep '^FATAL: .*jaslna: ' $(BUILD)/garbled.log | grep -qF -- "$$expect"; then \
	        echo "FAIL $$file stopped without '$$expect'"; cat $(BUILD)/garbled.log; exit 1; \
	    fi; \
	    echo "PASS $$file: $$expect"; \
	done

$(BUILD)/jaslna_tb.vvp: model/jaslna.sv model/jaslna_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(BUILD)/jaslna_probe.vvp: model/jaslna.sv model/jaslna_probe.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^
