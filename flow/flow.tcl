#!/usr/bin/env tclsh
# peak_search through ORFS on ihp-sg13g2, with its timing at both Liberty corners

set flow [file dirname [file normalize [info script]]]
set root [file dirname $flow]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow run]
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} { fail "missing [file tail $path] in [file dirname $path]" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Tools
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the ORFS Makefile"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

# Fresh run folder
file mkdir $work
foreach folder {logs objects reports results timing} {
    file delete -force [file join $work $folder]
}
file mkdir [file join $work timing]
cd $work

# Place and route. A make that started this bench hands down its flags (-k,
# -j and its job server), and the flow's own rules race under them, so the
# flow runs without them.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
set log [file join $work flow.log]
set start [clock seconds]
if {[catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $flow config.mk] \
        WORK_HOME=$work finish >& $log
}]} {
    fail "ORFS stopped, see $log:\n[join [lrange [split [string trimright [slurp $log]] \n] end-15 end] \n]"
}
puts "flow: ORFS took [expr {[clock seconds] - $start}] s"

set results [file join $work results ihp-sg13g2 peak_search base]
set reports [file join $work reports ihp-sg13g2 peak_search base]
set logs [file join $work logs ihp-sg13g2 peak_search base]
foreach name {6_final.odb 6_final.gds 6_final.spef 1_2_yosys.v} {
    if {![file isfile [file join $results $name]]} { fail "the flow wrote no $name" }
}

# violations is the detailed router's own count after its last iteration,
# taken from its metrics and checked against the markers in its report
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} [slurp [file join $logs 5_2_route.json]] -> violations]} {
    fail "5_2_route.json gives no detailedroute__route__drc_errors"
}
set markers [regexp -all -line {^\s*violation type:} [slurp [file join $reports 5_route_drc.rpt]]]
if {$markers != $violations} {
    fail "the router counts $violations violations and its report holds $markers"
}

# setup_slack_ns and hold_slack_ns are the worst of two openroad sessions on
# 6_final.odb, one Liberty corner each, with the flow's extracted parasitics,
# this SDC on the built tree, propagated clocks and 5 % derates. Recovery,
# removal and the clock gate's own check count as setup and hold.
set timing {
    if {[catch {
        read_liberty $lib
        read_db $odb
        read_spef $spef
        set ::clock_tree_built 1
        read_sdc $sdc
        set_propagated_clock [all_clocks]
        set_timing_derate -early 0.95
        set_timing_derate -late 1.05
        sta::set_recovery_removal_checks_enabled 1
        sta::set_gated_clk_checks_enabled 1

        # The clock gate must be the kit's cell and its enable must be timed
        set gate [get_cells clock_gate]
        if {[get_property $gate ref_name] ne "sg13g2_lgcp_1"} {
            error "clock_gate is a [get_property $gate ref_name]"
        }
        foreach side {max min} {
            set slack [get_property [get_pins clock_gate/GATE] slack_$side]
            if {![string is double -strict $slack] || abs($slack) > 1e20} {
                error "clock_gate/GATE has no $side check"
            }
        }

        report_parasitic_annotation -report_unannotated
        check_setup -verbose
        report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
        report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
        report_checks -to clock_gate/GATE -path_delay min_max -format full_clock_expanded
        puts "result $corner setup [worst_slack -max] hold [worst_slack -min]"
    } message]} {
        puts "error: $message"
        exit 1
    }
}

set spef [slurp [file join $results 6_final.spef]]
if {[string first "\n*C_UNIT 1 PF\n" $spef] < 0} { fail "6_final.spef is not in units of 1 pF" }
set figures {}
foreach {corner lib scale} {
    slow sg13g2_stdcell_slow_1p08V_125C.lib 1.12
    fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.88
} {
    # The kit's extraction rules are nominal only, so we take 12 % more wire
    # capacitance at the slow corner and 12 % less at the fast one as a margin.
    set corner_spef [file join $work timing $corner.spef]
    spill $corner_spef [string map [list "\n*C_UNIT 1 PF" "\n*C_UNIT $scale PF"] $spef]

    set script [file join $work timing $corner.tcl]
    spill $script [join [list \
        [list set corner $corner] \
        [list set lib [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib $lib]] \
        [list set odb [file join $results 6_final.odb]] \
        [list set spef $corner_spef] \
        [list set sdc [file join $flow constraint.sdc]] \
        $timing] \n]
    set report [file join $work timing $corner.rpt]
    if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $script >& $report}]} {
        fail "timing at the $corner corner stopped, see $report"
    }
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp -line "^result $corner setup ($number) hold ($number)\$" [slurp $report] -> setup hold]} {
        fail "no slack in $report"
    }
    if {max(abs($setup), abs($hold)) > 1e6} { fail "no constrained path at the $corner corner, see $report" }
    dict set figures $corner [list $setup $hold]
}

set setup [tcl::mathfunc::min {*}[lmap {corner slacks} $figures {lindex $slacks 0}]]
set hold [tcl::mathfunc::min {*}[lmap {corner slacks} $figures {lindex $slacks 1}]]
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "violations = $violations"
