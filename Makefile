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
        lofilter_gate_switch lofilter_level_shifter lofilter_flag_bias lofilter_vt_ref \
        lofilter_ceiling_ref lofilter_room_ref lofilter_window lofilter_comp_n lofilter_comp_p lofilter_comp_win lofilter_flag_or lofilter_level_down
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS = $(CELLS:%=build/netlist/%.spice)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS = build/gds/lofilter_rcore.gds
EXTRACTED = build/extracted/lofilter_rcore.spice
RUN = $(PYTHON) benches/run.py --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --passive $(PASSIVE) --vdd-dig $(VDD_DIG)

.PHONY: check schematics all netlist ctrl ac mismatch_split thd noise opamp_pm tune_pm startup enable function function-late function-ramp flags crossings window range logic flow test signoff layout lvs pex model-check clean

all: netlist ctrl

STATIC_BENCHES = ac thd thd_cooled noise opamp_pm tune_pm
SEEDS = $(foreach bench,$(STATIC_BENCHES),build/seed/$(bench)_nodesets.spice build/seed/$(bench)_range.spice build/seed/$(bench)_again.spice build/seed/$(bench)_cooled.spice)

DEVICES = build/seed/core_devices.spice

netlist: $(NETLISTS) $(SEEDS) $(DEVICES)

# the device of each array finger in the core as simulated, for the benches that read a finger's g_ds
$(DEVICES): $(NETLISTS) $(EXTRACTED) benches/core_devices.py benches/run.py signoff/lofilter.toml
	$(PYTHON) benches/core_devices.py

