# Global routing layers

# Reserve 30% of each layer
# With the tracks on the cells' grid, signoff's closing traps (ihp-sg13g2)
# give this adjustment for a third of the stock routing time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
