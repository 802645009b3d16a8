#!/usr/bin/env tclsh
# Settle bench: held detector levels after each kind of code change, run on the drawn core with its fingers joined

source [file join [file dirname [file normalize [info script]]] whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] match_lib.tcl]

set root [pwd]
set deck [file join $root benches settle.sp]

# signoff supplies the corner's header and the cells; by hand we run typical
if {[info exists env(SIGNOFF_HEADER)]} {
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder
    set setup [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"[whole::joined_netlist $env(SIGNOFF_NETLIST) $folder]\""]
} else {
    set folder [file join $root build settle tt]
    file mkdir $folder
    set setup [whole::standalone $deck]
}
whole::spiceinit $folder

set names {residue_0to7_mv residue_7to8_mv residue_8to3_mv residue_3to4_mv residue_mv
    held_7_mv held_8_mv held_3_mv held_4_mv det_idle_mv tone_mv}
set figures [whole::figures [whole::run $folder settle [whole::compose $deck $setup {}]] $names]
foreach name $names {
    puts "$name = [dict get $figures $name]"
}
