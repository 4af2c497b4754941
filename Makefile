CORNER ?= tt
VDD ?= 5.0
TEMP ?= 27
PASSIVE ?= typ
VDD_DIG ?= 1.8
AMP ?= 1.0
SAMPLES ?= 10
FREQ ?= 10k
PYTHON ?= python3

CELLS = lofilter_opamp lofilter_rcore lofilter_tune lofilter_vcp lofilter_bias lofilter_vcm \
        lofilter_gate_switch lofilter_level_shifter
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS = $(CELLS:%=build/netlist/%.spice)
RUN = $(PYTHON) benches/run.py --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --passive $(PASSIVE) --vdd-dig $(VDD_DIG)

.PHONY: check schematics all netlist ctrl ac mismatch_split thd noise opamp_pm tune_pm startup function test signoff layout lvs pex model-check clean

all: netlist ctrl

netlist: $(NETLISTS)

# the tuning OTA is netlisted inside lofilter_tune, so that its mismatch can be switched on its own
build/netlist/lofilter_tune.spice: cells/lofilter_tune_ota.sch cells/lofilter_tune_ota.sym

# the resistor array is the one typed-out schematic; its script is committed beside it
schematics:
	$(PYTHON) cells/lofilter_rcore.py

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	    -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { echo "netlist of $* failed, see build/netlist/$*.log"; exit 1; }

ctrl: build/ctrl.vvp

build/ctrl.vvp: rtl/lofilter_ctrl.sv benches/function_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ benches/function_ctrl.sv rtl/lofilter_ctrl.sv

ac: netlist
	$(RUN) ac

# the ac bench with mismatch in one block at a time (arrays and replica, I_t mirror and servo, OTA,
# V_cn driver and V_cp stage), seeds 1 to SAMPLES: each of those subckts is given its own
# mismatch_factor parameter, which shadows the kit's global one for every device below it
mismatch_split: netlist
	$(PYTHON) -m meas.mismatch_split --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --passive $(PASSIVE) \
	    --vdd-dig $(VDD_DIG) --samples $(SAMPLES)

thd: netlist
	$(RUN) thd --param amp_vpp=$(AMP) --param tone_hz=$(FREQ)

noise opamp_pm tune_pm startup: netlist
	$(RUN) $@

function: netlist ctrl
	$(RUN) function

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist ctrl
	signoff run signoff/lofilter.toml

layout lvs pex:
	@echo "make $@: the drawn core is not built yet (pending row lofilter_rcore_layout)"; exit 1

model-check:
	@echo "make model-check: the Verilog-A model is not built yet (pending rows lofilter_model and lofilter:spec:model_agreement)"; exit 1

clean:
	rm -rf build

# the pending list is printed whole ahead of the sign-off, whose last line stays last
check: test netlist ctrl
	@echo "pending (signoff/pending): every row missed or not built yet, with its reason"
	@cat signoff/pending
	signoff run signoff/lofilter.toml
