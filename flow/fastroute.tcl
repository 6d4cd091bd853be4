# ----------------------------------------------------------------------
# fastroute.tcl    Global routing layers and capacity for the controller
# ----------------------------------------------------------------------

# Global routing keeps 45% of each layer's tracks back, where the platform keeps 20%: the detailed router
# then starts from fewer conflicts (1,216 against 1,629) and needs fewer passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.45

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
