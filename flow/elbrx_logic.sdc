# ============================================================================
# elbrx_logic.sdc   clocks and port timing of the slice logic
# ============================================================================
# ASAP7 libraries: times in ps, loads in fF.
current_design elbrx_logic

# ---- simulated delays at the logic's pins
# ELBRX_DELAYS holds each corner's divider delay and deserialiser output
# delays from the transistor clock deck. ELBRX_CORNER picks one corner for a
# timing session. Without it the flow, which loads both libraries in one
# session, takes the earliest and latest of both.
source $::env(ELBRX_DELAYS)
if {[info exists ::env(ELBRX_CORNER)]} {
    set elbrx_corners [list $::env(ELBRX_CORNER)]
} else {
    set elbrx_corners {slow fast}
}
proc elbrx_least {name} {
    upvar #0 $name values
    set found {}
    foreach corner $::elbrx_corners { lappend found $values($corner) }
    return [tcl::mathfunc::min {*}$found]
}
proc elbrx_most {name} {
    upvar #0 $name values
    set found {}
    foreach corner $::elbrx_corners { lappend found $values($corner) }
    return [tcl::mathfunc::max {*}$found]
}

# ---- clocks
create_clock -name CK2G -period 500 [get_ports ck2g]

# CKW is CK2G divided by four in the transistor divider chain, so it is a
# clock generated from CK2G and reaches the logic's pin later by the
# divider's simulated delay.
create_generated_clock -name CKW -source [get_ports ck2g] -divide_by 4 [get_ports ckw]
set_clock_latency -source -min [elbrx_least ckw_delay_min] [get_clocks CKW]
set_clock_latency -source -max [elbrx_most ckw_delay_max] [get_clocks CKW]

set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold  5  [all_clocks]
set_clock_transition [elbrx_most clock_slew] [all_clocks]

# ---- on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---- deserialiser outputs
set data_ports [get_ports {d_msb[*] d_lsb[*] d_err[*]}]
set_input_delay -clock CK2G -min [elbrx_least data_delay_min] $data_ports
set_input_delay -clock CK2G -max [elbrx_most data_delay_max] $data_ports
set_input_transition [elbrx_most data_slew] $data_ports

# ---- squelch decision
# The comparator is clocked by CKW itself, so its output may change at the
# edge, and its decision is taken within half a period.
set_input_delay -clock CKW -min 0    [get_ports sq_active]
set_input_delay -clock CKW -max 1000 [get_ports sq_active]
set_input_transition [elbrx_most data_slew] [get_ports sq_active]

# ---- register port
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock CKW -min 0   $apb_inputs
set_input_delay -clock CKW -max 600 $apb_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $apb_inputs

# ---- chip reset
# rst_n is asserted asynchronously and released through the two-stage
# synchroniser on CKW, so only a bound of one CKW period is kept.
set_max_delay 2000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]

# ---- outputs
set word_outputs [get_ports {rx_word[*] rx_valid trained oob_detect oob_class prdata[*] pready}]
set_output_delay -clock CKW -min 0   $word_outputs
set_output_delay -clock CKW -max 600 $word_outputs

# Codes and switches of the analog blocks are static while they are used,
# and must settle within one CKW period of a change.
set analog_outputs [get_ports {thr_code[*] fe_trim[*] sq_trim[*] sq_ref[*] cal_slc cal_fe cal_sq ctle_peak[*] ctle2_peak[*]}]
set_output_delay -clock CKW -min 0 $analog_outputs
set_output_delay -clock CKW -max 0 $analog_outputs

set_load 2.0 [all_outputs]
