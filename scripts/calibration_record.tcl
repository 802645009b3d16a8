#!/usr/bin/env tclsh
# Calibration record of the model at every corner: tclsh scripts/calibration_record.tcl

source [file join [file dirname [file normalize [info script]]] .. benches model_lib.tcl]

set corners {tt ss_hot ff_cold ss_cold}
set folder build/calibration_record
file mkdir $folder

# model and logic in one image
set image [file join $folder calibration.vvp]
model::build [pwd] $image

proc calibrate {parameters arguments} {
    global image
    set output [exec vvp -N $image +model_params=$parameters {*}$arguments 2>@1]
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output line]} {
        error "the model failed: $line"
    }
    set runs [model::calibrations $output]
    if {[llength $runs] != 1} {
        error "a calibration printed [llength $runs] results"
    }
    return [lindex $runs 0]
}

# The parameters that place a corner against nominal, read from its file
proc corner_figures {parameters} {
    set channel [open $parameters]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name {lspread cmim_corner ripple_ab comparator_offset} {
        if {![regexp -line "^$name (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            error "$parameters has no $name; make model-parameters writes it"
        }
        dict set figures $name $value
    }
    return $figures
}

# Inside the specification's spread: inductance and cap_cmim at 0.90 to 1.10
# of nominal, each point at the sample's offset without hold error and at
# offsets from -6 to 6 mV with the deck's ripple of either sign or none.
# Beyond it: inductance at 0.85 and 1.15 of nominal over the same cap_cmim,
# and the peak placed at every quarter code from -0.5 to 15.5 at the corner's
# own passives, both at plus and minus 5 mV with either sign of the ripple, beyond
# the offset row's 3.5 mV.
proc record {corner} {
    set parameters model/parameters/$corner.txt
    if {![file exists $parameters]} {
        error "no $parameters; make model-parameters writes it"
    }
    set figures [corner_figures $parameters]
    dict with figures {}
    set area_capacitance [expr {$cmim_corner * 1.5e-15}]
    set signs {{1 1} {1 -1} {-1 1} {-1 -1}}

    set inside {}
    foreach point [model::spread_grid $lspread $area_capacitance] {
        lassign $point - - inductance_scale cmim_scale
        set scales [list +inductance_scale=$inductance_scale +cmim_scale=$cmim_scale]
        lappend inside [calibrate $parameters $scales]
        for {set step -6} {$step <= 6} {incr step} {
            foreach sign {-1 0 1} {
                lappend inside [calibrate $parameters [concat $scales [list +comparator_offset=[expr {$step * 1e-3}] \
                    +hold_error=[expr {$sign * $ripple_ab}]]]]
            }
        }
    }

    set wider {}
    foreach inductance {0.85 1.15} {
        foreach point [lrange [model::spread_grid $lspread $area_capacitance] 0 4] {
            lassign $point - - - cmim_scale
            set scales [list +inductance_scale=[expr {$inductance / $lspread}] +cmim_scale=$cmim_scale]
            lappend wider [calibrate $parameters $scales]
            foreach pair $signs {
                lassign $pair offset_sign hold_sign
                lappend wider [calibrate $parameters [concat $scales [list +comparator_offset=[expr {$offset_sign * 5e-3}] \
                    +hold_error=[expr {$hold_sign * $ripple_ab}]]]]
            }
        }
    }

    set positions {}
    for {set quarter -2} {$quarter <= 62} {incr quarter} {
        foreach pair $signs {
            lassign $pair offset_sign hold_sign
            lappend positions [calibrate $parameters [list +peak_code=[expr {$quarter / 4.0}] \
                +comparator_offset=[expr {$offset_sign * 5e-3}] +hold_error=[expr {$hold_sign * $ripple_ab}]]]
        }
    }
    return [list $inside $wider $positions]
}

proc summary {runs} {
    set misses 0
    set outside 0
    set unreachable 0
    foreach run $runs {
        incr misses [model::miss $run]
        if {![dict get $run reachable]} {
            incr unreachable
        } elseif {[dict get $run peak_ghz] < 2.41 || [dict get $run peak_ghz] > 2.47} {
            incr outside
        }
    }
    set worst [model::worst $runs]
    return [format "| %d | %.3f | %.3f | %d | %.3f to %.3f | %d | %d |" [llength $runs] \
        [dict get $worst cal_loss_db] [dict get $worst cal_us] $misses \
        [dict get $worst peak_low_ghz] [dict get $worst peak_high_ghz] $outside $unreachable]
}

# Misses that differ in the offset alone are one item
proc miss_items {corner runs} {
    set groups [dict create]
    foreach run $runs {
        if {![model::miss $run]} {
            continue
        }
        set key [list [dict get $run inductance_nominal] [dict get $run cmim_nominal] [dict get $run hold_error_mv] \
            [expr {[dict exists $run peak_code] ? [dict get $run peak_code] : ""}] [dict get $run code] \
            [dict get $run best] [dict get $run loss_db] [dict get $run cal_us] [dict get $run peak_ghz]]
        dict lappend groups $key $run
    }
    set items {}
    dict for {key group} $groups {
        set offsets {}
        foreach run $group {
            lappend offsets [format %g [dict get $run offset_mv]]
        }
        set run [lindex $group 0]
        set text [model::describe $run]
        regsub {offset \S+ mV} $text "offset [join [lsort -real $offsets] {, }] mV" text
        lappend items "- $corner: $text"
    }
    return $items
}

set lines {}
set items {}
foreach corner $corners {
    set runs [record $corner]
    lappend lines [list $corner {*}[lmap part $runs {summary $part}]]
    foreach part $runs {
        lappend items {*}[miss_items $corner $part]
    }
    puts "$corner done"
}

set channel [open doc/calibration_record.md w]
puts $channel "# Calibration record of the model"
puts $channel ""
puts $channel "Generated by scripts/calibration_record.tcl (make calibration-record) from the"
puts $channel "model with the parameters in model/parameters/, which come from the model bench"
puts $channel "on the extracted core (make model-parameters). Every figure here is the model's."
puts $channel "Not edited by hand."
puts $channel ""
puts $channel "Each run is one calibration by peak_search from reset. The load inductance and"
puts $channel "cap_cmim are scaled about nominal, and cap_cmim's scale moves the bank, the fixed"
puts $channel "tank capacitor, Cex, Cdc and the tone's coupling capacitor. A hold error of plus"
puts $channel "or minus the chain deck's A-B ripple at that corner is added to the held"
puts $channel "difference in both strobes."
puts $channel ""
puts $channel "A miss is a loss above 0.5 dB, a time above 1.2 us, or a gain peak outside 2.40"
puts $channel "to 2.48 GHz where some code can put the peak inside that band. The gain-peak range"
puts $channel "and the count of peaks outside 2.41 to 2.47 GHz (the bounds of the model's own"
puts $channel "peak rows) take only those runs too."
puts $channel ""
set header "| Corner | Runs | Worst loss (dB) | Worst time (us) | Misses | Gain peak (GHz) | Peaks outside 2.41 to 2.47 GHz | Band out of reach |"
set rule "|---|---|---|---|---|---|---|---|"
foreach {title text index} {
    "Inside the specification's spread"
    "Inductance and cap_cmim each at 0.90 to 1.10 of nominal in steps of 0.05. Every point runs at the sample's offset without hold error, and at each offset from -6 to 6 mV in 1 mV steps with a hold error of minus the ripple, none and plus the ripple."
    1
    "Beyond it, wider inductance"
    "Inductance at 0.85 and 1.15 of nominal with cap_cmim at 0.90 to 1.10, each at the sample's offset and at plus and minus 5 mV, beyond the offset row's 3.5 mV, with either sign of the ripple."
    2
    "Beyond it, peak position"
    "The inductance is solved for a resonance at the tone at every quarter code from -0.5 to 15.5, with the corner's own cap_cmim, at plus and minus 5 mV with either sign of the ripple."
    3
} {
    puts $channel "## $title"
    puts $channel ""
    puts $channel [string trim [regsub -all {(.{1,79})(\s+|$)} $text "\\1\n"]]
    puts $channel ""
    puts $channel $header
    puts $channel $rule
    foreach line $lines {
        puts $channel "| [lindex $line 0] [lindex $line $index]"
    }
    puts $channel ""
}
puts $channel "## Misses"
puts $channel ""
if {[llength $items] == 0} {
    puts $channel "No run missed."
} else {
    puts $channel "Runs that differ in the offset alone are listed once, with their offsets."
    puts $channel ""
    foreach item $items {
        puts $channel $item
    }
}
close $channel
puts "doc/calibration_record.md written"
