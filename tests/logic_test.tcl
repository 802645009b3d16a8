# Tests of the logic bench's reading of its runs

source [file join [file dirname [file normalize [info script]]] .. benches logic.tcl]
source [file join [file dirname [file normalize [info script]]] check.tcl]

# logic_tb runs
set good "PASS peak at code 0 (code 0, best 0)\nPASS peak at code 1 (code 1, best 1)\n2 passed, 0 failed\n"
set one_failed "  code 2 loses 0.7 dB\nFAIL peak at code 3 (code 2, best 3)\nPASS peak at code 4 (code 4, best 4)\n1 passed, 1 failed\n"
check::equal "clean run" [logic::judge $good 0 2] {0 {}}
check::equal "one failed case" [lindex [logic::judge $one_failed 0 2] 0] 1
check::equal "detail lines allowed" [lindex [logic::judge "  note\n$good" 0 2] 1] {}
check::equal "no summary" [lindex [logic::judge "PASS a (x)\nPASS b (y)\n" 0 2] 0] 1
check::equal "no summary, one case left" [lindex [logic::judge "PASS a (x)\n" 0 3] 0] 2
check::equal "empty output" [lindex [logic::judge "" 0 16] 0] 16
check::equal "no image" [lindex [logic::judge "" "not compiled" 4] 0] 4
check::equal "crash after a pass" [lindex [logic::judge "PASS a (x)\nFATAL: model\n" "exit status 1" 2] 0] 1
check::equal "summary with a clean exit but a crash status" [lindex [logic::judge $good "exit status 1" 2] 0] 1
check::equal "killed" [lindex [logic::judge $good "killed by SIGKILL" 2] 0] 1
check::equal "unparsed line" [lindex [logic::judge "VCD info: dumpfile\n$good" 0 2] 0] 2
check::equal "line after the summary" [lindex [logic::judge "${good}PASS late (x)\n" 0 2] 0] 1
check::equal "summary against the lines" [lindex [logic::judge "PASS a (x)\nPASS b (y)\n2 passed, 1 failed\n" 0 3] 0] 1
check::equal "fewer cases than planned" [lindex [logic::judge $good 0 3] 0] 1
check::equal "more cases than planned" [lindex [logic::judge $good 0 1] 0] 1
check::equal "watchdog" [lindex [logic::judge "PASS a (x)\nFAIL watchdog (the run passed 20000 cycles)\n" 0 2] 0] 1
check::equal "garbled summary" [lindex [logic::judge "PASS a (x)\nPASS b (y)\n2 passed, O failed\n" 0 2] 0] 1
check::equal "PASS without a name" [lindex [logic::judge "PASS\nPASS b (y)\n2 passed, 0 failed\n" 0 2] 0] 2

# reset_tb runs
check::equal "reset clean" [logic::unknowns "reset_unknowns = 0\n" 0] {0 {}}
check::equal "reset with unknowns" [lindex [logic::unknowns "  1 unknown outputs in reset\nreset_unknowns = 3\n" 0] 0] 3
check::equal "reset without a figure" [lindex [logic::unknowns "  1 unknown outputs in reset\n" 0] 0] 1
check::equal "reset empty" [lindex [logic::unknowns "" "not compiled"] 0] 1
check::equal "reset crash after zero" [lindex [logic::unknowns "reset_unknowns = 0\n" "exit status 1"] 0] 1
check::equal "reset crash keeps its count" [lindex [logic::unknowns "reset_unknowns = 4\n" "exit status 1"] 0] 4
check::equal "reset figure twice" [lindex [logic::unknowns "reset_unknowns = 0\nreset_unknowns = 0\n" 0] 0] 1
check::equal "reset negative figure" [lindex [logic::unknowns "reset_unknowns = -1\n" 0] 0] 1
check::equal "reset unparsed line" [lindex [logic::unknowns "ERROR: x\nreset_unknowns = 0\n" 0] 0] 1
check::equal "reset leading zero" [logic::unknowns "reset_unknowns = 010\n" 0] {10 {}}

# kit messages dropped, ours kept
set messages "/opt/pdk/x/sg13g2_stdcell.v:1739: warning: implicit definition of wire\nbenches/logic_tb.sv:12: warning: ours\n"
check::equal "own compiler messages" [logic::own_messages $messages] [list "benches/logic_tb.sv:12: warning: ours"]

# exit status of a command
set log [file join $check::work logic_status.log]
check::equal "status of a clean exit" [logic::run [list tclsh << "exit 0"] $log] 0
check::equal "status of a failed exit" [logic::run [list tclsh << "puts hello; exit 3"] $log] "exit status 3"
check::equal "output kept in the log" [string trim [logic::read_log $log]] hello
check::equal "status of a missing program" [expr {[logic::run [list nokit] $log] ne "0"}] 1

check::summary
