# Global routing capacity
# Metal2 and Metal3 are held well below their tracks, so long wires climb to Metal4 and
# Metal5 and leave the lower layers to pin access. The detailed router then meets half the
# violations and takes about half the time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.85
set_global_routing_layer_adjustment Metal3 0.65
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
