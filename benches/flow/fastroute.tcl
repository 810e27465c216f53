# Global routing for tokbiq_cal on ihp-sg13g2 (FASTROUTE_TCL of benches/flow/config.mk): the platform's
# file with a layer adjustment of 0.3 in place of 0.05, which leaves the detailed router room on the
# tracks of make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
