# Tests of the model bench's fits and of the model's gain on a tank with a known answer

source [file join [file dirname [file normalize [info script]]] .. benches whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches model_lib.tcl]
source [file join [file dirname [file normalize [info script]]] check.tcl]

set pi $model::pi

# wrdata files
set text " frequency      zr             zi\n 2.44e9  71.3  26.2\n 2.45e9  70.0  20.0\n"
set rows [model::columns $text 3]
check::equal "two rows read" [llength $rows] 2
check::near "second row read" [lindex $rows 1 2] 20.0 1e-12
check::fails "column missing" {model::columns " f a b\n 2.44e9 1.0\n" 3}
check::fails "garbled number" {model::columns " f a b\n 2.44e9 1.0 x\n" 3}
check::fails "no data rows" {model::columns " f a b\n" 3}
check::near "row at a frequency" [lindex [model::row_at $rows 2.45e9] 1] 70.0 1e-12
check::fails "frequency off the grid" {model::row_at $rows 2.447e9}

# least-squares line, unequal points in both orders
check::equal "exact line" [model::line {0 1 2 3} {1 3 5 7}] {1.0 2.0}
lassign [model::line {3 2 1 0} {7.5 4.5 3.5 1.0}] a b
check::near "fitted slope" $b 2.05 1e-9
check::near "fitted intercept" $a 1.05 1e-9
check::fails "one point" {model::line {1} {2}}

# a tank of known C and G beside 1.2 nH with 0.184 ohm
set frequency 2.44e9
set omega [expr {2.0 * $pi * $frequency}]
set inductance 1.2e-9
set resistance 0.184
set capacitance 3.2e-12
set conductance 7.0e-3
set inductor [expr {$resistance * $resistance + $omega * $omega * $inductance * $inductance}]
set yr [expr {$conductance + $resistance / $inductor}]
set yi [expr {$omega * $capacitance - $omega * $inductance / $inductor}]
set magnitude [expr {$yr * $yr + $yi * $yi}]
lassign [model::tank_parts [expr {$yr / $magnitude}] [expr {-$yi / $magnitude}] $frequency $inductance $resistance] c g
check::near "tank capacitance" $c $capacitance 1e-16
check::near "tank conductance" $g $conductance 1e-9
check::fails "zero impedance" {model::tank_parts 0.0 0.0 $frequency $inductance $resistance}

# input stage of known peak, centre and Q, sampled off centre
set frequencies {}
set gains {}
foreach f {2.2e9 2.3e9 2.4e9 2.5e9 2.6e9 2.7e9} {
    set detune [expr {$f / 2.63e9 - 2.63e9 / $f}]
    lappend frequencies $f
    lappend gains [expr {0.174 / sqrt(1.0 + (3.9 * $detune) ** 2)}]
}
lassign [model::input_stage $frequencies $gains] peak centre quality
check::near "input stage peak" $peak 0.174 1e-6
check::near "input stage centre" $centre 2.63e9 1e3
check::near "input stage Q" $quality 3.9 1e-5
check::fails "flat transconductance" {model::input_stage {2.2e9 2.4e9 2.6e9} {0.1 0.1 0.1}}
check::fails "negative transconductance" {model::input_stage {2.2e9 2.4e9 2.6e9} {0.1 -0.1 0.1}}
check::fails "two points" {model::input_stage {2.2e9 2.4e9} {0.1 0.1}}

# The input stage at the corner and with cap_cmim 10 % up, f0 2.63 to
# 2.574 GHz, Q 3.9 to 4.1 and the peak 0.174 to 0.178 S, as slopes per unit
# of cmim_scale
proc stage_gains {peak centre quality} {
    set gains {}
    foreach f {2.2e9 2.3e9 2.4e9 2.5e9 2.6e9 2.7e9} {
        lappend gains [expr {$peak / sqrt(1.0 + ($quality * ($f / $centre - $centre / $f)) ** 2)}]
    }
    return $gains
}
set corner [model::input_stage $frequencies [stage_gains 0.174 2.63e9 3.9]]
set raised [model::input_stage $frequencies [stage_gains 0.178 2.574e9 4.1]]
lassign [model::mim_slopes $corner $raised 0.1] gm_slope f_slope q_slope
check::near "transconductance per unit of cap_cmim" $gm_slope 0.04 1e-5
check::near "input resonance per unit of cap_cmim" $f_slope -0.56e9 1e4
check::near "input Q per unit of cap_cmim" $q_slope 2.0 1e-3
check::fails "slopes of unequal runs" {model::mim_slopes {1 2} {1} 0.1}
check::fails "slopes without a step" {model::mim_slopes {1} {1} 0.0}

