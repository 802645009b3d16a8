#!/usr/bin/env tclsh
# Build the Icarus image that d_cosim loads: tclsh scripts/build_rtl.tcl (from the repository root)

if {![file exists rtl/peak_search.sv]} {
    puts stderr "build_rtl: run from the repository root"
    exit 1
}

file mkdir build/rtl
set image build/rtl/peak_search.vvp
file delete -force $image

# the clock gate is the kit's cell, from its Verilog models, without their timing
if {![info exists env(PDK_ROOT)]} {
    puts stderr "build_rtl: PDK_ROOT is not set"
    exit 1
}
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
if {[catch {exec iverilog -g2012 -gno-specify -Wall -s peak_search_cosim -o $image \
        rtl/peak_search_cosim.sv rtl/peak_search.sv \
        [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v] 2>@1} message]} {
    puts stderr $message
    puts stderr "build_rtl: iverilog failed"
    exit 1
}
# Lines about the kit's own files are dropped. Its specify blocks and
# implicit wires give a few hundred, which would bury ours.
set lines {}
foreach line [split $message \n] {
    if {![regexp {sg13g2_(stdcell|udp)\.v:\d+: } $line]} {
        lappend lines $line
    }
}
if {[llength $lines] > 0} {
    puts [join $lines \n]
}
puts "built $image"
