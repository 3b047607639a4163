# Pembroke-Pulse build and test targets

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

# Conversion logic
LOGIC_RTL   := rtl/pfm_logic.sv
LOGIC_BUILD := build/logic

.PHONY: logic logic-test reset-test logic-synth

logic: $(LOGIC_BUILD)/pfm_logic_cosim.vvp $(LOGIC_BUILD)/pfm_logic_cosim.spice

$(LOGIC_BUILD)/pfm_logic_cosim.vvp: rtl/pfm_logic_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pfm_logic_cosim -o $@ $^

# Write the stamp that the co-simulation include checks for
$(LOGIC_BUILD)/pfm_logic_cosim.spice: $(LOGIC_BUILD)/pfm_logic_cosim.vvp
	echo '* pfm_logic_cosim.vvp is built beside this file' > $@

$(LOGIC_BUILD)/%_tb.vvp: tests/rtl/%_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s $*_tb -o $@ $^

logic-test: $(LOGIC_BUILD)/pfm_logic_tb.vvp
	$(VVP) -n $<

reset-test: $(LOGIC_BUILD)/pfm_logic_reset_tb.vvp
	$(VVP) -n $<

# Synthesise generically and refuse any latch
logic-synth: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/pfm_logic_synth.log \
	  -p "read_slang $(LOGIC_RTL); synth -top pfm_logic; select -assert-none t:*latch* t:*LATCH* t:\$$sr t:\$$_SR_*; tee -o $(LOGIC_BUILD)/pfm_logic_stat.txt stat"
	@grep -E '^ +[0-9]+ +cells' $(LOGIC_BUILD)/pfm_logic_stat.txt

# Converter runs and sign-off
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pembroke_pulse.toml

.PHONY: setup typical unit-test test signoff plots sndr-corners crossed

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Show the converter at the typical corner in under 10 minutes: the trim search at zero input, then
# one DC level at +45 % of full scale with its duty, pulse width, rate and mean output code
typical: logic
	$(SIGNOFF) sim $(CONFIG) first_level --corner tt

unit-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Run every configuration whole, print each run's CPU time and what is still open, and fail on
# SIGNOFF FAIL or on a run whose CPU time can't be read
signoff: logic
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); start=$$(date +%s); \
	  echo "signoff: $$config"; \
	  $(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$name.log || status=1; \
	  $(PYTHON) tools/cpu_table.py build/signoff/$$name --wall $$(( $$(date +%s) - start )) || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: logic unit-test reset-test logic-test signoff

# Transistor SNDR of 2048 samples at every corner, side by side on three cores; too long for CI
sndr-corners:
	$(PYTHON) tools/sndr_corners.py

# Shortest bench of each block at the crossed corners, six side by side; writes doc/crossed_corners.md
crossed:
	$(PYTHON) tools/crossed.py

# Datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) tools/plots.py
