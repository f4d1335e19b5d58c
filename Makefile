# Oxwake build, tests and sign-off

PYTHON ?= python3
BUILD  := build
RTL    := rtl/oxwake_clock_gate.sv rtl/oxwake_fsm.sv
IVERILOG := iverilog -g2012
CORNER ?= tt

MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))

EXTRACTED := $(BUILD)/extracted/oxwake_capbank.spice $(BUILD)/extracted/oxwake_detector.spice

.PHONY: all deps rtl layout extract balun plots fsm-bench test main signoff constants clean

all: rtl layout extract balun

# Drawn core, one Magic script a block, each writing build/layout/NAME.gds
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< </dev/null > $(BUILD)/layout/$*.log 2>&1 || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$<: no $@ written"; exit 1; }

deps:
	@$(PYTHON) -c "import numpy, scipy, skrf, matplotlib, pytest, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet -r requirements.txt

# Logic for co-simulation and the benches
rtl: $(BUILD)/fsm/oxwake_fsm.vvp

$(BUILD)/fsm/oxwake_fsm.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s oxwake_fsm -o $@ $(RTL)

# Extracted core, for the balun search and the benches run outside signoff
extract: $(EXTRACTED)

$(BUILD)/extracted/oxwake_%.spice: $(BUILD)/layout/oxwake_%.gds signoff/%.toml spice/oxwake_%.spice
	signoff extract signoff/$*.toml oxwake_$*
	@test -s $@ || { echo "no $@ written"; exit 1; }

# Balun search on the extracted core, written beside the committed copy for comparison
balun: deps $(EXTRACTED)
	$(PYTHON) -m oxwake.search --output $(BUILD)/balun/oxwake_balun.spice

# Layout pictures for the documents
plots: deps layout
	$(PYTHON) doc/plot_layouts.py

fsm-bench:
	@mkdir -p $(BUILD)/fsm
	@$(IVERILOG) -o $(BUILD)/fsm/fsm_tb.vvp $(RTL) benches/fsm_tb.sv
	@$(IVERILOG) -o $(BUILD)/fsm/fsm_reset_tb.vvp $(RTL) benches/fsm_reset_tb.sv
	@vvp -n $(BUILD)/fsm/fsm_tb.vvp
	@vvp -n $(BUILD)/fsm/fsm_reset_tb.vvp

test: deps rtl
	$(PYTHON) -m pytest -q tests

# Calibration and the 8-bit pattern at one corner, on transistors
main: deps rtl extract
	$(PYTHON) -m oxwake.pattern --corner $(CORNER)

# Pilot level and threshold, fixed once at ss_cold
constants: deps
	$(PYTHON) -m oxwake.calibrate --fix-constants

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
