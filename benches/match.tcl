#!/usr/bin/env tclsh
# Match bench: input match, gain peak, gain and noise under four descriptions of the core's devices

source [file join [file dirname [file normalize [info script]]] whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] match_lib.tcl]

set root [pwd]
set deck [file join $root benches match.sp]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# signoff supplies the corner's header and the cells. By hand we run typical,
# with the extracted core in place of the schematic one.
if {[info exists env(SIGNOFF_HEADER)]} {
    set folder $env(SIGNOFF_DIR)
    set setup [list ".include \"$env(SIGNOFF_HEADER)\""]
    set cells [read_file $env(SIGNOFF_NETLIST)]
    set own_spread $env(SIGNOFF_LSPREAD)
} else {
    set folder [file join $root build match tt]
    set setup {}
    foreach line [whole::standalone $deck] {
        if {![string match {*build/cells.spice*} $line]} {
            lappend setup $line
        }
    }
    set schematic_cells [match::subckt [read_file [file join $root build cells.spice]] lna_core]
    set extracted_core [lindex [match::subckt [read_file [file join $root build extracted lna_core.spice]] lna_core] 1]
    set cells [join [list [lindex $schematic_cells 0] {*}$extracted_core [lindex $schematic_cells 2]] \n]
    set own_spread 1.0
}
file mkdir $folder
whole::spiceinit $folder

# the four descriptions of the core
lassign [match::subckt $cells lna_core] before extracted after
set schematic [read_file [file join $root build spice lna_core.spice]]
set cores [dict create \
    a $extracted \
    b [match::schematic_fingers $extracted $schematic] \
    c [match::rf_fingers $extracted] \
    d [match::schematic_fingers $extracted $schematic 1]]

# the corner's own inductor spread first, then the ends of the spread
set own [format %g $own_spread]
set spread_list [list $own]
foreach end {0.9 1.1} {
    if {abs($end - $own) > 1e-6} {
        lappend spread_list $end
    }
}
set spreads [dict create a $spread_list b [list $own] c $spread_list d [list $own]]

set start [clock seconds]
set figures [dict create]
foreach description {a b c d} {
    set netlist [file join $folder cells_$description.spice]
    write_file $netlist [join [list $before {*}[dict get $cores $description] $after] \n]
    set text [whole::compose $deck [list {*}$setup ".include \"$netlist\""] {}]
    if {![regsub -line {^foreach spread .*$} $text "foreach spread [dict get $spreads $description]" text]} {
        error "match.sp has no spread loop"
    }
    set log [whole::run $folder match_$description $text]
    dict set figures $description [match::figures $log [dict get $spreads $description]]
}

# one line per description and spread, then the figures
puts [format "%-12s %6s %4s %8s %9s %8s %7s %9s" description lspread code s11_db peak_ghz gain_db nf_db shift_mhz]
set printed {}
foreach description {a b c d} {
    foreach spread [dict get $spreads $description] {
        set row [dict get $figures $description $spread]
        set shift [expr {1000.0 * ([dict get $row peak_ghz] - [dict get $figures a $spread peak_ghz])}]
        puts [format "%-12s %6s %4d %8.2f %9.3f %8.2f %7.2f %9.0f" $description $spread [dict get $row code] \
            [dict get $row s11_db] [dict get $row peak_ghz] [dict get $row gain_db] [dict get $row nf_db] $shift]
        lappend printed "code_$description = [dict get $row code]"
        lappend printed "s11_${description}_db = [format %.3f [dict get $row s11_db]]"
        lappend printed "peak_${description}_ghz = [format %.4f [dict get $row peak_ghz]]"
        lappend printed "gain_${description}_db = [format %.3f [dict get $row gain_db]]"
        lappend printed "nf_${description}_db = [format %.3f [dict get $row nf_db]]"
        if {$description ne "a"} {
            lappend printed "shift_${description}_mhz = [format %.1f $shift]"
        }
    }
}
puts [join $printed \n]
puts "match ran in [expr {[clock seconds] - $start}] s"
