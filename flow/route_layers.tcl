# Global-routing capacity of each layer, for global routing only

# The cells' pins are reached on met1, and with the stock adjustment of 0.2 global routing also ran
# most horizontal wire there, so detailed routing began with about 3,000 violations, most of them
# met1 shorts and spacing. Placement keeps the stock adjustment, since its congestion estimate
# spreads the cells against it and a wider block slows the div_clk tree ahead of the 3 ns pins.
# At 0.8 on met1 the repair's incremental routing stopped with GRT-0183 on a clock net.
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2-met5 0.4
