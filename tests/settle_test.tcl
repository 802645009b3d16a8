# Tests of the settle bench's residue measurement on a stand-in with hand figures

source [file join [file dirname [file normalize [info script]]] .. benches whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] check.tcl]

set cases [file join $check::root tests cases]
set deck [file join $check::root benches settle.sp]

# The bench on the stand-in, with its det levels and hold B's resistor
proc settle_run {name top step rb stand_in} {
    set folder [file join $check::work $name]
    file mkdir $folder
    set text [whole::compose $::deck \
        [list ".param vdd=1.2 lspread=1.0" ".include \"[file join $check::root spice inductors.spice]\"" \
            ".lib cornerMOSlv.lib mos_tt" ".include sg13g2_stdcell.spice" \
            ".param settle_top=$top settle_step=$step settle_rb=$rb"] \
        [dict create ../spice/naptune.spice $stand_in \
            mixer_pair.spice [file join $::cases open_mixer.spice]]]
    if {![regsub -line {^\.param lg=\S+ cal_amp=\S+$} $text ".param lg=1e-15 cal_amp=0.2" text]} {
        error "settle.sp has no lg and cal_amp line"
    }
    whole::spiceinit $folder
    return [whole::run $folder settle $text]
}

# Hand figures. Levels are top - step * code, and each hold starts empty.
# Both holds follow code 7 through the 160 ns wait, A goes on for 60 ns more
# and B then tracks code 8 for 60 ns. A tracks code 3 and B code 4 for 60 ns,
# and then each code again for 160 ns. Hold A has a 20 ns time constant and
# hold B its own. A track from V0 toward V ends at V + (V0 - V) exp(-T/tau).
proc hand {top step tau_b} {
    set track {{level start time tau} {expr {$level + ($start - $level) * exp(-$time / $tau)}}}
    foreach code {7 8 3 4} {
        set level($code) [expr {$top - $step * $code}]
    }
    set a_7 [apply $track $level(7) 0.0 220e-9 20e-9]
    set a_3 [apply $track $level(3) $a_7 60e-9 20e-9]
    set a_7_long [apply $track $level(7) $a_3 160e-9 20e-9]
    set a_3_long [apply $track $level(3) $a_7_long 160e-9 20e-9]
    set b_wait [apply $track $level(7) 0.0 160e-9 $tau_b]
    set b_8 [apply $track $level(8) $b_wait 60e-9 $tau_b]
    set b_4 [apply $track $level(4) $b_8 60e-9 $tau_b]
    set b_8_long [apply $track $level(8) $b_4 160e-9 $tau_b]
    set b_4_long [apply $track $level(4) $b_8_long 160e-9 $tau_b]
    return [dict create residue_0to7_mv [expr {1000 * ($a_7 - $a_7_long)}] \
        residue_7to8_mv [expr {1000 * ($b_8 - $b_8_long)}] \
        residue_8to3_mv [expr {1000 * ($a_3 - $a_3_long)}] \
        residue_3to4_mv [expr {1000 * ($b_4 - $b_4_long)}]]
}

set names {residue_0to7_mv residue_7to8_mv residue_8to3_mv residue_3to4_mv residue_mv det_idle_mv tone_mv}
set stand_in [file join $cases settle_naptune.spice]

# High levels: the third kind is the worst, about -19.8 mV against -0.14,
# +4.8 and -19.5 mV
set log [settle_run high 1.3 0.1 20k $stand_in]
set figures [whole::figures $log $names]
set expected [hand 1.3 0.1 20e-9]
dict for {name value} $expected {
    check::near "high levels, $name" [dict get $figures $name] $value [expr {0.02 * abs($value)}]
}
check::near "high levels, worst is the third" [dict get $figures residue_mv] \
    [expr {abs([dict get $expected residue_8to3_mv])}] 0.4
check::near "idle detector level" [dict get $figures det_idle_mv] 1300.0 0.1
check::near "tone at the tank" [dict get $figures tone_mv] 200.0 1.0

# Low levels and a slower hold B: the last kind is the worst, about -34.8 mV
# against -0.13, +8.4 and -19.8 mV
set log [settle_run low 0.9 0.1 25k $stand_in]
set figures [whole::figures $log $names]
set expected [hand 0.9 0.1 25e-9]
dict for {name value} $expected {
    check::near "low levels, $name" [dict get $figures $name] $value [expr {0.02 * abs($value)}]
}
check::near "low levels, worst is the last" [dict get $figures residue_mv] \
    [expr {abs([dict get $expected residue_3to4_mv])}] 0.7

# a hold that is not there, and a netlist that is not there
set broken [file join $check::work settle_no_hold_b.spice]
set channel [open $stand_in]
set text [read $channel]
close $channel
set channel [open $broken w]
puts $channel [regsub -all -line {^\S+_b .*$} $text ""]
close $channel
check::fails "hold B missing" {whole::figures [settle_run no_hold_b 1.3 0.1 20k $broken] $names}
check::fails "netlist missing" {whole::figures [settle_run no_netlist 1.3 0.1 20k [file join $cases no_such_file.spice]] $names}

check::summary
