* Prolinea leaf netlists
.include ../build/netlist/mixer_core.spice
.include ../build/netlist/if_input.spice
.include ../build/netlist/lo_input.spice
.include ../build/netlist/lo_quadrature.spice
.include ../build/netlist/lo_polyphase.spice
.include ../build/netlist/lc_load.spice
.include ../build/netlist/ef_buffer.spice
.include ../build/netlist/bias_gen.spice
.include ../build/netlist/mixer_ctrl.spice
