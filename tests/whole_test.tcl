# Tests of the whole bench's glue and of its small-signal deck on a passive network

source [file join [file dirname [file normalize [info script]]] .. benches whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches model_lib.tcl]
source [file join [file dirname [file normalize [info script]]] check.tcl]

# reading results
set log "junk line\nresult gain_db 21.5\nresult s11_db -12.25\n"
check::equal "two results read" [dict get [whole::results $log {gain_db s11_db}] s11_db] -12.25
check::fails "missing result" {whole::results $log {gain_db nf_db}}
check::fails "garbled number" {whole::results "result gain_db 2l.5\n" {gain_db}}
check::fails "empty value" {whole::results "result gain_db \n" {gain_db}}
check::fails "nan value" {whole::results "result gain_db nan\n" {gain_db}}
check::fails "printed twice" {whole::results "result gain_db 1\nresult gain_db 2\n" {gain_db}}
check::fails "ngspice error" {whole::results "Error: no such vector v(out)\nresult gain_db 1\n" {gain_db}}
check::fails "failed measure" {whole::results " meas tran t_done when v(done)=v(half) rise=1 failed!\nresult gain_db 1\n" {gain_db}}
check::fails "timestep too small" {whole::results "doAnalyses: TRAN:  Timestep too small\nresult gain_db 1\n" {gain_db}}

# code sweep and calibration loss, with the best code before and after the chosen one
set lines {}
foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} gain {10 11 12 13 14 15 16 17 18 17.5 17 16 15 14 13 12} {
    set swing [expr {-8.0 - 0.5 * abs($code - 9)}]
    append lines "sweep $code $gain [format %.3f [expr {2.52 - 0.01 * $code}]] $swing\n"
}
set gains [whole::sweep "ngspice chatter\n$lines"]
set peaks [whole::sweep_peaks $lines]
set swings [whole::sweep_swings $lines]
check::equal "sweep gains" [lrange $gains 7 9] {17 18 17.5}
check::equal "sweep peaks" [lrange $peaks 7 9] {2.450 2.440 2.430}
check::equal "sweep swings" [lrange $swings 8 10] {-8.5 -8.0 -8.5}
check::near "loss below the best" [whole::cal_loss $gains 5] 3.0 1e-9
check::near "loss above the best" [whole::cal_loss $gains 10] 1.0 1e-9
check::near "loss at the best" [whole::cal_loss $gains 8] 0.0 1e-9
check::near "best is the first code" [whole::cal_loss {20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5} 15] 15.0 1e-9
check::near "best is the last code" [whole::cal_loss {5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} 0] 15.0 1e-9
check::fails "sweep short of codes" {whole::sweep "sweep 0 1 2.4 -8\nsweep 1 2 2.4 -8\n"}
check::fails "sweep without a code" {whole::sweep [regsub -line {^sweep 5 .*\n} $lines {}]}
check::fails "sweep out of order" {whole::sweep [string map {"sweep 3 " "sweep 4 "} $lines]}
check::fails "sweep garbled gain" {whole::sweep [string map {"sweep 3 13 " "sweep 3 x "} $lines]}
check::fails "sweep garbled peak" {whole::sweep_peaks [string map {"sweep 3 13 2.490" "sweep 3 13 2.4g0"} $lines]}
check::fails "sweep peak not finite" {whole::sweep [string map {"sweep 3 13 2.490" "sweep 3 13 nan"} $lines]}
check::fails "sweep line without its peak" {whole::sweep [string map {"sweep 3 13 2.490" "sweep 3 13"} $lines]}
check::fails "sweep line without its swing" {whole::sweep [string map {"sweep 3 13 2.490 -11.0" "sweep 3 13 2.490"} $lines]}
check::fails "sweep swing not finite" {whole::sweep_swings [string map {"sweep 3 13 2.490 -11.0" "sweep 3 13 2.490 -inf"} $lines]}
check::fails "sweep line with a field too many" {whole::sweep [string map {"sweep 3 13 2.490 -11.0" "sweep 3 13 2.490 -11.0 1"} $lines]}
check::fails "sweep code printed twice" {whole::sweep "$lines[lindex [split $lines \n] 15]\n"}
check::fails "code outside the sweep" {whole::cal_loss $gains 16}
check::fails "code not a number" {whole::cal_loss $gains ""}

