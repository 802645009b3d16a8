#!/usr/bin/env tclsh
# The project's own tests: bench glue, measurement decks, RTL and the d_cosim loop

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches whole_lib.tcl]
cd $root
# a fresh work folder each time, so no file of an earlier run can stand in
set work [file join $root build tests]
file delete -force $work
file mkdir $work

set passed 0
set failed 0

# A test's tally is the last line of its standard output. Its stderr (an
# error's trace, ngspice's unbuffered notes) goes to a file of its own and is
# printed after it, so that it can never land inside a line of the output.
proc run_test {name command} {
    global passed failed work
    set errors [file join $work stderr.txt]
    set status [catch {exec {*}$command 2> $errors} output]
    set channel [open $errors]
    set messages [string trim [read $channel]]
    close $channel
    # exec adds this line to the output of a child that exits non-zero
    regsub {\nchild process exited abnormally$} $output {} output
    puts $output
    if {$messages ne ""} {
        puts $messages
    }
    if {[regexp -line {^(\d+) passed, (\d+) failed$} [lindex [split [string trim $output] \n] end] -> good bad]} {
        incr passed $good
        incr failed $bad
        if {$status && $bad == 0} {
            puts "FAIL $name: exited non-zero"
            incr failed
        }
    } elseif {$status} {
        puts "FAIL $name"
        incr failed
    } else {
        puts "pass $name"
        incr passed
    }
}

run_test "schematic netlister" [list tclsh tests/netlist_test.tcl]
run_test "latch-up and wide-metal spacing checks" [list tclsh tests/rules_test.tcl]
run_test "bench glue and small-signal deck" [list tclsh tests/whole_test.tcl]
run_test "match bench: device descriptions and its deck" [list tclsh tests/match_test.tcl]
run_test "settle bench's residue measurement" [list tclsh tests/settle_test.tcl]
run_test "spread bench: grid, points and kept codes" [list tclsh tests/spread_test.tcl]
run_test "model fits and the model's gain" [list tclsh tests/model_test.tcl]
run_test "chain deck and its analysis" [list tclsh tests/chain_test.tcl]
run_test "logic bench's judging of its runs" [list tclsh tests/logic_test.tcl]
run_test "peak_search in Icarus" [list sh tests/rtl/run.sh [file join $work rtl]]

# the search loop through d_cosim, with a bench stand-in for the analog part
set folder [file join $work cosim]
file mkdir $folder
set channel [open tests/cases/cosim_search.sp]
# d_cosim lower-cases its path, so the image is copied beside the deck
set deck [string map [list {$ROOT/build/rtl/peak_search.vvp} peak_search.vvp {$ROOT} $root] [read $channel]]
close $channel
set channel [open [file join $folder cosim_search.sp] w]
puts $channel $deck
close $channel
file copy -force [file join $root build rtl peak_search.vvp] $folder
whole::spiceinit $folder
cd $folder
run_test "peak_search through d_cosim" [list ngspice -b cosim_search.sp]
cd $root

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
