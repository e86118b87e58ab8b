SHELL := /bin/bash
override PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := vco buffer ilfd peakdet cml_div2 cml2cmos tspc_div2 prescaler refbuf pfd lockdet cp lpf bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
LOOP_RUN := build/signoff/vielock.sim.loop/spec/loop/tt
LOOP_FULL_RUN := build/signoff/loop_full.sim.loop_full/spec/loop_full/tt
NOISE_RUN := build/signoff/noise.sim.noise/spec/noise/tt
VCO_FULL_RUN := build/signoff/vco_full.sim.vco_full/spec/vco_full
NOISE_CELLS := "vco", "buffer", "ilfd", "peakdet", "cml_div2", "cml2cmos", "tspc_div2", "refbuf", "pfd", "cp", "lpf", "bias"

.PHONY: all netlist model model-loop test loop loop-full logic logic-synth logic-cosim flow crossings crossings-ilfd ilfd-vco-drive inject-edges noise check clean layout layout-plot standby wake wake-front vco-full

all: netlist model

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@# a child cell is netlisted on its own, so its copy inside the parent goes
	@awk -v cell=$* '/^\.subckt /{keep = ($$2 == cell)} keep || !/^[^*]/ {print} /^\.ends/{keep = 1}' \
	  $@ > $@.tmp && mv $@.tmp $@
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

# BEHAVIOURAL MODEL
model: build/model/vco.osdi build/model/vcodiv.osdi build/model/vcoilfd.osdi

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# BEHAVIOURAL LOOP
model-loop: model
	python3 model/loop.py --run build/model/loop

# UNIT TESTS
test:
	python3 -m pytest -q tests

# CLOSED LOOP AT TT
loop: netlist model
	signoff sim signoff/vielock.toml loop --corner tt
	python3 benches/plot_loop.py $(LOOP_RUN)/settle/settle.txt doc/plots/lock_transient.png \
	  "Settling run at tt, fitted oscillator, extracted ILFD (make loop)"

# WHOLE TRANSISTOR LOOP AT TT
# About 100 minutes, too long for CI, so its result is recorded in the README.
loop-full: netlist model
	signoff sim benches/loop_full.toml loop_full --corner tt
	python3 benches/plot_loop.py $(LOOP_FULL_RUN)/loop.txt doc/plots/lock_transient_full.png \
	  "Whole loop on transistors at tt, schematic"

# EVERY VCO BAND
# CI sweeps only the bands around the output range and the two end bands. This
# sweeps all sixteen at every corner, about ten minutes of CPU a corner, and
# leaves vco_tuning.csv and the figures in each corner's folder of the run.
vco-full: netlist layout
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/vielock.toml"' 'name = "vco_full"' '' '[[bench]]' \
	  'name = "vco_full"' 'command = "python3 benches/vco.py --full"' \
	  'cell = ["vco", "buffer", "ilfd", "bias"]' 'minutes = 40' > build/vco_full.toml
	signoff sim build/vco_full.toml vco_full --corner tt,slow,fast -j 3
	python3 benches/plot_vco.py $(VCO_FULL_RUN)/tt/vco_tuning.csv

# STANDBY AND WAKE AT TT
standby: netlist model layout
	signoff sim signoff/vielock.toml standby --corner tt -j 1

# The wake on transistors at tt with the logic's full wait, over an hour of CPU.
wake: netlist model layout
	signoff sim benches/wake.toml wake_core --corner tt -j 1

# The front end's wake at every corner, about an hour of CPU a corner.
wake-front: netlist model layout
	signoff sim benches/wake.toml wake --corner tt,slow,fast -j 3

# LOGIC
logic:
	python3 benches/logic.py

# Yosys must read and synthesise the RTL with no latch. The clock gates'
# latches are the kit's integrated cell, read from its Liberty as a black box.
STDCELL_LIB := $(FLOW_HOME)/platforms/$(PDK)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

