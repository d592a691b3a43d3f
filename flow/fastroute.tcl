# ============================================================================
# fastroute.tcl      global routing layers and capacity
# ============================================================================
# A third of each layer's tracks held back from the global router, so that
# the detailed router finds room around the cells' pins.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
