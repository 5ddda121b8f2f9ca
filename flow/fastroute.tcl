# Global routing: keep 30 % of each layer's capacity back (the platform keeps 5 %), so the
# global router's guides leave the detailed router room and it converges in few passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
