# global routing layers for the controller
# met1 also carries the cells' pin access and their rails. With the platform's 20% held back on
# every layer, global routing put half of met1 to use and left met3 and met4 almost empty, and
# the detailed router started from about 3,000 met1 shorts. Half of met1 is held back instead.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
