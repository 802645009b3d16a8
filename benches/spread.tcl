#!/usr/bin/env tclsh
# Peaks of the codes the search can keep, over the spread of the on-chip inductors and cap_cmim

source [file join [file dirname [file normalize [info script]]] whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] match_lib.tcl]
source [file join [file dirname [file normalize [info script]]] spread_lib.tcl]

set root [pwd]
set benches [file join $root benches]

# The spread about nominal, 0.90 to 1.10 of both. A step of 0.005 is fine
# enough to catch each crossing of two codes; a coarser one may be asked
# for by hand (tclsh benches/spread.tcl 0.02).
set step 0.005
if {[llength $argv] > 0} {
    set step [lindex $argv 0]
}
set scales [spread::grid 0.90 1.10 $step]

if {[info exists env(SIGNOFF_HEADER)]} {
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    file mkdir $folder
    set setup [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"[whole::joined_netlist $env(SIGNOFF_NETLIST) $folder]\""]
    set detector_setup [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
} else {
    set folder [file join $root build spread tt]
    set corner tt
    file mkdir $folder
    set setup [whole::standalone [file join $benches spread.sp]]
    set detector_setup [whole::standalone [file join $benches detector.sp]]
}
whole::spiceinit $folder

# Dead zone as in whole: the offset row's 3.5 mV, twice the settle row's
# 1.0 mV and the A-B ripple at the hold instants, here the chain deck's
# figure in the model's parameters for this corner (make model-parameters)
set ripple_mv [expr {1e3 * [spread::parameter [file join $root model parameters $corner.txt] ripple_ab]}]
set tone_volts [spread::tone_amplitude [file join $benches whole_tran.sp]]

# every code at every point of the grid
set text [whole::compose [file join $benches spread.sp] $setup {}]
set text [spread::with_grid $text $scales $scales]
set log [whole::run $folder spread $text]
whole::results $log {}
set points [spread::points $log $scales $scales]

# detector slope over the tones that the grid's best codes give
set tones [lmap {key rows} $points {expr {$tone_volts * pow(10.0, [spread::best_swing $rows] / 20.0)}}]
set levels [spread::levels [tcl::mathfunc::min {*}$tones] [tcl::mathfunc::max {*}$tones] 0.5]
set text [whole::level_sweep [whole::compose [file join $benches detector.sp] $detector_setup {}] $levels]
set detector_log [whole::run $folder detector_levels $text]
whole::results $detector_log {}
set settled [whole::transfer $detector_log $levels]

set judged [spread::judge $points $levels $settled $tone_volts 3.5 1.0 $ripple_mv 2.40 2.48]
lassign $judged low high misses largest_dz
set channel [open [file join $folder spread.txt] w]
puts $channel "corner $corner step $step points [dict size $points] ripple_mv [format %.3f $ripple_mv]"
puts $channel "low [join $low]"
puts $channel "high [join $high]"
foreach miss $misses {
    puts $channel "miss [join $miss]"
}
close $channel

puts "spread_points = [dict size $points]"
puts "spread_low_ghz = [lindex $low 0]"
puts "spread_high_ghz = [lindex $high 0]"
puts "spread_misses = [llength $misses]"
puts "spread_dead_zone_db = [format %.4f $largest_dz]"