# codes within the dead zone of the best, code 8 at 18 dB
check::equal "dead zone of nothing" [whole::latchable $gains $peaks 0.0] {{8 18 2.440}}
check::equal "dead zone to an equal gain" [whole::latchable $gains $peaks 0.5] {{8 18 2.440} {9 17.5 2.430}}
check::equal "dead zone over four codes" [lmap row [whole::latchable $gains $peaks 1.0] {lindex $row 0}] {7 8 9 10}
check::equal "best at the end code" [lmap row [whole::latchable {9 8 7} {2.5 2.4 2.3} 1.5] {lindex $row 0}] {0 1}
check::fails "negative dead zone" {whole::latchable $gains $peaks -0.1}
check::fails "dead zone not a number" {whole::latchable $gains $peaks nan}
check::fails "a code without its peak" {whole::latchable $gains [lrange $peaks 0 14] 0.5}

# ranked by the tone at out, the best is code 9 where the gain's is code 8
check::equal "search's own ranking" [whole::latchable $swings $peaks 0.0] {{9 -8.0 2.430}}
check::equal "search's dead zone" [lmap row [whole::latchable $swings $peaks 0.6] {lindex $row 0}] {8 9 10}

# detector slope and dead zone
check::near "slope" [whole::slope 0.700 0.690 0.5] 20.0 1e-9
check::fails "det rising with the tone" {whole::slope 0.690 0.700 0.5}
check::fails "det flat" {whole::slope 0.7 0.7 0.5}
check::fails "slope of a garbled level" {whole::slope 0.7 "" 0.5}
check::near "dead zone" [whole::dead_zone 5.0 1.0 3.0 20.0] 0.5 1e-12
check::near "dead zone without ripple" [whole::dead_zone 5.0 1.0 0.0 14.0] 0.5 1e-12
check::fails "dead zone without slope" {whole::dead_zone 5.0 1.0 3.0 0.0}
check::fails "negative ripple" {whole::dead_zone 5.0 1.0 -3.0 20.0}
check::fails "ripple not a number" {whole::dead_zone 5.0 1.0 inf 20.0}

# the detector deck's level sweep
set levels {0.142 0.15 0.158}
check::equal "transfer read" [whole::transfer "transfer 0.142 0.71\njunk\ntransfer 0.15 0.70\ntransfer 0.158 0.69\n" $levels] {0.71 0.70 0.69}
check::fails "transfer short of a level" {whole::transfer "transfer 0.142 0.71\ntransfer 0.15 0.70\n" $levels}
check::fails "transfer at another level" {whole::transfer "transfer 0.142 0.71\ntransfer 0.2 0.70\ntransfer 0.158 0.69\n" $levels}
check::fails "transfer garbled" {whole::transfer "transfer 0.142 0.71\ntransfer 0.15 0.7o\ntransfer 0.158 0.69\n" $levels}
check::fails "transfer level too many" {whole::transfer "transfer 0.142 0.71\ntransfer 0.15 0.70\ntransfer 0.158 0.69\ntransfer 0.2 0.6\n" $levels}
set text [whole::level_sweep [whole::compose [file join $check::root benches detector.sp] {} {}] $levels]
check::equal "levels put in" [regexp -line {^foreach level 0.142 0.15 0.158$} $text] 1
check::equal "settling run left out" [regexp {alterparam delay|swing150_mv} $text] 0
check::equal "deck still closed" [regexp {\n\.endc\n} $text] 1
check::fails "deck without a level sweep" {whole::level_sweep "* none\n.control\n.endc\n.end\n" $levels}

# hold instants of the steps that ran
set holds "hold 1 500.5 560.5\nhold 2 700.5 760.5\n"
set instants [whole::hold_instants $holds 2 3]
check::equal "two steps ran" [llength $instants] 2
check::near "second B instant" [lindex $instants 1 1] 760.5e-9 1e-15
check::equal "four steps ran" [llength [whole::hold_instants "${holds}hold 3 900 960\nhold 4 1100 1160\n" 4 5]] 4
check::fails "no hold instant" {whole::hold_instants "" 0 1}
check::fails "hold lines short of the falls" {whole::hold_instants $holds 3 4}
check::fails "B without its settling fall" {whole::hold_instants $holds 2 2}
check::fails "five steps" {whole::hold_instants "${holds}hold 3 900 960\nhold 4 1100 1160\nhold 5 1300 1360\n" 5 6}
check::fails "hold line garbled" {whole::hold_instants [string map {760.5 76o.5} $holds] 2 3}
check::fails "B before A" {whole::hold_instants [string map {760.5 690} $holds] 2 3}
check::fails "steps out of order" {whole::hold_instants [string map {"hold 2" "hold 3"} $holds] 2 3}
check::fails "fall count not whole" {whole::hold_instants $holds 2.5 3}

