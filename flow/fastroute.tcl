# Global routing capacity per layer for rx_logic
# M2 and M3 are derated beyond the platform's 25 % so that global routing leaves M2 mostly to
# pin access and lifts longer wires to M4 and M5. The detailed router then starts from fewer
# end-of-line conflicts on M2.
set_global_routing_layer_adjustment M2 0.8
set_global_routing_layer_adjustment M3 0.5
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
