# ------------------------------------------------------------------------------
# Makefile  build, simulation and test targets
# ------------------------------------------------------------------------------

CORNER   ?= tt
CONFIG   := signoff/kerbstep.toml
PYTHON   ?= python3
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
TT_LIB   := $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

RTL      := rtl/kerbstep_ctrl.sv rtl/kerbstep_clock_gate.sv
COSIM    := build/cosim/kerbstep_cosim.so
GATES    := build/synth/kerbstep_ctrl_gates.spice
MODEL    := build/model/kerbstep_model_tb
LOGIC    := build/logic/logic_bench

FLOW_DIR := build/flow
ROUTED_V := $(FLOW_DIR)/results/sky130hd/kerbstep_ctrl/base/6_final_cells.v
ROUTED   := $(FLOW_DIR)/kerbstep_ctrl_gates.spice

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ARRAY    := signoff/ramp_array.toml
GDS      := build/layout/ramp_array.gds
PLOT     := doc/ramp_array_layout.png
STEP_PNG := doc/ramp_step.png
WAKE_PNG := doc/wakeup_frame.png

.PHONY: all cosim synth routed model logic generated sim corners test layout drc lvs pex plots model-check ramp-hist flow clean

all: cosim synth routed model logic layout

# ------------------------------------------------------------------------------
# Controller builds
# ------------------------------------------------------------------------------

cosim: $(COSIM)

# vlnggen names the library after the first .v file it is given
$(COSIM): $(RTL) rtl/kerbstep_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/kerbstep_cosim.sv build/cosim/kerbstep_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module kerbstep_cosim \
	    $(addprefix ../../,$(RTL)) kerbstep_cosim.v > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	test -f $@ || { tail -20 build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

synth: $(GATES)

$(GATES): $(RTL) scripts/synth.tcl scripts/netlist_to_spice.py
	mkdir -p build/synth
	TMPDIR=/tmp yosys -c scripts/synth.tcl -- $(TT_LIB) build/synth > build/synth/yosys.log 2>&1 \
	    || { tail -20 build/synth/yosys.log; exit 1; }
	$(PYTHON) scripts/netlist_to_spice.py build/synth/kerbstep_ctrl.json $@

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

model: $(MODEL)

# Verilator's timing mode runs the model's delays; lint warnings are left to
# the controller's own builds
$(MODEL): $(RTL) model/kerbstep_model.sv model/kerbstep_model_tb.sv
	rm -rf build/model/obj && mkdir -p build/model
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
	    --top-module kerbstep_model_tb -Mdir build/model/obj \
	    $(RTL) model/kerbstep_model.sv model/kerbstep_model_tb.sv \
	    > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/Vkerbstep_model_tb $@

# ------------------------------------------------------------------------------
# Controller bench around the model
# ------------------------------------------------------------------------------

logic: $(LOGIC)

$(LOGIC): $(RTL) model/kerbstep_model.sv benches/logic_bench.sv
	rm -rf build/logic/obj && mkdir -p build/logic
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
	    --top-module logic_bench -Mdir build/logic/obj \
	    $(RTL) model/kerbstep_model.sv benches/logic_bench.sv \
	    > build/logic/verilator.log 2>&1 || { tail -20 build/logic/verilator.log; exit 1; }
	cp build/logic/obj/Vlogic_bench $@

# ------------------------------------------------------------------------------
# Routed controller
# ------------------------------------------------------------------------------

flow:
	bash scripts/flow.sh $(FLOW_DIR)

routed: $(ROUTED)

$(ROUTED_V): $(RTL) $(wildcard flow/*) scripts/flow.sh scripts/flow_figures.py
	bash scripts/flow.sh $(FLOW_DIR)

# The routed netlist keeps its own buffers and clock tree, and its ports
# take the order of the synthesised RTL.
$(ROUTED): $(ROUTED_V) $(GATES) scripts/netlist_to_spice.py
	TMPDIR=/tmp yosys -p "read_liberty -lib $(TT_LIB); read_verilog $(ROUTED_V); \
	    hierarchy -top kerbstep_ctrl; write_json $(FLOW_DIR)/kerbstep_ctrl_routed.json" \
	    > $(FLOW_DIR)/yosys.log 2>&1 || { tail -20 $(FLOW_DIR)/yosys.log; exit 1; }
	$(PYTHON) scripts/netlist_to_spice.py --max-fanout 0 --ports-like build/synth/kerbstep_ctrl.json \
	    $(FLOW_DIR)/kerbstep_ctrl_routed.json $@

# ------------------------------------------------------------------------------
# Generated sources, committed with their generators
# ------------------------------------------------------------------------------

generated:
	$(PYTHON) scripts/liberty_timing.py
	$(PYTHON) scripts/gen_top.py

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

sim: all
	signoff sim $(CONFIG) conversion --corner $(CORNER)

corners: all
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Drawn array
# ------------------------------------------------------------------------------

# Magic writes the GDS afresh on every call, so that a patched script (a
# planted fault) is always redrawn.
layout:
	rm -f $(GDS) && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ramp_array.tcl < /dev/null \
	    > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -f $(GDS) || { tail -20 build/layout/magic.log; echo "magic wrote no $(GDS)"; exit 1; }

drc: layout
	signoff run $(ARRAY) --only drc

lvs: layout
	signoff run $(ARRAY) --only lvs

pex: layout
	signoff extract $(ARRAY) ramp_array

plots: $(PLOT) $(STEP_PNG) $(WAKE_PNG)

$(PLOT): layout/ramp_array.tcl scripts/plot_layout.py
	$(MAKE) layout
	$(PYTHON) scripts/plot_layout.py $(GDS) $@

# ------------------------------------------------------------------------------
# Datasheet waveforms
# ------------------------------------------------------------------------------

# Both are simulated afresh on every call, because they rest on every block,
# the drawn array and the kit rather than on a few listed files.
$(STEP_PNG): all
	rm -rf build/plots/ramp_step
	signoff sim benches/array_plots.toml ramp_step_plot --corner tt --out build/plots/ramp_step -j 1
	$(PYTHON) scripts/plot_ramp_step.py build/plots/ramp_step/spec/ramp_step_plot/tt/ramp_step.txt $@

$(WAKE_PNG): all
	rm -rf build/plots/wakeup
	signoff sim benches/converter_plots.toml wakeup_plot --corner tt --out build/plots/wakeup -j 1
	$(PYTHON) scripts/plot_wakeup.py build/plots/wakeup/spec/wakeup_plot/tt/wakeup_frame.txt $@

# ------------------------------------------------------------------------------
# Model benches
# ------------------------------------------------------------------------------

model-check: all
	signoff sim $(CONFIG) model_check --corner $(CORNER)

# the histogram of the typical corner's nominal run, drawn for the datasheet
ramp-hist: all
	rm -rf build/ramp_hist
	signoff sim $(CONFIG) linearity --corner tt --samples 0 --out build/ramp_hist
	$(PYTHON) scripts/plot_linearity.py build/ramp_hist/spec/linearity/tt/linearity.csv \
	    doc/linearity.png --transfer doc/transfer.png --title "Model, typical corner, extracted array"

clean:
	rm -rf build
