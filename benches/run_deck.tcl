#!/usr/bin/env tclsh
# Run one plain bench deck by hand at typical: tclsh benches/run_deck.tcl benches/DECK.sp

source [file join [file dirname [file normalize [info script]]] whole_lib.tcl]

lassign $argv deck
if {$deck eq "" || ![file exists $deck]} {
    puts stderr "usage: tclsh benches/run_deck.tcl benches/DECK.sp"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set name [file rootname [file tail $deck]]
set folder [file join [pwd] build hand $name]
file mkdir $folder
whole::spiceinit $folder

set text [whole::compose $deck [whole::standalone $deck] {}]
if {[catch {whole::run $folder $name $text} log]} {
    puts stderr $log
    exit 1
}
puts $log