# The input stage through the tank sweeps of three codes, with a known
# feedback taken off, and the tone's current per volt the same way
set gain_sweeps {}
set tank_sweeps {}
set impedances {}
set tones {}
foreach magnitude {40 70 55} phase {30 0 -30} {
    set gain_rows {}
    set tank_rows {}
    foreach f {2.1e9 2.2e9 2.3e9 2.4e9 2.5e9 2.6e9 2.7e9 2.8e9} {
        set zr [expr {$magnitude * cos(($phase + ($f - 2.44e9) / 1e7) * $pi / 180.0)}]
        set zi [expr {$magnitude * sin(($phase + ($f - 2.44e9) / 1e7) * $pi / 180.0)}]
        set gm [expr {0.174 / sqrt(1.0 + (3.9 * ($f / 2.63e9 - 2.63e9 / $f)) ** 2)}]
        lappend gain_rows [list $f [expr {$gm * hypot($zr, $zi) / [model::feedback_factor 2.0e-4 8.0e-4 $zr $zi]}]]
        lappend tank_rows [list $f $zr $zi]
    }
    lappend gain_sweeps $gain_rows
    lappend tank_sweeps $tank_rows
    set zr [expr {$magnitude * cos($phase * $pi / 180.0)}]
    set zi [expr {$magnitude * sin($phase * $pi / 180.0)}]
    lappend impedances [list $zr $zi]
    lappend tones [expr {0.0036 * hypot($zr, $zi) / [model::feedback_factor 2.0e-4 8.0e-4 $zr $zi]}]
}
lassign [model::stage_sweep $gain_sweeps $tank_sweeps 2.0e-4 8.0e-4] stage_frequencies stage_gains
check::equal "input stage from 2.2 to 2.7 GHz" [llength $stage_frequencies] 6
check::near "input stage through the tanks" [lindex [model::input_stage $stage_frequencies $stage_gains] 1] 2.63e9 1e3
check::near "tone through the tanks" [model::tone_ratio $tones $impedances 2.0e-4 8.0e-4] 0.0036 1e-12
check::fails "a code without its tank sweep" {model::stage_sweep $gain_sweeps [lrange $tank_sweeps 0 1] 0 0}
check::fails "a code on its own grid" {model::stage_sweep [lreplace $gain_sweeps 1 1 [lreplace [lindex $gain_sweeps 1] 3 3]] \
    [lreplace $tank_sweeps 1 1 [lreplace [lindex $tank_sweeps 1] 3 3]] 0 0}
check::fails "a code with a point more" {model::stage_sweep [lreplace $gain_sweeps 0 0 [lreplace [lindex $gain_sweeps 0] 6 6]] \
    [lreplace $tank_sweeps 0 0 [lreplace [lindex $tank_sweeps 0] 6 6]] 0 0}
check::fails "tank and gain on two grids" {model::stage_sweep [list [lrange [lindex $gain_sweeps 0] 1 end]] \
    [list [lrange [lindex $tank_sweeps 0] 0 end-1]] 0 0}
check::fails "a tone without its tank" {model::tone_ratio $tones [lrange $impedances 0 1] 0 0}

# MIM area capacitance from the 10 um reference, 40 aF/um of edge taken off
check::near "area capacitance, typical" [model::area_capacitance [expr {150e-15 + 1.6e-15}]] 1.5e-15 1e-24
check::near "area capacitance, worst case" [model::area_capacitance [expr {165e-15 + 1.6e-15}]] 1.65e-15 1e-24
check::fails "no area capacitance" {model::area_capacitance 1.0e-15}

