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

.PHONY: all cosim synth generated sim corners test layout drc lvs pex model-check ramp-hist flow clean

all: cosim synth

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
# Parts not built yet
# ------------------------------------------------------------------------------

layout drc lvs pex:
	@echo "make $@: the drawn array is not built yet (signoff/pending: layout)"; exit 1

model-check:
	@echo "make model-check: the behavioural model is not built yet (signoff/pending: model)"; exit 1

ramp-hist:
	@echo "make ramp-hist: the model's code histogram is not built yet (signoff/pending: model)"; exit 1

flow:
	@echo "make flow: the controller's OpenROAD flow is not built yet (signoff/pending: flow)"; exit 1

clean:
	rm -rf build
