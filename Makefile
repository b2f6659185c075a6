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

.PHONY: all setup build rtl model synth test signoff check loop refspur-integer clean

all: setup build

# Install the pinned Python packages and check the tools that the build and the benches call
# It prints nothing when everything is in place, because make and make test run it first.
TOOLS := ngspice iverilog vvp openvaf yosys $(SIGNOFF)
MODULES := numpy scipy control matplotlib pytest

setup:
	@command -v $(PYTHON) >/dev/null 2>&1 || { echo "setup: $(PYTHON) is missing"; exit 1; }
	@$(PYTHON) -c "import importlib.metadata as md, sys; \
	  have = {d.metadata['Name'].lower(): d.version for d in md.distributions()}; \
	  pins = [line.split('==') for line in open('requirements.txt').read().split()]; \
	  sys.exit(any(have.get(name.lower()) != version for name, version in pins))" 2>/dev/null || { \
	  echo "setup: installing the Python packages pinned in requirements.txt"; \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt \
	    || { echo "setup: pip could not install requirements.txt"; exit 1; }; }
	@missing=""; \
	for tool in $(TOOLS); do command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	missing="$$missing $$($(PYTHON) -c 'import importlib.util, sys; \
	  print(" ".join("python:" + name for name in sys.argv[1:] if importlib.util.find_spec(name) is None))' $(MODULES))"; \
	[ -d "$$PDK_ROOT/sky130A" ] || missing="$$missing \$$PDK_ROOT/sky130A"; \
	missing=$$(echo $$missing); \
	if [ -n "$$missing" ]; then \
	  echo "setup: missing: $$missing"; \
	  echo "setup: README.md, Building and checking, lists what the build and the benches need"; exit 1; \
	fi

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
loop: setup build
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt

# The loop bench with its frequency step on transistors as well, at every corner side by side, each
# corner's log and run folder in runs/frequency_step/ (about 50 min of CPU a corner for that run)
.PHONY: frequency-step
frequency-step: setup build
	@mkdir -p runs/frequency_step
	@status=0; \
	for corner in tt ss_hot ff_cold; do \
	  LOOP_FREQUENCY_STEP=1 $(SIGNOFF) sim signoff/pll.toml loop --corner $$corner \
	    --out runs/frequency_step/$$corner > runs/frequency_step/$$corner.log 2>&1 & \
	done; \
	wait; \
	for corner in tt ss_hot ff_cold; do \
	  grep -E "^(loop|row) " runs/frequency_step/$$corner.log || status=1; \
	  grep -q "frequency_step_error_pct" runs/frequency_step/$$corner.log || status=1; \
	done; \
	exit $$status

# Reference spur at the integer word as well, at every corner, with each corner's log in runs/
refspur-integer: setup build
	@mkdir -p runs/refspur_integer
	@status=0; for corner in tt ss_hot ff_cold; do \
	  echo "make: refspur_integer at $$corner"; \
	  $(SIGNOFF) sim signoff/pll.toml refspur_integer --corner $$corner --out runs/refspur_integer/$$corner \
	    > runs/refspur_integer/$$corner.log 2>&1 || status=1; \
	  grep -E "^(refspur|row) " runs/refspur_integer/$$corner.log || status=1; \
	done; exit $$status

# Full fractional spur sweep at one corner, with its log and summary in runs/spur_sweep/
SPUR_CORNER ?= tt
.PHONY: spur-sweep
spur-sweep: setup build
	@mkdir -p runs/spur_sweep
	@echo "make: model_spur_sweep at $(SPUR_CORNER)"; status=0; \
	$(SIGNOFF) sim signoff/pll.toml model_spur_sweep --corner $(SPUR_CORNER) --out runs/spur_sweep/$(SPUR_CORNER) \
	  > runs/spur_sweep/$(SPUR_CORNER).log 2>&1 || status=1; \
	grep -E "^model_spur_sweep " runs/spur_sweep/$(SPUR_CORNER).log || status=1; \
	cp runs/spur_sweep/$(SPUR_CORNER)/spec/model_spur_sweep/$(SPUR_CORNER)/spur_summary.csv \
	  runs/spur_sweep/summary_$(SPUR_CORNER).csv || status=1; \
	exit $$status

# Cold start through the end of the trim, and a frequency change while running, on the system model
MODEL_CORNER ?= tt
.PHONY: coldstart word-change
coldstart: setup build
	@mkdir -p runs/coldstart
	@echo "make: model_coldstart_whole at $(MODEL_CORNER)"; status=0; \
	$(SIGNOFF) sim signoff/pll.toml model_coldstart_whole --corner $(MODEL_CORNER) \
	  --out runs/coldstart/$(MODEL_CORNER) > runs/coldstart/$(MODEL_CORNER).log 2>&1 || status=1; \
	grep -E "^model_coldstart_whole " runs/coldstart/$(MODEL_CORNER).log || status=1; \
	exit $$status

word-change: setup build
	@mkdir -p runs/word_change
	@echo "make: model_word_change at $(MODEL_CORNER)"; status=0; \
	$(SIGNOFF) sim signoff/pll.toml model_word_change --corner $(MODEL_CORNER) \
	  --out runs/word_change/$(MODEL_CORNER) > runs/word_change/$(MODEL_CORNER).log 2>&1 || status=1; \
	grep -E "^model_word_change " runs/word_change/$(MODEL_CORNER).log || status=1; \
	exit $$status

test: setup build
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
