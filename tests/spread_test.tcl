# Tests of the spread bench: its grid, its reading of the deck and its judging of the kept codes

source [file join [file dirname [file normalize [info script]]] .. benches whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches spread_lib.tcl]
source [file join [file dirname [file normalize [info script]]] check.tcl]

# grid
check::equal "grid of three" [spread::grid 0.9 1.1 0.1] {0.9000 1.0000 1.1000}
check::equal "grid of 0.005" [llength [spread::grid 0.90 1.10 0.005]] 41
check::fails "step that does not divide" {spread::grid 0.9 1.1 0.03}
check::fails "no step" {spread::grid 0.9 1.1 0}
check::fails "grid backwards" {spread::grid 1.1 0.9 0.1}

# model parameter and tone amplitude
set file [file join $check::work spread_parameters.txt]
set channel [open $file w]
puts $channel "# header\nripple_ab 2.3e-03\nripple_abc 9\ntone_current 1.6e-3"
close $channel
check::near "ripple read" [spread::parameter $file ripple_ab] 2.3e-3 1e-12
check::fails "parameter missing" {spread::parameter $file chain_tau_ns}
check::fails "parameter file missing" {spread::parameter [file join $check::work no_such_file.txt] ripple_ab}
set channel [open $file a]
puts $channel "ripple_ab 2.4e-03"
close $channel
check::fails "parameter given twice" {spread::parameter $file ripple_ab}
check::near "tone of the transient deck" [spread::tone_amplitude [file join $check::root benches whole_tran.sp]] 0.45 1e-12
check::fails "deck without a tone" {spread::tone_amplitude [file join $check::root benches whole_ac.sp]}

# reading the deck's points
set grid {1.0000 1.1000}
set log "chatter\npoint 1.0000 1.0000 3 20.1 -8.00 2.45\npoint 1.0000 1.0000 4 20.0 -8.05 2.395\n"
append log "point 1.0000 1.1000 5 20.2 -8.3 2.44\npoint 1.1000 1.0000 6 20.2 -8.3 2.44\npoint 1.1000 1.1000 7 20.2 -8.3 2.44\n"
set points [spread::points $log $grid $grid]
check::equal "points read" [dict size $points] 4
check::equal "codes of a point" [lmap row [dict get $points {1.0000 1.0000}] {lindex $row 0}] {3 4}
check::near "best tone of a point" [spread::best_swing [dict get $points {1.0000 1.0000}]] -8.0 1e-12
check::fails "a point missing" {spread::points [regsub -line {^point 1.1000 1.1000 .*$} $log {}] $grid $grid}
check::fails "a point off the grid" {spread::points "$log\npoint 1.2000 1.0000 1 20 -9 2.4\n" $grid $grid}
check::fails "a code printed twice" {spread::points "$log\npoint 1.0000 1.0000 3 20.1 -8.00 2.45\n" $grid $grid}
check::fails "a garbled peak" {spread::points [string map {"-8.05 2.395" "-8.05 2.3g5"} $log] $grid $grid}
check::fails "a point without its peak" {spread::points [string map {"-8.05 2.395" "-8.05"} $log] $grid $grid}
check::fails "a code beyond the bank" {spread::points [string map {"1.0000 1.0000 4 " "1.0000 1.0000 16 "} $log] $grid $grid}

# detector slope between the enclosing levels, 100 mV over 6.02 dB
check::near "slope at a tone" [spread::slope_at {0.1 0.2 0.4} {0.8 0.7 0.5} 0.15] 16.61 0.01
check::near "slope on the next pair" [spread::slope_at {0.1 0.2 0.4} {0.8 0.7 0.5} 0.3] 33.22 0.01
check::fails "tone below the levels" {spread::slope_at {0.1 0.2} {0.8 0.7} 0.05}
check::fails "levels without their values" {spread::slope_at {0.1 0.2} {0.8} 0.15}
check::equal "levels enclose the tones" [expr {[lindex [spread::levels 0.1 0.2 0.5] 0] < 0.1 && [lindex [spread::levels 0.1 0.2 0.5] end] > 0.2}] 1

# Judging. A detector falling 60 mV/dB about every tone and 6 mV of error
# make a dead zone of 0.1 dB. At the first point code 4 is 0.05 dB below
# code 3 and kept, and peaks low; at the second code 8 is 0.15 dB below
# code 7 and not kept, and would peak high.
set levels [spread::levels 0.01 1.0 0.5]
set settled [lmap level $levels {expr {1.0 - 0.060 * 20.0 * log10($level / 0.01)}}]
set first {{3 20.1 -8.00 2.45} {4 20.0 -8.05 2.395} {5 19.0 -8.50 2.36}}
set second {{7 20.5 -9.00 2.47} {8 20.6 -9.15 2.43}}
foreach {name points} [list "in one order" [dict create {1.0 1.0} $first {1.1 0.9} $second] \
        "in the other" [dict create {1.1 0.9} $second {1.0 1.0} $first]] {
    lassign [spread::judge $points $levels $settled 0.45 3.5 1.0 0.5 2.40 2.48] low high misses dead_zone
    check::equal "lowest kept peak, $name" $low {2.395 1.0 1.0 4}
    check::equal "highest kept peak, $name" $high {2.47 1.1 0.9 7}
    check::equal "misses, $name" $misses {{1.0 1.0 4 2.395}}
    check::near "dead zone, $name" $dead_zone 0.1 1e-6
}
lassign [spread::judge [dict create {1.0 1.0} $first] $levels $settled 0.45 3.5 1.0 0.5 2.38 2.48] - - misses
check::equal "no miss in a wider band" $misses {}
check::fails "dead zone wider than the deck prints" {spread::judge [dict create {1.0 1.0} $first] $levels \
    [lmap level $levels {expr {1.0 - 0.006 * 20.0 * log10($level / 0.01)}}] 0.45 3.5 1.0 0.5 2.40 2.48}

# The deck on the passive stand-in, whose tone at out peaks at code 5 and
# whose gain peaks at 2.44 GHz at every code and every scale
set folder [file join $check::work spread_passive]
file mkdir $folder
set cases [file join $check::root tests cases]
set text [whole::compose [file join $check::root benches spread.sp] \
    [list ".param vdd=1.2 lspread=1.0" ".include \"[file join $check::root spice inductors.spice]\"" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" ".include sg13g2_stdcell.spice"] \
    [dict create ../spice/naptune.spice [file join $cases passive_naptune.spice] \
        mixer_pair.spice [file join $cases open_mixer.spice]]]
regsub -line {^\.param lg=\S+} $text ".param lg=1e-15" text
set text [spread::with_grid $text {0.9000 1.1000} {1.0000}]
whole::spiceinit $folder
set status [catch {whole::run $folder spread $text} log]
check::equal "spread deck ran" $status 0
set points [spread::points $log {0.9000 1.1000} {1.0000}]
check::equal "codes within 0.6 dB of the most tone" [lmap row [dict get $points {1.1000 1.0000}] {lindex $row 0}] {4 5 6}
check::near "tone at its best code" [spread::best_swing [dict get $points {0.9000 1.0000}]] -26.021 0.01
check::near "gain of a code" [lindex [dict get $points {0.9000 1.0000}] 0 1] -3.522 0.02
check::equal "peaks at every code" [lsort -unique [lmap row [dict get $points {1.1000 1.0000}] {lindex $row 3}]] 2.44
check::fails "deck without its scale lists" {spread::with_grid "* no lists\n.end" {1.0} {1.0}}

check::summary