# The spread about nominal as the model's scales at each kind of corner
set grid [model::spread_grid 1.0 1.5e-15]
check::equal "grid points" [llength $grid] 25
check::equal "typical grid, first point" [lrange [lindex $grid 0] 0 1] {0.90 0.90}
check::near "typical grid keeps the inductance" [lindex $grid 0 2] 0.9 1e-12
check::near "typical grid keeps cap_cmim" [lindex $grid 24 3] 1.1 1e-12
set grid [model::spread_grid 1.1 1.65e-15]
check::near "slow corner, nominal inductance" [lindex $grid 12 2] [expr {1.0 / 1.1}] 1e-12
check::near "slow corner, nominal cap_cmim" [lindex $grid 12 3] [expr {1.0 / 1.1}] 1e-12
check::near "slow corner, lowest cap_cmim" [lindex $grid 0 3] [expr {0.9 / 1.1}] 1e-12
check::equal "slow corner, one cap_cmim step" [lrange [lindex $grid 1] 0 1] {0.90 0.95}
set grid [model::spread_grid 0.9 1.35e-15]
check::near "cold corner, highest inductance" [lindex $grid 24 2] [expr {1.1 / 0.9}] 1e-12
check::near "cold corner, highest cap_cmim" [lindex $grid 24 3] [expr {1.1 / 0.9}] 1e-12
check::fails "grid without an inductor scale" {model::spread_grid 0.0 1.5e-15}

# 25 points at five offsets and hold errors, and 16 end-code runs
set plan [model::calibration_plan [model::spread_grid 1.0 1.5e-15] 5.0e-3 3.0e-3]
check::equal "calibrations planned" [llength $plan] 141
check::equal "sample's offset first" [lindex $plan 0] {+inductance_scale=0.9 +cmim_scale=0.9}
check::equal "3 sigma with the ripple" [lrange [lindex $plan 1] 2 end] {+comparator_offset=0.005 +hold_error=0.003}
check::equal "minus 3 sigma against the ripple" [lrange [lindex $plan 4] 2 end] {+comparator_offset=-0.005 +hold_error=-0.003}
check::equal "last grid point" [lrange [lindex $plan 120] 0 1] {+inductance_scale=1.1 +cmim_scale=1.1}
check::equal "end codes" [lindex $plan 125] {+peak_code=-0.5 +comparator_offset=0.005 +hold_error=0.003}
check::equal "last end code" [lindex $plan end] {+peak_code=15.5 +comparator_offset=-0.005 +hold_error=-0.003}

# feedback of known F over codes that sweep the tank's phase
set impedances {}
set gains {}
foreach phase {40 25 10 -5 -20 -35 -50 -65} magnitude {60 75 85 88 82 70 55 40} {
    set zr [expr {$magnitude * cos($phase * $pi / 180.0)}]
    set zi [expr {$magnitude * sin($phase * $pi / 180.0)}]
    lappend impedances [list $zr $zi]
    lappend gains [expr {0.16 / [model::feedback_factor 2.0e-4 8.0e-4 $zr $zi]}]
}
lassign [model::feedback $impedances $gains] peak feedback_real feedback_imag
check::near "feedback, real part" $feedback_real 2.0e-4 2e-6
check::near "feedback, imaginary part" $feedback_imag 8.0e-4 2e-6
check::near "transconductance without feedback" $peak 0.16 1e-4
check::near "no feedback" [lindex [model::feedback $impedances {0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1}] 2] 0.0 1e-12
check::fails "feedback from two codes" {model::feedback {{1 0} {2 0}} {0.1 0.1}}

# printed figures and the offset bench's thresholds
set printed [whole::figures "offset_swap0_mv = 3.0\noffset_swap1_mv = -1.0\nother = 2\n" {offset_swap0_mv offset_swap1_mv}]
check::near "printed value" [dict get $printed offset_swap1_mv] -1.0 1e-12
check::fails "printed value missing" {whole::figures "offset_swap0_mv = 3.0\n" {offset_swap0_mv offset_swap1_mv}}
check::fails "printed value garbled" {whole::figures "settle_ns = nan\n" {settle_ns}}
check::fails "printed value with an ngspice error" {whole::figures "Error: no such vector hold_a\noffset_swap0_mv = 3.0\n" {offset_swap0_mv}}
lassign [model::offsets 3.0 -1.0] offset shift
check::near "comparator offset" $offset 2.0e-3 1e-12
check::near "sampler shift" $shift -1.0e-3 1e-12
lassign [model::offsets -1.0 3.0] offset shift
check::near "comparator offset, thresholds swapped" $offset -2.0e-3 1e-12