# A-B ripple from holds on a grid of 40 points a period. Both carry 2 mV of
# tone while tracking. Step 1: A keeps 3 mV over its average and B -1 mV.
# Step 2: A keeps 1 mV and B 0.5 mV.
set period [expr {1.0 / 2.44e9}]
set step [expr {$period / 40}]
set text "time det hold_a hold_b\n"
for {set index 0} {$index < 4000} {incr index} {
    set time [expr {$index * $step}]
    set tone [expr {0.002 * sin(2 * $model::pi * 2.44e9 * $time + 0.3)}]
    set a [expr {$index < 1000 ? 0.6 + $tone : $index < 2000 ? 0.603 : $index < 3000 ? 0.62 + $tone : 0.621}]
    set b [expr {$index < 1500 ? 0.65 + $tone : $index < 2500 ? 0.649 : $index < 3500 ? 0.64 + $tone : 0.6405}]
    append text [format "%.9e 0.5 %.6f %.6f\n" $time $a $b]
}
set instants [list [list [expr {1000 * $step}] [expr {1500 * $step}]] [list [expr {3000 * $step}] [expr {3500 * $step}]]]
check::near "A-B ripple, worst step" [whole::ripple_ab $text $instants $period] 0.004 2e-6
check::near "A-B ripple, second step" [whole::ripple_ab $text [lrange $instants 1 1] $period] 0.0005 2e-6
check::fails "ripple without a hold instant" {whole::ripple_ab $text {} $period}
check::fails "hold instant past the file" {whole::ripple_ab $text [list [list [expr {3000 * $step}] [expr {3990 * $step}]]] $period}
check::fails "holds file garbled" {whole::ripple_ab [string map {" 0.5 " " 0.5x "} $text] $instants $period}

# clock edges after done, checked against the pin's running clock
check::equal "gated clock edges" [whole::gated_edges 25 0 1.0 1.5 0.02] 0
check::equal "gated clock edges, some" [whole::gated_edges 25 3 1.0 1.5 0.02] 3
check::fails "pin edges counted twice" {whole::gated_edges 50 0 1.0 1.5 0.02}
check::fails "pin edges missing" {whole::gated_edges 0 0 1.0 1.5 0.02}
check::fails "end before done" {whole::gated_edges 0 0 1.5 1.0 0.02}
check::fails "edge count not a number" {whole::gated_edges 25 "" 1.0 1.5 0.02}

# deck composition
set deck [file join $check::root benches whole_ac.sp]
set text [whole::compose $deck {{.param vdd=1.2}} [dict create ../spice/naptune.spice /elsewhere/n.spice]]
check::equal "set-up replaced" [regexp {\.lib cornerMOSlv} $text] 0
check::equal "include swapped" [regexp {\.include "/elsewhere/n.spice"} $text] 1
check::equal "relative include made absolute" [regexp "\\.include \"[file join $check::root benches mixer_pair.spice]\"" $text] 1
set broken [file join $check::work broken.sp]
set channel [open $broken w]
puts $channel "* no set-up block\n.end"
close $channel
check::fails "deck without a set-up block" {whole::compose $broken {} {}}

# the small-signal deck on the passive stand-in, against hand figures
proc passive_run {name replacements} {
    set folder [file join $check::work $name]
    file mkdir $folder
    set text [whole::compose [file join $check::root benches whole_ac.sp] \
        [list ".param vdd=1.2 lspread=1.0" ".include \"[file join $check::root spice inductors.spice]\"" \
            ".lib cornerMOSlv.lib mos_tt" ".include sg13g2_stdcell.spice"] $replacements]
    regsub -line {^\.param code=\d+ lg=\S+} $text ".param code=3 lg=1e-15" text
    whole::spiceinit $folder
    return [whole::run $folder passive $text]
}
set cases [file join $check::root tests cases]
set stand_ins [dict create ../spice/naptune.spice [file join $cases passive_naptune.spice] \
    mixer_pair.spice [file join $cases open_mixer.spice]]