# each static bench's nodeset on every node and its start-up, listed from the assembled deck (see benches/seed_nodes.py)
$(SEEDS) &: $(NETLISTS) $(EXTRACTED) $(STATIC_BENCHES:%=benches/%.sp) benches/fixture.spice benches/start_range.spice \
        benches/start_again.spice benches/start_cooled.spice $(wildcard spice/*.spice) benches/seed_nodes.py benches/run.py benches/header.py
	$(PYTHON) benches/seed_nodes.py $(STATIC_BENCHES)

# the tuning OTA is netlisted inside lofilter_tune, so that its mismatch can be switched on its own
build/netlist/lofilter_tune.spice: cells/lofilter_tune_ota.sch cells/lofilter_tune_ota.sym

# the resistor array is the one typed-out schematic; its script is committed beside it
schematics:
	$(PYTHON) cells/lofilter_rcore.py

# a cell's netlist takes its children from their symbols, so every symbol is a prerequisite
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	    -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { echo "netlist of $* failed, see build/netlist/$*.log"; exit 1; }
	@! grep -q -i missing $@ || { echo "netlist of $* has a missing symbol, see $@"; rm -f $@; exit 1; }

ctrl: build/ctrl.so build/range_ctrl.so

# d_cosim takes lofilter_ctrl through verilator, because an icarus instance does not survive the
# reset between the runs of one deck; vlnggen names its library after a .v file, so it is renamed
build/ctrl.so: benches/function_ctrl.sv rtl/lofilter_ctrl.sv
build/range_ctrl.so: benches/range_ctrl.sv rtl/lofilter_ctrl.sv
build/ctrl.so build/range_ctrl.so:
	@rm -rf build/vlnggen-$(basename $(@F)) && mkdir -p build/vlnggen-$(basename $(@F))
	cd build/vlnggen-$(basename $(@F)) && ngspice vlnggen $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	@test -s build/vlnggen-$(basename $(@F))/.so || { echo "verilator build of $(@F) failed, see build/vlnggen-$(basename $(@F))/vlnggen.log"; exit 1; }
	mv build/vlnggen-$(basename $(@F))/.so $@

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

# outside the limits file: comparator trip points and bias-good over a supply ramp, the tuning loop's
# lowest supply at slow, and the spread of the trips over FLAG_SAMPLES mismatch seeds at each corner
FLAG_SAMPLES ?= 40

flags: netlist
	$(RUN) flags
	$(PYTHON) benches/run.py flags_tune --process ss --vdd 4.5 --temp 105 --passive low --vdd-dig 1.62
	$(PYTHON) -m meas.flags_spread --samples $(FLAG_SAMPLES)

function: netlist ctrl
	$(RUN) function

# a normal enable at k = 2 through the logic, from the disabled state
enable: netlist ctrl
	$(RUN) enable

# the range bench pushes the logic one range wider and back at ss and fs, 4.5 V and -40 C
range: netlist ctrl
	$(PYTHON) benches/run.py range --process ss --vdd 4.5 --temp -40 --passive high --vdd-dig 1.62
	$(PYTHON) benches/run.py range --process fs --vdd 4.5 --temp -40 --passive high --vdd-dig 1.62

# vdd arrives 100 us after vdd_dig, clk and en and ramps over 100 us
function-late: netlist ctrl
	$(RUN) function --param vdd_delay=100u --param vdd_ramp=100u --param change=470u

# vdd ramps over 1 ms from zero with en already high, at tt and at sf, 5.5 V, -40 C, high poly; the
# setting changes after the second search that follows bias-good by 1024 clocks
RAMP = --param vdd_ramp=1000u --param change=2050u

function-ramp: netlist ctrl
	$(PYTHON) benches/run.py function --process tt --vdd 5.0 --temp 27 --passive typ --vdd-dig 1.8 $(RAMP)
	$(PYTHON) benches/run.py function --process sf --vdd 5.5 --temp -40 --passive high --vdd-dig 1.8 $(RAMP)

# tracking, thd and start-up of a fresh enable at every crossing of 4.5 and 5.5 V, -40 and 105 C, tt,
# ss and ff, and low and high poly and MIM, at sf and fs at -40 C with high poly, and with each passive
# corner against typical devices, in the range that the logic reaches at each
crossings: netlist
	$(PYTHON) benches/crossings.py

# process, supply, temperature and passive corner of each window run
WINDOW_CORNERS = "tt 5.0 27 typ" "ss 4.5 105 low" "ff 5.5 -40 high" \
                 "ff 4.5 -40 high" "ss 4.5 -40 high" "sf 4.5 -40 high" "fs 4.5 -40 high" \
                 "ff 4.5 -40 low" "ss 4.5 -40 low" "sf 4.5 -40 low" "fs 4.5 -40 low" \
                 "sf 5.5 -40 high" "fs 5.5 -40 high" "ff 4.5 105 low" \
                 "tt 4.5 105 high" "ss 4.5 105 high" "ff 4.5 105 high" \
                 "ff 4.5 27 low" "ss 4.5 27 low" "ff 5.5 105 low" "ss 5.5 105 low"

window: netlist
	@rm -rf build/runs/window-*
	@for corner in $(WINDOW_CORNERS); do \
	  set -- $$corner; \
	  $(PYTHON) benches/run.py --deck benches/window.sp --process $$1 --vdd $$2 --temp $$3 --passive $$4 > /dev/null || exit 1; \
	done
	$(PYTHON) -m meas.window $$(ls -d build/runs/window-*)

# the self-checking bench of lofilter_ctrl against its model, and the reset test, in icarus
logic:
	$(PYTHON) -m meas.logic_bench

# the stock OpenROAD flow on lofilter_ctrl, from a clean build/flow/; NUM_CORES=N limits its threads
flow:
	$(PYTHON) flow/run.py

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist ctrl
	signoff run signoff/lofilter_rcore.toml
	signoff run signoff/lofilter_crossings.toml
	signoff run signoff/lofilter.toml

# the drawn core; magic's "problems occurred" is a contact or layer it could not write to gds
layout: $(GDS)

$(GDS): layout/lofilter_rcore.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lofilter_rcore.tcl < /dev/null > build/gds/lofilter_rcore.log 2>&1
	@! grep -q -i -E '^error|problems occurred|not found|invalid' build/gds/lofilter_rcore.log || { echo "layout: magic reported an error, see build/gds/lofilter_rcore.log"; rm -f $@; exit 1; }
	@grep -q '^lofilter_rcore: ' build/gds/lofilter_rcore.log && test -s $@ || { echo "layout: no gds written, see build/gds/lofilter_rcore.log"; rm -f $@; exit 1; }
	@grep '^lofilter_rcore: ' build/gds/lofilter_rcore.log

lvs: $(GDS) build/netlist/lofilter_rcore.spice
	signoff run signoff/lofilter_rcore.toml --only drc,lvs

pex: $(EXTRACTED)

$(EXTRACTED): $(GDS) build/netlist/lofilter_rcore.spice
	signoff extract signoff/lofilter_rcore.toml lofilter_rcore

model-check:
	@echo "make model-check: the Verilog-A model is not built yet (pending rows lofilter_model and lofilter:spec:model_agreement)"; exit 1

clean:
	rm -rf build

# the pending list is printed whole ahead of the three sign-offs, the drawn core's and the crossings'
# first, so that the whole filter's verdict stays the last line; a failed one does not stop the next
check: test netlist ctrl
	@echo "pending (signoff/pending): every row missed or not built yet, with its reason"
	@cat signoff/pending
	@status=0; start=$$(date +%s); \
	signoff run signoff/lofilter_rcore.toml || status=1; \
	echo "lofilter_rcore sign-off: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	signoff run signoff/lofilter_crossings.toml || status=1; \
	echo "lofilter_crossings sign-off: $$(( $$(date +%s) - start )) s"; \
	signoff run signoff/lofilter.toml || status=1; \
	exit $$status
