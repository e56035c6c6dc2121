# ---------------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacity
# ---------------------------------------------------------------------------

# A 30% capacity cut on the denser tracks spreads the global routes and
# keeps detailed routing to a few passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