# calibration lines and their worst, the worst first and last
set lines "calibration code 3 loss_db 0.1 cal_us 0.97 peak_ghz 2.45 reachable 1\n"
append lines "calibration code 4 loss_db 0.3 cal_us 0.57 peak_ghz 2.41 reachable 1\n"
append lines "calibration code 0 loss_db 0.0 cal_us 0.98 peak_ghz 2.55 reachable 0\n"
set worst [model::worst [model::calibrations $lines]]
check::near "worst loss" [dict get $worst cal_loss_db] 0.3 1e-12
check::near "worst time" [dict get $worst cal_us] 0.98 1e-12
check::near "lowest peak" [dict get $worst peak_low_ghz] 2.41 1e-12
check::near "highest reachable peak" [dict get $worst peak_high_ghz] 2.45 1e-12
set reversed [join [lreverse [split [string trim $lines] \n]] \n]
set worst [model::worst [model::calibrations $reversed]]
check::near "worst loss, reversed" [dict get $worst cal_loss_db] 0.3 1e-12
check::near "highest reachable peak, reversed" [dict get $worst peak_high_ghz] 2.45 1e-12
check::fails "no calibration" {model::worst {}}
check::fails "calibration garbled" {model::calibrations "calibration code x loss_db 0.1\n"}
check::fails "calibration lacks a figure" {model::worst [model::calibrations "calibration code 3 loss_db 0.1\n"]}
check::fails "no reachable calibration" {model::worst [model::calibrations "calibration loss_db 0 cal_us 1 peak_ghz 2.6 reachable 0\n"]}

# the run behind each extreme, and what counts as a miss
set lines "calibration inductance_nominal 0.9 cmim_nominal 1.1 offset_mv 5 hold_error_mv -3 code 3 best 3 loss_db 0.1 cal_us 0.97 peak_ghz 2.45 reachable 1\n"
append lines "calibration inductance_nominal 1.0 cmim_nominal 1.0 offset_mv -5 hold_error_mv 3 code 4 best 5 loss_db 0.3 cal_us 0.97 peak_ghz 2.41 reachable 1\n"
append lines "calibration inductance_nominal 1.1 cmim_nominal 0.9 offset_mv 0 hold_error_mv 0 code 0 best 0 loss_db 0.0 cal_us 0.98 peak_ghz 2.55 reachable 0 peak_code -0.5\n"
set runs [model::calibrations $lines]
set worst [model::worst $runs]
check::near "run of the worst loss" [dict get $worst loss_run offset_mv] -5 1e-12
check::near "run of the worst time" [dict get $worst time_run inductance_nominal] 1.1 1e-12
check::near "run of the lowest peak" [dict get $worst low_run code] 4 1e-12
check::near "run of the highest peak" [dict get $worst high_run cmim_nominal] 1.1 1e-12
check::equal "run in words" [model::describe [lindex $runs 1]] \
    "inductance 1.000 and cap_cmim 1.000 of nominal, offset -5.000 mV, hold error +3.000 mV, code 4 (best 5), loss 0.300 dB, 0.970 us, peak 2.410 GHz"
check::equal "end-code run in words" [string match "*peak placed at code -0.5,*band out of the bank's reach" [model::describe [lindex $runs 2]]] 1
check::equal "no miss" [model::miss [lindex $runs 0]] 0
check::equal "unreachable peak is no miss" [model::miss [lindex $runs 2]] 0
check::equal "loss miss" [model::miss {loss_db 0.51 cal_us 0.97 peak_ghz 2.44 reachable 1}] 1
check::equal "time miss" [model::miss {loss_db 0.0 cal_us 1.21 peak_ghz 2.44 reachable 1}] 1
check::equal "low peak miss" [model::miss {loss_db 0.0 cal_us 0.97 peak_ghz 2.399 reachable 1}] 1
check::equal "high peak miss" [model::miss {loss_db 0.0 cal_us 0.97 peak_ghz 2.481 reachable 1}] 1
check::equal "band edge is no miss" [model::miss {loss_db 0.5 cal_us 1.2 peak_ghz 2.48 reachable 1}] 0

