#!/usr/bin/env tclsh
# Whole-circuit bench: calibration transient from power-up, then the small-signal deck at the chosen code

source [file join [file dirname [file normalize [info script]]] whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] match_lib.tcl]
source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

set root [pwd]
set benches [file join $root benches]

# signoff supplies the corner's header and the cells; by hand we run typical
if {[info exists env(SIGNOFF_HEADER)]} {
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder
    set ac_setup [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    set setup [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"[whole::joined_netlist $env(SIGNOFF_NETLIST) $folder]\""]
    set detector_setup $ac_setup
} else {
    set folder [file join $root build whole tt]
    set setup [whole::standalone [file join $benches whole_tran.sp]]
    set ac_setup [whole::standalone [file join $benches whole_ac.sp]]
    set detector_setup [whole::standalone [file join $benches detector.sp]]
    file mkdir $folder
}
whole::spiceinit $folder
set period [expr {1.0 / 2.44e9}]

# d_cosim lower-cases its path, so the image sits in the run folder
file copy -force [file join $root build rtl peak_search.vvp] [file join $folder peak_search.vvp]

# calibration by the logic, then the RF tone
set log [whole::run $folder whole_tran [whole::compose [file join $benches whole_tran.sp] $setup {}]]
set tran [whole::results $log {code cal_us tran_gain_db power_mw core_pre_ma cal_out_mv cal_pin_mv cal_swing_mv
    clk_edges clock_gated_edges done_us end_us last_code track_a_falls track_b_falls}]
set clock_edges [whole::gated_edges [dict get $tran clk_edges] [dict get $tran clock_gated_edges] \
    [dict get $tran done_us] [dict get $tran end_us] 0.02]
set code [expr {int(round([dict get $tran code]))}]

# A-B ripple at the hold instants of the steps that ran
set instants [whole::hold_instants $log [dict get $tran track_a_falls] [dict get $tran track_b_falls]]
set channel [open [file join $folder holds]]
set ripple_mv [expr {1e3 * [whole::ripple_ab [read $channel] $instants $period]}]
close $channel

# the chosen code in a fresh deck
set text [whole::compose [file join $benches whole_ac.sp] $ac_setup {}]
if {![regsub -line {^\.param code=\d+} $text ".param code=$code" text]} {
    error "whole_ac.sp has no code parameter"
}
set log [whole::run $folder whole_ac $text]
set ac_names {gain_db peak_ghz nf_db s11_db k_min delta_max k_chosen delta_chosen code0_ghz code15_ghz}
set ac [whole::results $log $ac_names]
set gains [whole::sweep $log]
set peaks [whole::sweep_peaks $log]
set swings [whole::sweep_swings $log]
set loss [whole::cal_loss $gains $code]

# The best code's tone at the tank: the tone of the last comparison, taken
# by the gain from the code on the bank then to the best
set best 0
for {set index 1} {$index < 16} {incr index} {
    if {[lindex $gains $index] > [lindex $gains $best]} {
        set best $index
    }
}
set last [expr {int(round([dict get $tran last_code]))}]
if {$last < 0 || $last > 15} {
    error "code $last on the bank during the last comparison is not in the sweep"
}
set amplitude [expr {1e-3 * [dict get $tran cal_out_mv] * pow(10.0, ([lindex $gains $best] - [lindex $gains $last]) / 20.0)}]

# detector slope over 0.5 dB about that tone
set levels [lmap step {-0.25 0.0 0.25} {format %.6g [expr {$amplitude * pow(10.0, $step / 20.0)}]}]
set text [whole::level_sweep [whole::compose [file join $benches detector.sp] $detector_setup {}] $levels]
set log [whole::run $folder detector_slope $text]
whole::results $log {}
lassign [whole::transfer $log $levels] settled_low - settled_high
set slope [whole::slope $settled_low $settled_high 0.5]

# Dead zone and the codes it lets the search latch. Row offset holds the
# 3-sigma comparator and sampler offset to 3.5 mV, and row settle the residue
# to 1.0 mV, which counts once for each hold.
set dead_zone [whole::dead_zone 3.5 1.0 $ripple_mv $slope]
set latchable [whole::latchable $gains $peaks $dead_zone]
set latch_peaks [lmap row $latchable {lindex $row 2}]

# The same, ranked as the search ranks the codes: by the calibration tone's
# level at out, which the detector reads
set searchable [whole::latchable $swings $peaks $dead_zone]
set search_peaks [lmap row $searchable {lindex $row 2}]

foreach name {code cal_us tran_gain_db power_mw core_pre_ma cal_out_mv cal_pin_mv cal_swing_mv} {
    puts "$name = [dict get $tran $name]"
}
foreach name $ac_names {
    puts "$name = [dict get $ac $name]"
}
puts "cal_loss_db = [format %.4f $loss]"
puts "clock_edges = $clock_edges"
puts "slope_mv_db = [format %.3f $slope]"
puts "ripple_ab_mv = [format %.4f $ripple_mv]"
puts "dead_zone_db = [format %.4f $dead_zone]"
foreach row $latchable {
    lassign $row latch_code latch_gain latch_peak
    puts "latchable code $latch_code gain_db $latch_gain peak_ghz $latch_peak"
}
puts "latch_low_ghz = [tcl::mathfunc::min {*}$latch_peaks]"
puts "latch_high_ghz = [tcl::mathfunc::max {*}$latch_peaks]"
foreach row $searchable {
    lassign $row search_code search_swing search_peak
    puts "searchable code $search_code swing_db $search_swing peak_ghz $search_peak"
}
puts "search_low_ghz = [tcl::mathfunc::min {*}$search_peaks]"
puts "search_high_ghz = [tcl::mathfunc::max {*}$search_peaks]"