set log [passive_run passive $stand_ins]
set figures [whole::results $log {gain_db peak_ghz nf_db s11_db k_min delta_max k_chosen delta_chosen code0_ghz code15_ghz}]
check::near "passive gain" [dict get $figures gain_db] -3.522 0.02
check::near "passive peak" [dict get $figures peak_ghz] 2.44 0.005
check::near "passive noise figure" [dict get $figures nf_db] 6.133 0.05
check::near "passive S11" [dict get $figures s11_db] -12.04 0.15
check::near "passive Rollett K" [dict get $figures k_chosen] 2.0 0.03
check::near "passive Delta" [dict get $figures delta_chosen] 0.25 0.01
check::near "least K, at code 0" [dict get $figures k_min] 1.7 0.03
check::near "greatest Delta, at code 15" [dict get $figures delta_max] 0.398 0.01
check::near "passive tank, code 0" [dict get $figures code0_ghz] 2.44 0.0041
check::near "passive tank, code 15" [dict get $figures code15_ghz] 2.44 0.0041
set gains [whole::sweep $log]
set peaks [whole::sweep_peaks $log]
check::near "passive code sweep" [whole::cal_loss $gains 3] 0.0 1e-6
check::near "passive gain of every code" [tcl::mathfunc::min {*}$gains] -3.522 0.02
check::near "passive peak, lowest code" [tcl::mathfunc::min {*}$peaks] 2.44 0.0011
check::near "passive peak, highest code" [tcl::mathfunc::max {*}$peaks] 2.44 0.0011
set swings [whole::sweep_swings $log]
check::near "passive tone, best code" [lindex $swings 5] -26.021 0.01
check::near "passive tone, a code below" [lindex $swings 4] -26.467 0.01
check::near "passive tone, a code above" [lindex $swings 6] -26.467 0.01
check::equal "passive search ranking" [lmap row [whole::latchable $swings $peaks 0.5] {lindex $row 0}] {4 5 6}

# a stand-in that is missing must fail the run
dict set stand_ins ../spice/naptune.spice [file join $cases no_such_file.spice]
check::fails "missing netlist" {whole::results [passive_run missing $stand_ins] {gain_db}}

# the calibration transient on a passive stand-in, with the logic and its buffers
proc passive_tran {name stand_in} {
    set cases [file join $check::root tests cases]
    set folder [file join $check::work $name]
    file mkdir $folder
    set text [whole::compose [file join $check::root benches whole_tran.sp] \
        [list ".param vdd=1.2 lspread=1.0" ".include \"[file join $check::root spice inductors.spice]\"" \
            ".lib cornerMOSlv.lib mos_tt" ".include sg13g2_stdcell.spice"] \
        [dict create ../spice/naptune.spice [file join $cases $stand_in] \
            mixer_pair.spice [file join $cases open_mixer.spice]]]
    regsub -line {^\.param lg=\S+} $text ".param lg=1e-15" text
    # the stand-in's detector is worked out for a 0.2 V tone
    if {![regsub -line {cal_amp=\S+} $text "cal_amp=0.2" text]} {
        error "whole_tran.sp has no cal_amp"
    }
    file copy -force [file join $check::root build rtl peak_search.vvp] $folder
    whole::spiceinit $folder
    return [whole::run $folder $name $text]
}
set folder [file join $check::work passive_tran]
set status [catch {passive_tran passive_tran passive_naptune_holds.spice} log]
check::equal "passive transient ran" $status 0
set figures [whole::results $log {code cal_us tran_gain_db power_mw core_pre_ma cal_out_mv cal_pin_mv cal_swing_mv
    clk_edges clock_gated_edges done_us end_us last_code track_a_falls track_b_falls}]
check::equal "no gated clock edge after done" [whole::gated_edges [dict get $figures clk_edges] \
    [dict get $figures clock_gated_edges] [dict get $figures done_us] [dict get $figures end_us] 0.02] 0