# One pole through windows of known time constant, each with its own start
# and end, sampled once a period
proc exponential_window {tau level start length} {
    set times {}
    set values {}
    for {set time 2e-9} {$time < $length} {set time [expr {$time + 0.41e-9}]} {
        lappend times $time
        lappend values [expr {$level + ($start - $level) * exp(-$time / $tau)}]
    }
    return [list $times $values]
}
set windows [list [exponential_window 17e-9 0.75 0.60 60e-9] [exponential_window 17e-9 0.58 0.72 60e-9] \
    [exponential_window 17e-9 0.60 0.6005 60e-9]]
lassign [model::pole_fit $windows] tau rms
check::near "pole fit, 17 ns" $tau 17e-9 0.05e-9
check::near "pole fit, no residual" $rms 0.0 1e-6
check::near "settled levels" [lindex [model::pole_levels $windows $tau] 1] 0.58 1e-5
lassign [model::pole_fit [list [exponential_window 34e-9 0.75 0.60 60e-9]]] tau
check::near "pole fit, 34 ns" $tau 34e-9 0.1e-9
# The chain's pole at the held level, 30 ns at 0.6 V and 60 ns less per
# volt above, stepped as the model does, and with both holds a fixed 45 ns
# from empty
proc chain_window {start level length scale} {
    set times {}
    set values {}
    set held $start
    for {set time 0.41e-9} {$time < $length} {set time [expr {$time + 0.41e-9}]} {
        set held [expr {$level + ($held - $level) * exp(-0.41e-9 / ($scale * (30e-9 - 60e-9 * ($held - 0.6))))}]
        if {$time >= 10e-9} {
            lappend times $time
            lappend values $held
        }
    }
    return [list $times $values]
}
set singles [list [chain_window 0.66 0.70 60e-9 1.0] [chain_window 0.67 0.51 60e-9 1.0] \
    [chain_window 0.68 0.56 60e-9 1.0] [chain_window 0.535 0.49 60e-9 1.0]]
set times {}
set values {}
for {set time 80e-9} {$time < 160e-9} {set time [expr {$time + 0.82e-9}]} {
    lappend times $time
    lappend values [expr {0.66 * (1.0 - exp(-$time / 45e-9))}]
}
lassign [model::chain_fit $singles [list [list $times $values]]] tau slope pair rms - levels
check::near "chain pole at 0.6 V" $tau 30e-9 0.3e-9
check::near "chain pole's slope" $slope -60e-9 3e-9
check::near "chain with both holds" $pair 45e-9 0.5e-9
check::near "chain's settled level" [lindex $levels 1] 0.51 0.1e-3
check::fails "pole fit, flat windows" {model::pole_fit [list [exponential_window 17e-9 0.6 0.6 60e-9]]}
check::fails "pole fit, no window" {model::pole_fit {}}
check::fails "pole fit, short window" {model::pole_fit {{{1e-9 2e-9} {0.1 0.2}}}}
check::fails "pole fit, garbled value" {model::pole_fit {{{1e-9 2e-9 3e-9 4e-9} {0.1 0.2 x 0.3}}}}

# period averages and held levels on a grid of 20 points a period
set step [expr {1.0 / 2.44e9 / 20}]
set text " time det hold_a hold_b\n"
for {set index 0} {$index < 2000} {incr index} {
    set time [expr {$index * $step}]
    set ripple [expr {0.002 * sin(2 * $model::pi * 2.44e9 * $time)}]
    set a [expr {$index < 1500 ? 0.6 + $ripple : 0.6 + 0.002 * sin(2 * $model::pi * 2.44e9 * 1500 * $step)}]
    append text [format " %.9e %.6f %.6f %.6f\n" $time 0.5 $a [expr {0.7 - $ripple}]]
}
lassign [model::chain_read $text] grid - - as bs
check::near "chain grid" $grid $step 1e-15
lassign [model::held_level $grid $as [expr {1500 * $step}] [expr {1.0 / 2.44e9}]] average kept
check::near "held average without ripple" $average 0.6 1e-5
check::near "held value keeps its ripple" [expr {$kept - $average}] [expr {0.002 * sin(2 * $model::pi * 2.44e9 * 1500 * $step)}] 1e-5
lassign [model::period_averages $grid $bs 0.0 [expr {400 * $step}] [expr {1.0 / 2.44e9}]] times averages
check::equal "whole periods" [llength $averages] 20
check::near "B's average" [lindex $averages 3] 0.7 1e-5
check::fails "chain file with three columns" {model::chain_read [string map {" 0.500000" ""} $text]}
check::fails "window past the run" {model::held_level $grid $as [expr {2100 * $step}] [expr {1.0 / 2.44e9}]}

