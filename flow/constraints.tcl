# ============================================================================
# constraints.tcl   constraints of the floorplanned logic, before placement
# ============================================================================
# Run by ORFS's make run. Both corners are loaded, as the flow loads them, and
# the constraints are those that the flow carries from synthesis.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 2_floorplan.odb 2_floorplan.sdc

# ---- constraints as held
write_sdc -no_timestamp $::env(ELBRX_REPORTS)/floorplan.sdc

# ---- checks
puts "constraint check begins"
check_setup -verbose -no_clock -unconstrained_endpoints -no_input_delay
puts "constraint check ends"
