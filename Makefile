# Fractional-N synthesizer build

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL := rtl/mash111.sv rtl/cancel.sv rtl/aux_sdm2.sv rtl/dwa.sv rtl/pll_logic.sv rtl/pll_logic_ivl.sv

.PHONY: all build rtl model test signoff check loop clean

all: build

build: rtl model

# Compile the logic for co-simulation
rtl: build/rtl/pll_logic.vvp

build/rtl/pll_logic.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pll_logic_ivl $(RTL)

# Compile the oscillator model
model: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	@mkdir -p $(dir $@)
	openvaf -o $@ $<

# Run the typical closed loop
# signoff sim exits non-zero while a row of the bench is unmet, open rows included.
loop: build
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt

test: build
	$(PYTHON) -m pytest -q tests

# Run every configuration whole
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build