# stair lines of the chain deck
set stairs [model::stairs "stair 0 0 8e-9 0.91\nnoise\nstair 0.02 8e-09 1.6e-08 0.90\n" 2]
check::equal "stair spans" $stairs {{0 0 8e-9} {0.02 8e-09 1.6e-08}}
check::fails "stairs short" {model::stairs "stair 0 0 8e-9 0.91\n" 2}
check::fails "stairs garbled" {model::stairs "stair 0 0 8e-9 0.91\nstair 0.02 8e-9 x 0.9\n" 2}
check::fails "stairs fall" {model::stairs "stair 0.02 0 8e-9 0.91\nstair 0 8e-9 1.6e-8 0.9\n" 2}

# the search path on tone levels that peak at code 6 and at code 0
check::equal "path to code 6" [model::search_path {1 2 3 4 5 6 7 6 5 4 3 2 1 0 0 0}] {{7 8} {3 4} {5 6} {6 7}}
check::equal "path to code 0" [model::search_path {9 8 7 6 5 4 3 2 1 0 0 0 0 0 0 0}] {{7 8} {3 4} {1 2} {0 1}}
check::fails "path on 15 codes" {model::search_path {1 2 3 4 5 6 7 6 5 4 3 2 1 0 0}}

# the staircase moved onto the settled holds
lassign [model::held_transfer {0 0.1 0.2 0.3} {0.9 0.8 0.6 0.3} {{0.15 0.72} {0.15 0.74} {0.25 0.5}}] inputs levels
check::equal "held transfer inputs" $inputs {0.0 0.1 0.15 0.2 0.25 0.3}
check::near "held point, two averaged" [lindex $levels 2] 0.73 1e-9
check::near "stair between held points" [lindex $levels 3] 0.64 1e-9
check::near "no tone, no shift" [lindex $levels 0] 0.9 1e-9
check::near "stair below the held points" [lindex $levels 1] 0.82 1e-9
check::near "stair above the held points" [lindex $levels 5] 0.35 1e-9
check::fails "held transfer without holds" {model::held_transfer {0 0.1} {0.9 0.8} {}}

