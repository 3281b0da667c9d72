PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib
export TMPDIR := /tmp
PYTHON_EXE ?= python3

CELLS := comparator offset_trim power_array clock_buffer

.PHONY: all netlists controller layout merged logic flow test startup gatelevel crossings trim-temperature droop plots \
  rules rules-blocks clean

all: netlists controller layout merged

# LEAF NETLISTS
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@

# LAYOUT
# One Magic script a drawn block, run from the project root; each writes its GDS
# into build/layout.
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# MERGED NETLISTS
# The loop benches simulate the drawn blocks from their extracted netlists with
# the parallel fingers of each device merged into one instance, which halves
# the cost of a period and leaves every capacitance in place.
merged: $(LAYOUTS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds flow/merge_fingers.py signoff/%.toml
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	python3 flow/merge_fingers.py build/extracted/$*.spice $@

doc/%_layout.png: build/layout/%.gds flow/layout_png.py
	$(PYTHON_EXE) flow/layout_png.py $< $@

# CONTROLLER
CTRL := build/ctrl
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
STDCELL_TYP := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
LOGIC_BENCH := tb/ring_controller_tb.sv tb/ring_reference.sv
CELL_MODELS := $(addprefix tb/,sg13g2_slgcp_1.v sg13g2_dlygate4sd3_1.v sg13g2_buf_1.v \
  sg13g2_buf_4.v sg13g2_buf_8.v sg13g2_buf_16.v sg13g2_dfrbp_1.v sg13g2_dfrbp_2.v sg13g2_dfrbpq_2.v sg13g2_mux2_1.v sg13g2_o21ai_1.v sg13g2_nand2_2.v)

.PHONY: logic_gates
.SECONDARY:

LIBERTY_typ := typ_1p20V_25C
LIBERTY_slow := slow_1p08V_125C
LIBERTY_fast := fast_1p32V_m40C
COSIM_CORNERS := typ slow fast

controller: $(CTRL)/ring_controller.v $(CTRL)/ctrl_gates.spice \
  $(COSIM_CORNERS:%=$(CTRL)/dldo_ctrl_cosim_%.vvp) $(COSIM_CORNERS:%=$(CTRL)/cosim_%.sdf) \
  $(CTRL)/logic_rtl.vvp $(CTRL)/logic_gates.vvp $(CTRL)/ring_controller.sdf \
  $(CTRL)/sta_slow.txt $(CTRL)/sta_fast.txt

logic: $(CTRL)/logic_rtl.vvp
	vvp -n $<

# The stock OpenROAD flow from the RTL, then the routed netlist in OpenSTA at
# the slow and fast Liberty corners.
flow:
	flow/ctrl_flow.sh

# The zero-delay kit models would put the delayed state clock on the CKD
# edge itself, so the gate-level run takes typical delays from SDF.
logic_gates: $(CTRL)/logic_gates.vvp $(CTRL)/ring_controller.sdf
	vvp -n $< > $(CTRL)/logic_gates.log 2>&1
	grep -E '^(failures|unknown_outputs) = ' $(CTRL)/logic_gates.log

$(CTRL)/logic_rtl.vvp: $(LOGIC_BENCH) rtl/ring_controller.sv $(CELL_MODELS)
	@mkdir -p $(CTRL)
	iverilog -g2012 -o $@ $^

$(CTRL)/logic_gates.vvp: $(LOGIC_BENCH) tb/gate_timing.sv $(CTRL)/ring_controller.v
	iverilog -g2012 -gspecify -ginterconnect -o $@ $^ $(STDCELL_VERILOG) 2> $(CTRL)/logic_gates_compile.log \
	  || { cat $(CTRL)/logic_gates_compile.log; exit 1; }

# The co-simulation view is the gate-level netlist with the delays of one
# Liberty corner; the loop benches pick the corner by their supply.
$(CTRL)/dldo_ctrl_cosim_%.vvp: tb/dldo_ctrl_cosim.sv $(CTRL)/ring_controller.v $(CTRL)/cosim_%.sdf
	iverilog -g2012 -gspecify -ginterconnect -DCTRL_SDF='"$(CURDIR)/$(CTRL)/cosim_$*.sdf"' -o $@ \
	  tb/dldo_ctrl_cosim.sv $(CTRL)/ring_controller.v $(STDCELL_VERILOG) 2> $(CTRL)/cosim_$*_compile.log \
	  || { cat $(CTRL)/cosim_$*_compile.log; exit 1; }

$(CTRL)/ring_controller_mapped.v: rtl/ring_controller.sv flow/ctrl_synth.tcl
	@mkdir -p $(CTRL)
	yosys -q -l $(CTRL)/synth.log -c flow/ctrl_synth.tcl

$(CTRL)/ring_controller.v: $(CTRL)/ring_controller_mapped.v flow/ctrl_repair.tcl flow/ctrl.sdc
	openroad -no_init -exit flow/ctrl_repair.tcl > $(CTRL)/repair.log 2>&1 \
	  || { tail -20 $(CTRL)/repair.log; exit 1; }

$(CTRL)/ring_controller_%.sdf: $(CTRL)/ring_controller.v flow/ctrl_sdf.tcl flow/ctrl.sdc
	CTRL_CORNER=$(LIBERTY_$*) CTRL_SDF=$(CTRL)/sdf_$*_raw.sdf sta -no_init -exit flow/ctrl_sdf.tcl \
	  > $(CTRL)/sdf_$*.log 2>&1 || { cat $(CTRL)/sdf_$*.log; exit 1; }
	grep -v -E '^ \((VOLTAGE|TEMPERATURE) ' $(CTRL)/sdf_$*_raw.sdf > $@

# d_cosim delays every output of the view by its own delay, so the view's SDF
# takes that much off the paths into those outputs, down to zero at most, and
# the view reaches the last gates when the netlist would.
$(CTRL)/cosim_%.sdf: $(CTRL)/ring_controller_%.sdf flow/cosim_sdf.py spice/ctrl_cosim.spice
	python3 flow/cosim_sdf.py spice/ctrl_cosim.spice $< $@ > $(CTRL)/cosim_$*_sdf.log \
	  || { cat $(CTRL)/cosim_$*_sdf.log; exit 1; }

$(CTRL)/ring_controller.sdf: $(CTRL)/ring_controller_typ.sdf
	cp $< $@

$(CTRL)/ring_controller.json: $(CTRL)/ring_controller.v
	yosys -q -p 'read_liberty -lib $(STDCELL_TYP); read_verilog $<; hierarchy -check -top ring_controller; write_json $@'

$(CTRL)/ctrl_gates.spice: $(CTRL)/ring_controller.json flow/ctrl_spice.py
	python3 flow/ctrl_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

$(CTRL)/sta_%.txt: $(CTRL)/ring_controller.v flow/ctrl_sta.tcl flow/ctrl.sdc
	CTRL_CORNER=$(LIBERTY_$*) sta -no_init -exit flow/ctrl_sta.tcl > $@ 2>&1 || { cat $@; exit 1; }

# MAIN JOB AND TESTS
RUNS := build/signoff

STARTUP_RUN := $(RUNS)/dldo.sim.startup/spec/startup/tt
DROOP_RUN := $(RUNS)/dldo.sim.droop/spec/droop/tt
PLOT_STARTUP := python3 -m suturerail.plot startup $(STARTUP_RUN) doc/startup_tt.png \
  --title "Start-up at 3 mA, tt, drawn blocks extracted"
PLOT_DROOP := python3 -m suturerail.plot droop $(DROOP_RUN) doc/droop_tt.png \
  --title "Load step from 2 to 4 mA, tt, drawn blocks extracted"
MODEL_RUNS := $(RUNS)/dldo/spec/model
PLOT_RIPPLE := python3 -m suturerail.plot ripple_load $(MODEL_RUNS) doc/ripple_load.png \
  --title "Steady ripple against load, loop model; circles: transistor runs at 3 mA"

startup: all
	signoff sim signoff/dldo.toml startup --corner tt
	$(PLOT_STARTUP)

droop: all
	signoff sim signoff/dldo.toml droop --corner tt
	$(PLOT_DROOP)

# PLOTS
# Redrawn from the run folders that make startup and make droop leave, and from
# the model bench's folders of a whole signoff run.
plots:
	$(PLOT_STARTUP)
	$(PLOT_DROOP)
	$(PLOT_RIPPLE)

test: all
	python3 -m pytest -q tests
	$(MAKE) -s logic

# RUNS OUTSIDE CI
# The gate-level controller on transistors in the whole circuit, at the corner
# of the slow Liberty view's temperature.
gatelevel: all
	signoff sim signoff/dldo.toml gatelevel --corner ss_hot

# Each block's shortest bench and the no-load case at the fast process, 125 C,
# at both ends of the supply; the processes against the other extreme of the
# passives; the load about the ff_cold limit of the limit-cycle mode; and the
# VIN sine started a quarter, a half and three quarters of a clock period later.
BLOCK_BENCHES := array clock_buffer comparator
crossings: all
	signoff sim signoff/dldo.toml $(BLOCK_BENCHES) --corner ff_cold --at temp=125 \
	  --at vdd=1.32,1.1 -j 3 --out build/crossings/ff_hot
	signoff sim signoff/dldo.toml iq --corner ff_cold --at temp=125 --at vdd=1.32,1.1 -j 2 \
	  --out build/crossings/ff_hot_noload
	signoff sim signoff/dldo.toml startup --corner ff_cold --at temp=125 --at vdd=1.32,1.1 -j 2 \
	  --out build/crossings/ff_hot_loop
	signoff sim signoff/crossings/passives.toml $(BLOCK_BENCHES) startup --corner ss_cold_bcs,ff_cold_wcs \
	  -j 6 --out build/crossings/passives
	signoff sim signoff/dldo.toml startup --corner ff_cold --at iload=2.5m,2.75m,3.25m,3.5m -j 4 \
	  --out build/crossings/ff_cold_load
	signoff sim signoff/dldo.toml vin_noise --corner ff_cold --at vin_shift=2.5n,5n,7.5n -j 3 \
	  --out build/crossings/ff_cold_sine

# The product is trimmed once, at 25 C and the typical supply. The search keeps a
# code for each mismatch sample, and the same samples (a sample's seed is its
# number) are then run at that code from -40 C to 125 C. The held-code runs print
# no figures of the offset rows, so they run under a configuration of their own.
TRIM_RUNS := build/trim_temperature
TRIM_SAMPLES := 20
trim-temperature: all
	signoff sim signoff/dldo.toml offset --corner tt --samples $(TRIM_SAMPLES) -j 2 --out $(TRIM_RUNS)/search
	python3 -m suturerail.trim_temperature codes $(TRIM_RUNS) --samples $(TRIM_SAMPLES)
	signoff sim signoff/crossings/trim_temperature.toml offset_held --samples $(TRIM_SAMPLES) -j 2 \
	  --out $(TRIM_RUNS)/held
	python3 -m suturerail.trim_temperature summary $(TRIM_RUNS) --samples $(TRIM_SAMPLES)

# TRANSIENT RULES
# Every candidate rule on the loop model, at the block parameters that a whole
# signoff run leaves for the four corners and at the far end of the VIN range.
# The far block runs are the model bench at that supply, about 5 CPU minutes
# each, so they run once by rules-blocks and stay in build/rules.
RULES_NEAR ?= $(MODEL_RUNS)
RULES_FAR ?= build/rules
RULES_AT := tt_110:tt:1.1 tt_132:tt:1.32 ss_cold_132:ss_cold:1.32 ss_hot_132:ss_hot:1.32 ff_cold_110:ff_cold:1.1

rules-blocks: all
	@mkdir -p $(RULES_FAR)
	@for point in $(RULES_AT); do \
	  set -- $$(echo $$point | tr : ' '); \
	  signoff sim signoff/dldo.toml model --corner $$2 --at vdd=$$3 --out $(RULES_FAR)/runs/$$1 \
	    > $(RULES_FAR)/$$1.log 2>&1 || { tail -5 $(RULES_FAR)/$$1.log; exit 1; }; \
	  mkdir -p $(RULES_FAR)/$$1; \
	  cp $(RULES_FAR)/runs/$$1/spec/model/$$2_vdd_$$3/corner.json $(RULES_FAR)/runs/$$1/spec/model/$$2_vdd_$$3/sink.json \
	    $(RULES_FAR)/$$1/ || exit 1; \
	done

rules:
	python3 -m suturerail.rules $(RULES_NEAR) $(RULES_FAR) doc/transient_rules.md

clean:
	rm -rf build
