# Fractional-N synthesizer build

PYTHON ?= python3
SIGNOFF ?= signoff
# Signoff jobs
# signoff splits -j evenly among the planted faults, and the spe, loop, refspur and model
# benches run two ngspice processes a job, so half again as many jobs as cores keeps every
# core busy in both phases of a run.
JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

DATAPATH_RTL := rtl/mash111.sv rtl/cancel.sv rtl/aux_sdm2.sv rtl/dwa.sv rtl/datapath.sv
LOGIC_RTL := rtl/regs.sv rtl/word_sync.sv rtl/band_search.sv rtl/lock_detect.sv rtl/standby.sv rtl/trim.sv \
             $(DATAPATH_RTL) rtl/pll_logic.sv

.PHONY: all build rtl model synth test signoff check loop refspur-integer clean

all: build

build: rtl model

# Compile the datapath and the whole logic for co-simulation
rtl: build/rtl/pll_datapath.vvp build/rtl/pll_logic.vvp

build/rtl/pll_datapath.vvp: $(DATAPATH_RTL) rtl/pll_datapath.sv rtl/pll_logic_ivl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pll_logic_ivl $^

build/rtl/pll_logic.vvp: $(LOGIC_RTL) rtl/pll_logic_shell.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pll_logic_shell $^

# Synthesise the whole logic to generic cells
synth: build/rtl/synth.log

build/rtl/synth.log: $(LOGIC_RTL)
	@mkdir -p $(dir $@)
	yosys -l $@ -q -p "read_slang $^; synth -top pll_logic; stat"

# Compile the oscillator model
model: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	@mkdir -p $(dir $@)
	openvaf -o $@ $<

# Run the typical closed loop
# signoff sim exits non-zero while a row of the bench is unmet, open rows included.
loop: build
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt

# Reference spur at the integer word as well, at every corner, with each corner's log in runs/
refspur-integer: build
	@mkdir -p runs/refspur_integer
	@status=0; for corner in tt ss_hot ff_cold; do \
	  echo "make: refspur_integer at $$corner"; \
	  $(SIGNOFF) sim signoff/pll.toml refspur_integer --corner $$corner --out runs/refspur_integer/$$corner \
	    > runs/refspur_integer/$$corner.log 2>&1 || status=1; \
	  grep -E "^(refspur|row) " runs/refspur_integer/$$corner.log || status=1; \
	done; exit $$status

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