# The model on a lossless inductor and a flat input stage: at the code that
# resonates at 2.44 GHz the gain is gm / g, so 0.2 S over 10 mS is 26.02 dB.
set cases [file join $check::root tests cases]
set folder [file join $check::work model]
file mkdir $folder
set image [file join $folder calibration.vvp]
set status [catch {model::build $check::root $image} message]
check::equal "model compiles" $status 0
set status [catch {exec vvp -N $image +model_params=[file join $cases model_ideal.txt] +table 2>@1} table]
check::equal "model runs" $status 0
regexp -line {^model_gain 5 (\S+)$} $table -> resonant
regexp -line {^model_gain 6 (\S+)$} $table -> above
check::near "gain at resonance" $resonant 26.0206 1e-3
# code 6 adds 0.1 pF, so |Y| = sqrt(g^2 + (w dC)^2)
check::near "gain one code above" $above [expr {20 * log10(0.2 / hypot(0.01, 2 * $pi * 2.44e9 * 0.1e-12))}] 1e-3
set status [catch {exec vvp -N $image +model_params=[file join $cases model_ideal.txt] +peak_code=9 2>@1} output]
check::equal "ideal calibration ran" $status 0
check::equal "ideal calibration finds the peak" [regexp {code 9 best 9 } $output] 1
# The model's holds through the chain deck's steps, on the transfer of
# model_ideal.txt (0.88 V at 0.1 V of tone and 0.82 V at 0.2 V) with a 10 ns
# pole for one hold and 20 ns for both. Each hold is read half a period before its track
# ends, and the tone moves half a nanosecond after each code edge.
set chain_image [file join $folder chain.vvp]
set status [catch {model::build_chain $check::root $chain_image} message]
check::equal "chain check compiles" $status 0
proc chain_run {arguments} {
    global chain_image cases
    exec vvp -N $chain_image +model_params=[file join $cases model_ideal.txt] {*}$arguments 2>@1
}
set amplitudes {0.0 0.2 0.1 0.2 0.1 0.2 0.1 0.2 0.1}
set arguments {+start_ns=5}
foreach amplitude $amplitudes {
    lappend arguments "+amp[expr {[llength $arguments] - 1}]=$amplitude"
}
set held [model::held_lines [chain_run $arguments]]
set half [expr {0.5 / 2.44}]
# both holds from empty toward 0.82 V, B for 8 cycles less the read's lead
set b10 [expr {0.82 * (1.0 - exp(-(160.0 - $half) / 20.0))}]
check::near "both holds track the first code" [dict get $held "B 10"] $b10 2e-4
# A: 8 cycles with B, then 3 alone toward the same level
set a_start [expr {0.82 * (1.0 - exp(-160.0 / 20.0))}]
set a13 [expr {0.82 + ($a_start - 0.82) * exp(-(60.0 - $half) / 10.0)}]
check::near "A goes on alone" [dict get $held "A 13"] $a13 2e-4
# B from its level at 10 toward 0.88 V for 3 cycles, the tone 0.4 ns behind
set b16 [expr {0.88 + ($a_start - 0.88) * exp(-(60.0 - 0.4 - $half) / 10.0)}]
check::near "B after a step up" [dict get $held "B 16"] $b16 2e-4
# A from its level at 13 back toward 0.82 V
check::near "A after a step down" [dict get $held "A 23"] \
    [expr {0.82 + ([dict get $held "A 13"] - 0.82) * exp(-(60.0 - 0.4 - $half) / 10.0)}] 2e-4
check::equal "every hold read" [lsort [dict keys $held]] [lsort {{A 13} {A 23} {A 33} {A 43} {B 10} {B 16} {B 26} {B 36} {B 46}}]
set status [catch {chain_run [lrange $arguments 0 end-1]} output]
check::equal "a missing tone level stops the chain check" [regexp {FATAL} $output] 1
check::fails "held line garbled" {model::held_lines "held A 13 0.7x\n"}

# A chain of 120 ns leaves most of each step on its hold, so a later pair
# starts from the levels of the one before and the search keeps a code
# beside the peak. 3 ns is fast enough.
proc chain_calibration {tau peak} {
    global cases folder image
    set channel [open [file join $cases model_ideal.txt]]
    set text [read $channel]
    close $channel
    if {![regsub -line {^chain_tau_ns 10\.0$} $text "chain_tau_ns $tau" text]} {
        error "model_ideal.txt has no chain_tau_ns line"
    }
    set file [file join $folder chain_$tau.txt]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    exec vvp -N $image +model_params=$file +peak_code=$peak 2>@1
}
proc chosen {output} {
    if {![regexp { code (\d+) best } $output -> code]} {
        error "no chosen code in: $output"
    }
    return $code
}
check::equal "fast chain, peak at 9" [chosen [chain_calibration 3.0 9]] 9
check::equal "fast chain, peak at 4" [chosen [chain_calibration 3.0 4]] 4
check::equal "slow chain misses the peak at 9" [chosen [chain_calibration 120.0 9]] 8
check::equal "slow chain misses the peak at 2" [chosen [chain_calibration 120.0 2]] 1

set status [catch {exec vvp -N $image +model_params=[file join $cases no_such_file.txt] +table 2>@1} output]
check::equal "missing parameter file stops the model" [regexp {FATAL} $output] 1

# Parameter files edited from model_ideal.txt, in the work folder
proc edited_parameters {name substitutions} {
    global cases folder
    set channel [open [file join $cases model_ideal.txt]]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $substitutions {
        if {![regsub -line -all $pattern $text $replacement text]} {
            error "model_ideal.txt has no line for '$pattern'"
        }
    }
    set file [file join $folder $name.txt]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}
