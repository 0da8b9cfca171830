# ============================================================================
# fastroute.tcl   global-routing capacity of elbrx_logic on asap7
# ============================================================================
# The platform's script, then M2 and M3 held further back. Most of the
# detailed router's violations after its first pass were end-of-line keep-outs
# and spacing on M2 and M3, where every cell pin is reached, so the global
# router is kept further off those layers and moves wires up to M4 to M7, of
# which M6 and M7 held almost no wire before (design note 11.4).
source $::env(PLATFORM_DIR)/fastroute.tcl
set_global_routing_layer_adjustment M2 0.8
set_global_routing_layer_adjustment M3 0.6
