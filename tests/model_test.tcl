# Tests of the model bench's fits and of the model's gain on a tank with a known answer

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

# detector transfer lines
set log "transfer 0 1.0\ntransfer 0.02 0.99\ntransfer 0.05 0.95\nnoise\ntransfer 0.1 0.9\n"
lassign [model::detector_transfer $log 4] inputs levels
check::equal "transfer inputs" $inputs {0 0.02 0.05 0.1}
check::equal "transfer levels" $levels {1.0 0.99 0.95 0.9}
check::fails "transfer short" {model::detector_transfer $log 9}
check::fails "transfer inputs fall" {model::detector_transfer "transfer 0.1 1\ntransfer 0.05 0.9\n" 2}
check::fails "transfer garbled" {model::detector_transfer "transfer 0 1\ntransfer 0.05 x\n" 2}

# printed figures and the offset bench's thresholds
set printed [model::printed "offset_swap0_mv = 3.0\noffset_swap1_mv = -1.0\nother = 2\n" {offset_swap0_mv offset_swap1_mv}]
check::near "printed value" [dict get $printed offset_swap1_mv] -1.0 1e-12
check::fails "printed value missing" {model::printed "offset_swap0_mv = 3.0\n" {offset_swap0_mv offset_swap1_mv}}
check::fails "printed value garbled" {model::printed "settle_ns = nan\n" {settle_ns}}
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
# A residue is added to the hold it belongs to, with its sign. 0.2 V on the
# hold of the better code turns the search away from the peak, and on the
# other hold it only widens the difference.
proc residue_run {name value peak} {
    global cases folder image
    set channel [open [file join $cases model_ideal.txt]]
    set text [read $channel]
    close $channel
    if {![regsub -line "^$name 0.0$" $text "$name $value" text]} {
        error "model_ideal.txt has no line $name"
    }
    set file [file join $folder residue_$name.txt]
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
check::equal "first B high, peak at 9" [expr {[chosen [residue_run residue_first_b 0.2 9]] < 8}] 1
check::equal "first B low, peak at 9" [chosen [residue_run residue_first_b -0.2 9]] 9
check::equal "first A high, peak at 6" [expr {[chosen [residue_run residue_first_a 0.2 6]] > 7}] 1
check::equal "first A low, peak at 6" [chosen [residue_run residue_first_a -0.2 6]] 6
check::equal "jump high, peak at 9" [expr {[chosen [residue_run residue_jump 0.2 9]] != 9}] 1
# after the first pair every B reads worse, so the search keeps lowering hi
check::equal "step high, peak at 9" [chosen [residue_run residue_step 0.2 9]] 8
check::equal "step low, peak at 13" [expr {[chosen [residue_run residue_step -0.2 13]] != 13}] 1

set status [catch {exec vvp -N $image +model_params=[file join $cases no_such_file.txt] +table 2>@1} output]
check::equal "missing parameter file stops the model" [regexp {FATAL} $output] 1

check::summary
