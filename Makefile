# Prolinea build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := mixer_core if_input lo_input lc_load ef_buffer bias_gen
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist
all: netlist

netlist: $(NETLISTS)

# Netlist one leaf as a subcircuit
# xschem comments out the top .subckt line, so it is restored here.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > $@.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || (echo "netlist of $* has no subcircuit" && exit 1)