proc model_output {file arguments} {
    global image
    catch {exec vvp -N $image +model_params=$file {*}$arguments 2>@1} output
    return $output
}

# a file from before the cap_cmim slopes, the ripple and the corner's passives
foreach name {gm_peak_mim f_input_mim q_input_mim tone_current_mim ripple_ab lspread cmim_corner} {
    set output [model_output [edited_parameters without_$name [list "^$name .*\n" {}]] {+table}]
    check::equal "a file without $name stops the model" [regexp -line {^FATAL.*lacks a parameter} $output] 1
}
set output [model_output [edited_parameters twice [list {^(ripple_ab .*)$} "\\1\nripple_ab 0.0"]] {+table}]
check::equal "a parameter twice stops the model" [regexp -line {^FATAL.*not every parameter once} $output] 1
set output [model_output [edited_parameters negative [list {^cmim_corner .*$} "cmim_corner -1.0"]] {+table}]
check::equal "a negative corner capacitance stops the model" [regexp {FATAL} $output] 1
set output [model_output [edited_parameters ripple [list {^ripple_ab .*$} "ripple_ab 3.5e-3"]] {+table}]
check::equal "ripple read" [regexp -line {^ripple_ab_mv 3.5000$} $output] 1

# cap_cmim 10 % up moves the tank by 0.3 pF at code 5 and the input stage
# along its slopes: 0.21 S at its peak, a resonance at 2.34 GHz and Q 3
set moving [edited_parameters moving [list {^gm_peak_mim .*$} "gm_peak_mim 0.1" {^f_input_mim .*$} "f_input_mim -1.0e9" \
    {^q_input .*$} "q_input 2.0" {^q_input_mim .*$} "q_input_mim 10.0"]]
set output [model_output $moving {+table +cmim_scale=1.1}]
regexp -line {^model_gain 5 (\S+)$} $output -> moved
set transconductance [expr {0.21 / sqrt(1.0 + (3.0 * (2.44 / 2.34 - 2.34 / 2.44)) ** 2)}]
check::near "gain with cap_cmim up" $moved [expr {20 * log10($transconductance / hypot(0.01, 2 * $pi * 2.44e9 * 0.3e-12))}] 1e-3
set output [model_output $moving {+table}]
regexp -line {^model_gain 5 (\S+)$} $output -> kept
check::near "gain at the corner's own cap_cmim" $kept [expr {20 * log10(0.2 / sqrt(1.0 + (2.0 * 0.0) ** 2) / 0.01)}] 1e-3
set output [model_output [edited_parameters fading [list {^tone_current_mim .*$} "tone_current_mim 0.02"]] {+cmim_scale=0.9}]
check::equal "a tone that runs out stops the model" [regexp -line {^FATAL.*runs out} $output] 1

# The hold error moves the held difference in both strobes, as the
# sampler's shift does, and not as the comparator's offset does
proc chosen_code {output} {
    if {![regexp { code (\d+) best (\d+) } $output -> code best]} {
        error "no chosen code in: $output"
    }
    return $code
}
set ideal [file join $cases model_ideal.txt]
set shifted [edited_parameters shifted [list {^sampler_shift .*$} "sampler_shift 1.0e-3"]]
set held [model_output $ideal {+peak_code=9 +hold_error=1.0e-3}]
check::equal "hold error in the calibration line" [regexp { hold_error_mv 1.000 } $held] 1
check::equal "hold error as a sampler shift" [chosen_code $held] [chosen_code [model_output $shifted {+peak_code=9}]]
check::equal "hold error moves the search" [expr {[chosen_code $held] != 9}] 1
check::equal "hold error of the other sign" [chosen_code [model_output $ideal {+peak_code=9 +hold_error=-1.0e-3}]] \
    [chosen_code [model_output [edited_parameters unshifted [list {^sampler_shift .*$} "sampler_shift -1.0e-3"]] {+peak_code=9}]]
check::equal "scales against nominal" [regexp { inductance_nominal 0.9000 cmim_nominal 1.2000 } \
    [model_output [edited_parameters cold [list {^lspread .*$} "lspread 0.9" {^cmim_corner .*$} "cmim_corner 1.2"]] {}]] 1

check::summary