check::equal "tie at the first step" [dict get $figures code] 7
check::near "time of a first-step tie" [dict get $figures cal_us] 0.38 0.021
check::near "passive transient gain" [dict get $figures tran_gain_db] -3.522 0.05
check::near "passive core current" [dict get $figures core_pre_ma] 4.962 0.02
check::near "passive power" [dict get $figures power_mw] 6.07 0.03
check::near "no tone without a path" [dict get $figures cal_out_mv] 0.0 0.01
check::near "no tone back at the pin" [dict get $figures cal_pin_mv] 0.0 0.01
check::near "detector drop" [dict get $figures cal_swing_mv] 150.0 2.0
check::equal "code of the tie's B hold" [dict get $figures last_code] 8
set instants [whole::hold_instants $log [dict get $figures track_a_falls] [dict get $figures track_b_falls]]
check::equal "one step ran" [llength $instants] 1
set channel [open [file join $folder holds]]
set holds [read $channel]
close $channel
check::near "stand-in's A-B ripple" [whole::ripple_ab $holds $instants $period] 0.004 0.05e-3

# a circuit without the hold nodes voids the transient
check::fails "transient without holds" {whole::results [passive_tran passive_no_holds passive_naptune_tran.spice] {code}}

# the IP3 deck on stand-ins with a known cubic term, whose out carries 1.2 V
# of DC as the tank's does: the readings must be those of the cubic alone
proc iip3_run {name stand_in} {
    set folder [file join $check::work $name]
    file mkdir $folder
    set cases [file join $check::root tests cases]
    set text [whole::compose [file join $check::root benches iip3.sp] \
        [list ".param vdd=1.2 lspread=1.0" ".include \"[file join $check::root spice inductors.spice]\""] \
        [dict create ../spice/naptune.spice [file join $cases $stand_in] \
            mixer_pair.spice [file join $cases open_mixer.spice]]]
    regsub -line {^\.param code=\d+ lg=\S+} $text ".param code=5 lg=1e-15" text
    whole::spiceinit $folder
    return [whole::run $folder $name $text]
}

# the deck prints 'name = value', read here as the bench's results
proc iip3_figures {log} {
    regsub -all -line {^(\w+) = } $log {result \1 } log
    return [whole::results $log {code level1_dbm level1_iip3_dbm level2_dbm level2_iip3_dbm
        level3_dbm level3_iip3_dbm im3_slope iip3_dbm}]
}

# expanding, so the lowest level gives the worst intercept
set status [catch {iip3_run cubic cubic_naptune.spice} log]
check::equal "cubic stand-in ran" $status 0
set figures [iip3_figures $log]
check::equal "code of most gain" [dict get $figures code] 11
check::equal "levels" [list [dict get $figures level1_dbm] [dict get $figures level2_dbm] \
    [dict get $figures level3_dbm]] {-40 -35 -30}
check::near "intercept at -40 dBm" [dict get $figures level1_iip3_dbm] -19.872 0.02
check::near "intercept at -35 dBm" [dict get $figures level2_iip3_dbm] -19.606 0.02
check::near "intercept at -30 dBm" [dict get $figures level3_iip3_dbm] -18.861 0.02
check::near "third-order slope" [dict get $figures im3_slope] 3.0 0.05
check::near "worst intercept, first level" [dict get $figures iip3_dbm] -19.872 0.02

# compressing, so the highest level gives the worst intercept
set status [catch {iip3_run cubic_compressive cubic_compressive_naptune.spice} compressive_log]
check::equal "compressive stand-in ran" $status 0
set figures [iip3_figures $compressive_log]
check::near "compressive intercept at -40 dBm" [dict get $figures level1_iip3_dbm] -20.132 0.02
check::near "compressive intercept at -30 dBm" [dict get $figures level3_iip3_dbm] -21.549 0.02
check::near "compressive third-order slope" [dict get $figures im3_slope] 3.0 0.05
check::near "worst intercept, last level" [dict get $figures iip3_dbm] -21.549 0.02

# a run without a result, and a result that is missing or garbled
check::fails "no path to out" {iip3_run open open_naptune.spice}
check::fails "uneven steps" {iip3_run uneven cubic_uneven_naptune.spice}
check::fails "IP3 stand-in missing" {iip3_run missing no_such_file.spice}
check::fails "intercept missing" {iip3_figures [regsub -line {^iip3_dbm = .*$} $log {}]}
check::fails "intercept garbled" {iip3_figures [regsub -line {^iip3_dbm = .*$} $log {iip3_dbm = -1g.87}]}
check::fails "intercept not finite" {iip3_figures [regsub -line {^iip3_dbm = .*$} $log {iip3_dbm = -inf}]}
check::fails "slope missing" {iip3_figures [regsub -line {^im3_slope = .*$} $log {}]}
check::fails "intercept printed twice" {iip3_figures "$log\niip3_dbm = -5.0\n"}

check::summary
