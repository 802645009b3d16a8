#!/usr/bin/env tclsh
# Logic bench: peak_search calibrating the analog model, and its reset test

namespace eval logic {
    # Runs of logic_tb: name, parameter file, plusargs and the cases it reports.
    # The offset row holds 3 sigma within 3.5 mV at every corner, and the
    # cases run at 5 mV, beyond it, at the end codes and between codes.
    variable runs {
        {sweep      tt     {+suite=sweep}                          16}
        {ends_plus  ss_hot {+suite=ends +comparator_offset=0.005}  4}
        {ends_minus ss_hot {+suite=ends +comparator_offset=-0.005} 4}
        {ties_plus  tt     {+suite=ties +comparator_offset=0.005}  4}
        {ties_minus tt     {+suite=ties +comparator_offset=-0.005} 4}
        {sequence   tt     {+suite=sequence}                       11}
    }
}

# Failed cases of one logic_tb run, and what broke it if it broke. A broken
# run counts every case it did not pass, and at least one.
proc logic::judge {output status expected} {
    set passed 0
    set failed 0
    set summary {}
    set broken {}
    foreach line [split $output \n] {
        if {$line eq {}} {
            continue
        }
        if {$summary ne {}} {
            set broken "a line after the summary: $line"
        } elseif {[regexp {^PASS \S} $line]} {
            incr passed
        } elseif {[regexp {^FAIL \S} $line]} {
            incr failed
        } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line -> good bad]} {
            set summary [list [scan $good %d] [scan $bad %d]]
        } elseif {![regexp {^  \S} $line]} {
            set broken "unparsed line: $line"
        }
        if {$broken ne {}} {
            break
        }
    }

    if {$broken eq {} && $status ne "0"} {
        set broken $status
    }
    if {$broken eq {} && $summary eq {}} {
        set broken "no summary"
    }
    if {$broken eq {} && $summary ne [list $passed $failed]} {
        set broken "summary '[join $summary {, }]' against $passed PASS and $failed FAIL lines"
    }
    if {$broken eq {} && $passed + $failed != $expected} {
        set broken "[expr {$passed + $failed}] cases, not $expected"
    }
    if {$broken ne {}} {
        return [list [expr {max(1, $expected - $passed)}] $broken]
    }
    return [list $failed {}]
}

# Unknown outputs that reset_tb found, and what broke the run if it broke.
# A broken run counts at least one.
proc logic::unknowns {output status} {
    set figure {}
    set broken {}
    foreach line [split $output \n] {
        if {$line eq {}} {
            continue
        }
        if {$figure ne {}} {
            set broken "a line after the figure: $line"
        } elseif {[regexp {^reset_unknowns = (\d+)$} $line -> count]} {
            set figure [scan $count %d]
        } elseif {![regexp {^  \S} $line]} {
            set broken "unparsed line: $line"
        }
        if {$broken ne {}} {
            break
        }
    }

    if {$broken eq {} && $status ne "0"} {
        set broken $status
    }
    if {$broken eq {} && $figure eq {}} {
        set broken "no reset_unknowns line"
    }
    if {$broken ne {}} {
        return [list [expr {$figure eq {} ? 1 : max(1, $figure)}] $broken]
    }
    return [list $figure {}]
}

# Iverilog's messages without the few hundred about the kit's own files
proc logic::own_messages {text} {
    set lines {}
    foreach line [split $text \n] {
        if {$line ne {} && ![regexp {sg13g2_(stdcell|udp)\.v:\d+: } $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# A command with its output in a file: 0, or how it ended
proc logic::run {command log} {
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {return "exit status [lindex $code 2]"}
            CHILDKILLED {return "killed by [lindex $code 2]"}
            default {return $message}
        }
    }
    return 0
}

proc logic::read_log {path} {
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc logic::compile {top sources image log} {
    file delete -force $image
    set status [logic::run [list iverilog -g2012 -gno-specify -Wall -s $top -o $image {*}$sources] $log]
    foreach line [logic::own_messages [logic::read_log $log]] {
        puts "$top: $line"
    }
    return [expr {$status eq "0" && [file exists $image]}]
}

proc logic::main {} {
    global env
    variable runs

    set root [pwd]
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "logic: PDK_ROOT is not set"
        exit 1
    }
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set kit [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
    set rtl [file join $root rtl peak_search.sv]
    set model [file join $root model naptune_model.sv]
    set logic_bench [file join $root benches logic_tb.sv]
    set reset_bench [file join $root benches reset_tb.sv]
    set parameters [dict create \
        tt [file join $root model parameters tt.txt] \
        ss_hot [file join $root model parameters ss_hot.txt]]
    foreach path [concat $kit $rtl $model $logic_bench $reset_bench [dict values $parameters]] {
        if {![file exists $path]} {
            puts stderr "logic: $path is missing"
            exit 1
        }
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq {}} {
            puts stderr "logic: $tool is not on the path"
            exit 1
        }
    }

    if {[info exists env(SIGNOFF_DIR)]} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder

    # calibrations on the model
    set failures 0
    set image [file join $folder logic_tb.vvp]
    set built [logic::compile logic_tb [concat $logic_bench $model $rtl $kit] $image \
        [file join $folder logic_tb_build.log]]
    foreach run $runs {
        lassign $run name corner plusargs expected
        set log [file join $folder logic_$name.log]
        file delete -force $log
        if {$built} {
            set status [logic::run [list vvp -N $image +model_params=[dict get $parameters $corner] \
                {*}$plusargs] $log]
            set output [logic::read_log $log]
        } else {
            set status "not compiled"
            set output {}
        }
        lassign [logic::judge $output $status $expected] count broken
        incr failures $count
        foreach line [split $output \n] {
            if {[regexp {^(FAIL|  )} $line]} {
                puts "$name: $line"
            }
        }
        if {$broken ne {}} {
            puts "$name: FAIL run ($broken)"
        }
        puts "$name: [expr {$expected - $count}] of $expected cases passed"
    }

    # reset from unknown inputs
    set image [file join $folder reset_tb.vvp]
    set log [file join $folder reset_tb.log]
    file delete -force $log
    if {[logic::compile reset_tb [concat $reset_bench $rtl $kit] $image \
            [file join $folder reset_tb_build.log]]} {
        set status [logic::run [list vvp -N $image] $log]
        set output [logic::read_log $log]
    } else {
        set status "not compiled"
        set output {}
    }
    lassign [logic::unknowns $output $status] unknowns broken
    foreach line [split $output \n] {
        if {[regexp {^  } $line]} {
            puts "reset: $line"
        }
    }
    if {$broken ne {}} {
        puts "reset: FAIL run ($broken)"
        incr failures
    }

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main
}
