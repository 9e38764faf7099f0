# Prolinea build
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := mixer_core if_input lo_input lc_load ef_buffer bias_gen
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/mixer_ctrl.spice
LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p50V_25C.lib
PYTHON ?= /usr/bin/python3
VENV := build/venv

.PHONY: all netlist python test clean
all: netlist python

netlist: $(NETLISTS)

# Netlist one leaf as a subcircuit
# xschem comments out the top .subckt line, so it is restored here.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > $@.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || (echo "netlist of $* has no subcircuit" && exit 1)
	@! grep -q 'IS MISSING' $@ || (echo "netlist of $* has a missing symbol" && exit 1)

# Synthesise the control logic onto kit cells
build/netlist/mixer_ctrl.spice: rtl/mixer_ctrl.sv scripts/synth_ctrl.ys scripts/ctrl_spice.py
	@mkdir -p build/synth $(@D)
	cd build/synth && LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l yosys.log -s $(abspath scripts/synth_ctrl.ys)
	$(PYTHON) scripts/ctrl_spice.py build/synth/mixer_ctrl.v $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

# Set up the Python environment
python: $(VENV)/done
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: python
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build
