# Global routing: 30 % of each layer's capacity kept back (the platform keeps 5 %): with the
# tracks of make_tracks.tcl, routing took a third of the time (signoff help closing)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
