# Global routing's layer capacities (FASTROUTE_TCL, read by the stock floorplan step in place of the platform's
# fastroute.tcl, whose 0.25 for M2 to M7 it keeps for M4 up): M2 and M3 derated further, for more wire on M4 and M5.
set_global_routing_layer_adjustment M2 0.70
set_global_routing_layer_adjustment M3 0.60
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
