#!/usr/bin/env tclsh
# Whole-circuit bench: calibration transient from power-up, then the small-signal deck at the chosen code

source [file join [file dirname [file normalize [info script]]] whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] match_lib.tcl]

set root [pwd]
set benches [file join $root benches]

# signoff supplies the corner's header and the cells; by hand we run typical
if {[info exists env(SIGNOFF_HEADER)]} {
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder
    set ac_setup [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    set setup [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"[whole::joined_netlist $env(SIGNOFF_NETLIST) $folder]\""]
} else {
    set folder [file join $root build whole tt]
    set setup [whole::standalone [file join $benches whole_tran.sp]]
    set ac_setup [whole::standalone [file join $benches whole_ac.sp]]
    file mkdir $folder
}
whole::spiceinit $folder

# d_cosim lower-cases its path, so the image sits in the run folder
file copy -force [file join $root build rtl peak_search.vvp] [file join $folder peak_search.vvp]

# calibration by the logic, then the RF tone
set log [whole::run $folder whole_tran [whole::compose [file join $benches whole_tran.sp] $setup {}]]
set tran [whole::results $log {code cal_us tran_gain_db power_mw core_pre_ma cal_out_mv cal_pin_mv cal_swing_mv
    clk_edges clock_gated_edges done_us end_us}]
set clock_edges [whole::gated_edges [dict get $tran clk_edges] [dict get $tran clock_gated_edges] \
    [dict get $tran done_us] [dict get $tran end_us] 0.02]
set code [expr {int(round([dict get $tran code]))}]

# the chosen code in a fresh deck
set text [whole::compose [file join $benches whole_ac.sp] $ac_setup {}]
if {![regsub -line {^\.param code=\d+} $text ".param code=$code" text]} {
    error "whole_ac.sp has no code parameter"
}
set log [whole::run $folder whole_ac $text]
set ac_names {gain_db peak_ghz nf_db s11_db k_min delta_max k_chosen delta_chosen code0_ghz code15_ghz}
set ac [whole::results $log $ac_names]
set loss [whole::cal_loss [whole::sweep $log] $code]

foreach name {code cal_us tran_gain_db power_mw core_pre_ma cal_out_mv cal_pin_mv cal_swing_mv} {
    puts "$name = [dict get $tran $name]"
}
foreach name $ac_names {
    puts "$name = [dict get $ac $name]"
}
puts "cal_loss_db = [format %.4f $loss]"
puts "clock_edges = $clock_edges"
