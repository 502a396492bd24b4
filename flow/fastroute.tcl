# Global routing: 30 % of each layer's capacity kept back (the platform keeps 5 %): with the
# tracks of make_tracks.tcl, routing took a third of the time (signoff help closing)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Metal2 50 %: its tracks also carry every pin's access via and patch, where the detailed router's
# spacing and short violations lay; fewer global routes on it shortened detailed routing
# (docs/notes/flow.md)
set_global_routing_layer_adjustment Metal2 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
