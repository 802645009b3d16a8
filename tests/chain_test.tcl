# Tests of the chain deck and its analysis on stand-in cells with hand figures

source [file join [file dirname [file normalize [info script]]] .. benches whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches model_lib.tcl]
source [file join [file dirname [file normalize [info script]]] check.tcl]

set cases [file join $check::root tests cases]
set deck [file join $check::root benches chain.sp]
set period [expr {1.0 / 2.44e9}]
set amplitudes {0.0 0.2 0.1 0.2 0.1 0.15 0.1 0.2 0.15}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The deck on the stand-ins, with the test's tone levels
proc chain_run {name cells} {
    global deck amplitudes
    set folder [file join $check::work $name]
    file mkdir $folder
    set text [whole::compose $deck [list ".param vdd=1.2" ".include \"$cells\""] {}]
    set names {}
    foreach amplitude $amplitudes {
        lappend names "amp[llength $names]=$amplitude"
    }
    if {![regsub -line {^\.param amp0=.*$} $text ".param [join $names { }]" text]} {
        error "chain.sp has no amplitude line"
    }
    whole::spiceinit $folder
    set log [whole::run $folder chain $text]
    whole::results $log {}
    return [list $folder $log]
}

if {![regexp -line {^\.param t0=(\S+)n cycle=20n} [read_text $deck] -> start_ns]} {
    error "chain.sp has no t0 line"
}
set start [expr {$start_ns * 1e-9}]
lassign [chain_run chain [file join $cases chain_cells.spice]] folder log
set holds [read_text [file join $folder chain_holds]]
set chain [model::chain_analysis $log $holds $amplitudes $start $period 16]

# Poles of 20 ns for one hold, 40 ns for both and 2 ns for det alone. det's
# own lag in front of a hold reads as about half a nanosecond more.
check::near "one hold's pole" [dict get $chain chain_tau] 20.5e-9 1e-9
check::near "no change with the level" [dict get $chain chain_slope] 0.0 3e-9
check::near "both holds' pole" [dict get $chain chain_tau_pair] 40e-9 1e-9
check::near "det's own pole" [dict get $chain stair_tau] 2e-9 0.2e-9

# the stairs and the held transfer on 0.9 - 2 A^2
foreach input {0.1 0.14 0.2 0.3} {
    set level [model::interpolate [dict get $chain stair_inputs] [dict get $chain stair_levels] $input]
    check::near "stair at $input V" $level [expr {0.9 - 2.0 * $input * $input}] 0.5e-3
}
foreach input {0.1 0.15 0.2} {
    set level [model::interpolate [dict get $chain detector_inputs] [dict get $chain detector_levels] $input]
    check::near "held transfer at $input V" $level [expr {0.9 - 2.0 * $input * $input}] 0.5e-3
}

# A holds 0.82 V after 8 cycles at 40 ns and 3 at 20 ns, from empty. The
# later tracks take 3 cycles less the envelope's and det's lag, about 2.5 ns.
set levels [dict get $chain deck_levels]
set left [expr {exp(-57.5 / 20.0)}]
set a13 [expr {0.82 - 0.82 * exp(-159.0 / 40.0) * exp(-3.0)}]
check::near "A after the settling wait" [dict get $levels "A 13"] $a13 0.1e-3
set b16 [expr {0.88 - (0.88 - $a13) * $left}]
check::near "B after a step down in tone" [dict get $levels "B 16"] $b16 1e-3
check::near "A after a step up" [dict get $levels "A 23"] 0.82 0.5e-3
check::near "A after a half step" [dict get $levels "A 33"] [expr {0.855 - 0.035 * $left}] 1e-3
check::near "B where it was" [dict get $levels "B 36"] 0.88 0.5e-3
check::near "no ripple on the stand-in's holds" [dict get $chain ripple_ab] 0.0 0.1e-3

# The model fitted to the stand-ins follows their holds within 0.6 mV, the
# most that det's 2 ns lag, which the model leaves out, costs here
set text [read_text [file join $cases model_ideal.txt]]
regsub -all -line {^detector_(input|level) .*\n} $text {} text
regsub -line {^chain_tau_ns .*$} $text "chain_tau_ns [expr {[dict get $chain chain_tau] * 1e9}]" text
regsub -line {^chain_slope_ns .*$} $text "chain_slope_ns [expr {[dict get $chain chain_slope] * 1e9}]" text
regsub -line {^chain_tau_pair_ns .*$} $text "chain_tau_pair_ns [expr {[dict get $chain chain_tau_pair] * 1e9}]" text
foreach input [dict get $chain detector_inputs] level [dict get $chain detector_levels] {
    append text "detector_input $input\ndetector_level $level\n"
}
set parameters [file join $folder fitted.txt]
set channel [open $parameters w]
puts -nonewline $channel $text
close $channel
set image [file join $folder chain.vvp]
model::build_chain $check::root $image
set arguments [list +model_params=$parameters +start_ns=$start_ns]
foreach amplitude $amplitudes {
    lappend arguments "+amp[expr {[llength $arguments] - 2}]=$amplitude"
}
set model_levels [model::held_lines [exec vvp -N $image {*}$arguments 2>@1]]
set worst 0.0
dict for {key level} $levels {
    set worst [expr {max($worst, abs([dict get $model_levels $key] - $level))}]
}
check::near "model against the stand-ins" $worst 0.0 0.6e-3

# garbled and missing input
check::fails "holds file cut short" {model::chain_analysis $log [string range $holds 0 20000] $amplitudes $start $period 16}
check::fails "a stair missing" {model::chain_analysis [regsub -line {^stair 0.22 .*$} $log {}] $holds $amplitudes $start $period 16}
check::fails "eight tone levels" {model::chain_analysis $log $holds [lrange $amplitudes 0 7] $start $period 16}
set broken [file join $check::work chain_broken.spice]
set channel [open $broken w]
puts $channel [regsub {\.subckt sampler.*} [read_text [file join $cases chain_cells.spice]] {}]
close $channel
check::fails "deck without a sampler" {chain_run chain_broken $broken}

check::summary
