# ---------------------------------------------------------------------------
# fastroute.tcl    global routing layers and capacity of pll_ctrl
# ---------------------------------------------------------------------------
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal2 also carries the cells' pin access, so vertical wires are pushed
# up to Metal4.
set_global_routing_layer_adjustment Metal2 0.6

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