logic-synth:
	@mkdir -p build/logic
	@test -f $(STDCELL_LIB) || { echo "no Liberty at $(STDCELL_LIB)"; exit 1; }
	TMPDIR=/tmp yosys -q -l build/logic/synth.log \
	  -p 'read_liberty -lib $(STDCELL_LIB); read_slang -D SYNTHESIS rtl/*.sv; synth -top vielock_ctrl; select -assert-none t:$$_DLATCH*; select -assert-count 4 t:sg13g2_lgcp_1; stat'

# The ctrl register reads 17 after reset, preset rises near 78 ns and ilfd_en near 1.09 us.
logic-cosim:
	@mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/ctrl rtl/vielock_gate.sv rtl/vielock_sync.sv rtl/vielock_count.sv rtl/vielock_ctrl.sv
	cd build/cosim && ngspice -b ../../benches/logic_cosim.sp

# LOGIC FLOW
# The kit's stock OpenROAD flow on one core, then timing at slow and fast.
flow:
	python3 flow/run.py

# CROSSINGS OF THE RANGES
# Each block's shortest bench once at slow and cold, fast and hot at low
# supply, and passives against transistors. Outside CI, results in doc/crossings.rst.
CROSSING_BENCHES := vco inject ilfd peakdet peakdet_bias divider cml_toggle pfd cp pfdcp bias
CROSSING_CORNERS := slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives

# The static phase error's 16 mismatch samples are left to CI at the three locked corners.
crossings: netlist model
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j 2 --out build/crossings

# NOISE ESTIMATE AT TT
# A scratch configuration gives the script the corner's models and cells. The
# model bench runs the same estimate in CI.
noise: netlist layout
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/vielock.toml"' 'name = "noise"' '' '[[bench]]' \
	  'name = "noise"' 'command = "python3 model/noise.py"' \
	  'cell = [$(NOISE_CELLS)]' 'minutes = 10' > build/noise.toml
	signoff sim build/noise.toml noise --corner tt
	python3 model/plot_noise.py $(NOISE_RUN)/noise.json doc/plots/phase_noise.png \
	  "Phase noise at tt, model, schematic blocks, extracted ILFD"

# ILFD AT THE CROSSINGS
# The slow process cold and the fast process hot, each one run of the ilfd bench.
crossings-ilfd: netlist
	signoff sim signoff/vielock.toml ilfd --corner slow --at temp=-40 --out build/signoff/ilfd_slow_cold
	signoff sim signoff/vielock.toml ilfd --corner fast --at temp=125 --out build/signoff/ilfd_fast_hot

# ILFD WITH THE VCO'S GATE SWING
# The ilfd bench's lock edges again at the swing that the VCO gives the M1
# gates, one corner after another, outside CI for its CPU.
ilfd-vco-drive: netlist layout
	signoff sim benches/ilfd_vco.toml ilfd_vco --corner tt,slow,fast -j 1 --out build/signoff/ilfd_vco_drive

# INJECTION PHASES AT THE LOCK EDGES
# The inject bench's spread also just inside both lock edges at its codes,
# outside CI for its CPU.
inject-edges: netlist layout
	signoff sim benches/inject_edges.toml inject_edges --corner tt,slow,fast -j 1 --out build/signoff/inject_edges

# ILFD LAYOUT
layout: build/layout/ilfd.gds

build/layout/ilfd.gds: layout/ilfd.py build/netlist/ilfd.spice
	python3 layout/ilfd.py

layout-plot: build/layout/ilfd.gds
	python3 layout/plot.py $< doc/plots/ilfd_layout.png

# EVERYTHING CI CHECKS
# Both configurations run side by side, since the drawn ILFD's takes one core
# for a few minutes, and the target fails if either fails.
check: netlist model layout test
	@status=0; \
	signoff run signoff/ilfd.toml > build/signoff-ilfd.log 2>&1 & drawn=$$!; \
	signoff run signoff/vielock.toml 2>&1 | tee build/signoff-vielock.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	wait $$drawn || status=1; \
	echo; cat build/signoff-ilfd.log; exit $$status

clean:
	rm -rf build
