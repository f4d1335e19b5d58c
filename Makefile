# Oxwake build, tests and sign-off

PYTHON ?= python3
BUILD  := build
RTL    := rtl/oxwake_clock_gate.sv rtl/oxwake_fsm.sv
IVERILOG := iverilog -g2012
CORNER ?= tt

MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))

EXTRACTED := $(BUILD)/extracted/oxwake_capbank.spice $(BUILD)/extracted/oxwake_detector.spice \
  $(BUILD)/extracted/oxwake_bias.spice

.PHONY: all deps rtl flow layout extract balun plots datasheet-plots fsm-bench test main signoff constants clean

all: rtl flow layout extract balun

# FSM through the stock OpenROAD flow on sky130hd, into build/flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(abspath $(BUILD)/flow)
FLOW_FINAL := $(FLOW_WORK)/results/sky130hd/oxwake_fsm/base/6_final.odb

flow: $(FLOW_WORK)/finished

# The stamp is written last, so a run that fails after 6_final.odb is started again from scratch.
# The stock flow's own Makefile runs its stages one at a time: under make -j4 it stopped on a
# missing rule for 2_1_floorplan.sdc, so its sub-make is held to -j1 while the layouts, the
# extraction and the balun search run beside it.
$(FLOW_WORK)/finished: flow/config.mk flow/oxwake.sdc flow/post_cts.tcl flow/oxwake_clock_gate.v rtl/oxwake_fsm.sv
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(MAKE) -j1 -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(FLOW_WORK) finish
	@test -s $(FLOW_FINAL) || { echo "no $(FLOW_FINAL) written"; exit 1; }
	@touch $@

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

# Datasheet curves from the benches of the last signoff run of signoff/oxwake.toml
datasheet-plots: deps
	$(PYTHON) doc/plot_datasheet.py --run $(BUILD)/signoff/oxwake/spec

fsm-bench:
	@mkdir -p $(BUILD)/fsm
	@$(IVERILOG) -o $(BUILD)/fsm/fsm_tb.vvp $(RTL) benches/fsm_tb.sv
	@$(IVERILOG) -o $(BUILD)/fsm/fsm_reset_tb.vvp $(RTL) benches/fsm_reset_tb.sv
	@$(IVERILOG) -o $(BUILD)/fsm/fsm_model_tb.vvp $(RTL) model/oxwake_chain.sv benches/fsm_model_tb.sv
	@vvp -n $(BUILD)/fsm/fsm_tb.vvp
	@vvp -n $(BUILD)/fsm/fsm_reset_tb.vvp
	@vvp -n $(BUILD)/fsm/fsm_model_tb.vvp +params=tests/cases/model_blocks.txt

test: deps rtl
	$(PYTHON) -m pytest -q tests

# Calibration and the 8-bit pattern at one corner, on transistors
main: deps rtl extract
	$(PYTHON) -m oxwake.pattern --corner $(CORNER)

# Pilot level and threshold, fixed once at ss_cold
constants: deps
	$(PYTHON) -m oxwake.calibrate --fix-constants

# Seeded calibrations at every corner and coil scale, and bit errors counted at the nominal coil,
# in the model, printed and written to build/model_sweeps/summary.txt
.PHONY: model-sweeps
model-sweeps: deps rtl extract
	$(PYTHON) -m oxwake.model --sweeps

# Strong packet at ff_hot at reltol 1e-4 on the extracted core against the chain model, outside
# signoff, for many hours: printed and written to build/strong_packet/ff_hot/summary.txt
.PHONY: strong-packet
strong-packet: deps rtl extract
	$(PYTHON) -m oxwake.strong_packet --corner ff_hot

# Final step counted for COUNT_CLOCKS clocks after done, its clocked listening level against the
# clock-stopped one, outside signoff: printed and written to build/listen_clocked/CORNER/summary.txt
COUNT_CLOCKS ?= 4000
EARLY_CLOCKS ?= 1000
METHOD ?= bench

.PHONY: listen-clocked
listen-clocked: deps rtl extract
	$(PYTHON) -m oxwake.listen_clocked --corner $(CORNER) --count-clocks $(COUNT_CLOCKS) \
	  --early-clocks $(EARLY_CLOCKS) --method $(METHOD)

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
