# Tests of the match bench: device descriptions, code and S11 picking, and its deck on a tuned stand-in

source [file join [file dirname [file normalize [info script]]] .. benches whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches match_lib.tcl]
source [file join [file dirname [file normalize [info script]]] check.tcl]

set cases [file join $check::root tests cases]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# numbers
check::near "number with a suffix" [match::number 4.4u] 4.4e-6 1e-18
check::near "number with an exponent" [match::number 44.5e-6] 44.5e-6 1e-18
check::near "number in meg" [match::number 1MEG] 1e6 1e-6
check::near "number in milli" [match::number 2m] 2e-3 1e-15
check::fails "number with an unknown suffix" {match::number 3x}
check::fails "number that is a word" {match::number width}

# the extracted subcircuit
set extracted_text [read_file [file join $cases match_extracted.spice]]
set schematic_text [read_file [file join $cases match_schematic.spice]]
lassign [match::subckt "* cells\n$extracted_text\n.subckt other a\n.ends" core] before core after
check::equal "subcircuit lines, continuation joined" [llength $core] 15
check::equal "text before the subcircuit" [string trim $before] "* cells\n* core, extracted"
check::equal "text after the subcircuit" [string trim $after] ".subckt other a\n.ends"
check::fails "subcircuit missing" {match::subckt $extracted_text nocore}
check::fails "subcircuit twice" {match::subckt "$extracted_text\n$extracted_text" core}
check::fails "continuation with nothing before it" {match::lines "+ w=1u"}

proc mos_lines {lines} {
    set found {}
    foreach line $lines {
        if {[dict get [match::element $line] kind] eq "mos"} {
            lappend found $line
        }
    }
    return $found
}

proc without_mos {lines} {
    set found {}
    foreach line $lines {
        if {[dict get [match::element $line] kind] ne "mos"} {
            lappend found $line
        }
    }
    return $found
}

# (c): every MOS in the RF model, once, and nothing else touched
set rf [match::rf_fingers $core]
check::equal "RF model, line count" [llength $rf] [llength $core]
check::equal "RF model, every finger" [llength [lsearch -all -regexp $rf {rfmode=1$}]] 8
check::equal "RF model, rfmode once a line" [llength [lsearch -all -regexp $rf {rfmode=.*rfmode=}]] 0
check::equal "RF model, old rfmode replaced" [llength [lsearch -all $rf *rfmode=0*]] 0
check::equal "RF model, other lines kept" [without_mos $rf] [without_mos $core]
check::equal "RF model, joined finger" [lindex $rf 5] \
    "X4 out vdd xamp_mid vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u  w=2u l=0.13u pre_layout=0 rfmode=1"

# (b): the schematic's devices on the extracted nets, dummy and passives kept
set expected_devices [list \
    "xamp_xm1 xamp_mid xamp_gate tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=1.9p ad=1.6p ps=14u pd=11u" \
    "xamp_xm2 out vdd xamp_mid vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.1p ad=0.8p ps=8u pd=5u" \
    "xmp out bit vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"]
set dummy "X6 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0 ps=0 w=2u l=0.13u pre_layout=0"
set schematic_core [match::schematic_fingers $core $schematic_text]
check::equal "schematic devices, MOS lines" [mos_lines $schematic_core] [list $dummy {*}$expected_devices]
check::equal "schematic devices, other lines kept" [without_mos $schematic_core] [without_mos $core]
check::equal "schematic devices, subcircuit lines" \
    [list [lindex $schematic_core 0] [lindex $schematic_core end]] [list [lindex $core 0] [lindex $core end]]

# (d): the same in the RF model
set rf_schematic [match::schematic_fingers $core $schematic_text 1]
check::equal "RF schematic devices" [mos_lines $rf_schematic] \
    [lmap line [list $dummy {*}$expected_devices] {string cat $line " rfmode=1"}]

# a schematic or extraction that does not match must fail
check::fails "terminal with no extracted net" {
    match::schematic_fingers $core [string map {"XM1 mid gate tail" "XM1 mid gate foot"} $schematic_text]
}
check::fails "inner net with no extracted net" {
    match::schematic_fingers $core [string map {"XM1 mid gate" "XM1 middle gate"} $schematic_text]
}
check::fails "a finger short" {match::schematic_fingers [lreplace $core 3 3] $schematic_text}
check::fails "a finger too wide" {
    match::schematic_fingers [lreplace $core 3 3 [string map {w=2u w=2.5u} [lindex $core 3]]] $schematic_text
}
check::fails "extracted finger with no schematic device" {
    match::schematic_fingers [linsert $core 1 \
        "X20 out in vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u"] $schematic_text
}
check::fails "schematic device with no extracted fingers" {
    match::schematic_fingers [lsearch -all -inline -not $core *sg13_lv_pmos*] $schematic_text
}
check::fails "schematic length differs" {
    match::schematic_fingers $core [string map {"w=1u l=0.26u" "w=1u l=0.13u"} $schematic_text]
}
check::fails "schematic ports differ" {
    match::schematic_fingers $core [string map {".subckt core in out tail bit" ".subckt core in out bit tail"} $schematic_text]
}
check::fails "schematic without the cell" {match::schematic_fingers $core [string map {core kernel} $schematic_text]}
check::fails "schematic device of an unknown kind" {
    match::schematic_fingers $core [string map {sg13_lv_pmos nokit_pmos} $schematic_text]
}

# garbled or unknown lines must fail in both rewrites
foreach {name line} {
    "MOS with three terminals" "X30 out vdd vss sg13_lv_nmos w=2u l=0.13u"
    "MOS without a width" "X30 out vdd mid vss sg13_lv_nmos l=0.13u"
    "garbled width" "X30 out vdd mid vss sg13_lv_nmos w=2x l=0.13u"
    "garbled parameter" "X30 out vdd mid vss sg13_lv_nmos w=2u l=0.13u =3"
    "device of an unknown kind" "X30 out vdd mid vss nokit_nmos w=2u l=0.13u"
    "capacitor without a value" "Cw9 out vss"
    "capacitor with a word for a value" "Cw9 out vss big"
    "element of an unknown letter" "Q1 out in vss npn"
    "instance without nets" "X31 cap_cmim l=10u w=10u"
    "unbalanced brace" "X32 out \{vss cap_cmim l=10u w=10u"
} {
    set broken [linsert $core 2 $line]
    check::fails "$name, RF model" {match::rf_fingers $broken}
    check::fails "$name, schematic devices" {match::schematic_fingers $broken $schematic_text}
}
check::fails "no MOS to put in the RF model" {match::rf_fingers [without_mos $core]}
check::fails "not a subcircuit" {match::schematic_fingers [lrange $core 1 end] $schematic_text}

# the code of most gain, unequal values in both orders, and ties
set rising {10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25}
check::equal "best code, rising" [match::best_code $rising] 15
check::equal "best code, falling" [match::best_code [lreverse $rising]] 0
set near {10 11 12 13 20.01 15 16 17 18 20 14 13 12 11 10 9}
check::equal "best code, lower one higher" [match::best_code $near] 4
check::equal "best code, upper one higher" [match::best_code [lreplace [lreplace $near 4 4 20] 9 9 20.01]] 9
check::equal "best code, a tie takes the lower" [match::best_code [lreplace $near 9 9 20.01]] 4
check::fails "best code, a code short" {match::best_code [lrange $rising 1 end]}
check::fails "best code, garbled gain" {match::best_code [lreplace $rising 3 3 1x]}

# the worst S11, unequal values in both orders
check::near "worst S11, last" [match::worst_s11 {-12.5 -10.25 -9.75}] -9.75 1e-12
check::near "worst S11, first" [match::worst_s11 {-9.75 -10.25 -12.5}] -9.75 1e-12
check::near "worst S11, middle" [match::worst_s11 {-12.5 -8.5 -12.75}] -8.5 1e-12
check::fails "worst S11 of nothing" {match::worst_s11 {}}
check::fails "worst S11, garbled" {match::worst_s11 {-12 x}}

# reading a deck's log
proc spread_log {spread gains chosen check s11} {
    set log ""
    set code 0
    foreach gain $gains {
        append log "sweep $spread $code $gain\n"
        incr code
    }
    append log "chosen $spread $chosen\nfigure $spread peak_ghz 2.436\nfigure $spread gain_check_db $check\n"
    append log "figure $spread nf_db 1.25\n"
    set frequency 2.40e9
    foreach value $s11 {
        append log "s11 $spread $frequency $value\n"
        set frequency [expr {$frequency + 1e7}]
    }
    return $log
}
set band {-11 -10.5 -10.25 -10 -9.5 -9.75 -10 -10.5 -11}
set log "[spread_log 1 $near 4 20.01 $band][spread_log 0.9 $rising 15 25.005 $band]"
set figures [match::figures $log {1 0.9}]
check::equal "log, code" [dict get $figures 1 code] 4
check::near "log, gain at the code" [dict get $figures 1 gain_db] 20.01 1e-12
check::near "log, worst S11" [dict get $figures 1 s11_db] -9.5 1e-12
check::near "log, peak" [dict get $figures 1 peak_ghz] 2.436 1e-12
check::near "log, noise figure" [dict get $figures 1 nf_db] 1.25 1e-12
check::equal "log, second spread's code" [dict get $figures 0.9 code] 15
check::fails "log, deck chose another code" {match::figures [spread_log 1 $near 9 20.01 $band] 1}
check::fails "log, gain sweeps disagree" {match::figures [spread_log 1 $near 4 20.5 $band] 1}
check::fails "log, S11 point missing" {match::figures [spread_log 1 $near 4 20.01 [lrange $band 1 end]] 1}
check::fails "log, garbled S11" {match::figures [spread_log 1 $near 4 20.01 [lreplace $band 2 2 nan]] 1}
check::fails "log, a spread missing" {match::figures $log {1 0.9 1.1}}
check::fails "log, a spread not run" {match::figures $log {1}}
check::fails "log, codes out of order" {match::figures [string map {"sweep 1 3 " "sweep 1 5 "} $log] {1 0.9}}
check::fails "log, noise figure missing" {match::figures [string map {"figure 1 nf_db" "figure 1 nf"} $log] {1 0.9}}
check::fails "log, ngspice error" {match::figures "Error: no such vector v(out_a)\n$log" {1 0.9}}
check::fails "log, empty" {match::figures "" {1}}

# The deck on the tuned stand-in, against hand figures. With copy B's output
# port behind its 100 pF block, Zin = R1 + (R2 || tank || (50 + block)).
proc s11_db {frequency inductance capacitance} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set tank [expr {$omega * $capacitance - 1.0 / ($omega * $inductance)}]
    set port_r 50.0
    set port_x [expr {-1.0 / ($omega * 100e-12)}]
    set port_size [expr {$port_r * $port_r + $port_x * $port_x}]
    set g [expr {1.0 / 100 + $port_r / $port_size}]
    set b [expr {$tank - $port_x / $port_size}]
    set size [expr {$g * $g + $b * $b}]
    set in_r [expr {50 + $g / $size}]
    set in_x [expr {-$b / $size}]
    set reflection [expr {hypot($in_r - 50, $in_x) / hypot($in_r + 50, $in_x)}]
    return [expr {20 * log10($reflection)}]
}

proc tuned_run {name tank_code spreads} {
    set folder [file join $check::work $name]
    file mkdir $folder
    set stand_in [file join $folder match_naptune.spice]
    write_file $stand_in [regsub -line {^\.param tank_code=\d+} \
        [read_file [file join $check::root tests cases match_naptune.spice]] ".param tank_code=$tank_code"]
    set text [whole::compose [file join $check::root benches match.sp] \
        [list ".param vdd=1.2 lspread=1.0" ".include \"[file join $check::root spice inductors.spice]\"" \
            ".lib cornerMOSlv.lib mos_tt" ".include sg13g2_stdcell.spice"] \
        [dict create ../spice/naptune.spice $stand_in mixer_pair.spice [file join $check::root tests cases open_mixer.spice]]]
    regsub -line {^\.param code=\d+ lg=\S+} $text ".param code=8 lg=1e-15" text
    regsub -line {^foreach spread .*$} $text "foreach spread $spreads" text
    whole::spiceinit $folder
    return [whole::run $folder $name $text]
}

set inductance 0.25e-9
set cres 17.0185e-12
set cunit 0.4e-12
foreach tank_code {3 12} {
    set status [catch {match::figures [tuned_run tuned_$tank_code $tank_code "1 0.9"] {1 0.9}} figures]
    check::equal "tuned stand-in at code $tank_code ran" $status 0
    if {$status} {
        puts $figures
        continue
    }
    set worst -100
    foreach frequency {2.40e9 2.41e9 2.42e9 2.43e9 2.44e9 2.45e9 2.46e9 2.47e9 2.48e9} {
        set worst [expr {max($worst, [s11_db $frequency $inductance $cres])}]
    }
    check::equal "tuned code $tank_code, best code" [dict get $figures 1 code] $tank_code
    check::near "tuned code $tank_code, gain" [dict get $figures 1 gain_db] -3.522 0.01
    check::near "tuned code $tank_code, peak" [dict get $figures 1 peak_ghz] 2.44 0.0011
    check::near "tuned code $tank_code, noise figure" [dict get $figures 1 nf_db] 6.133 0.03
    check::near "tuned code $tank_code, worst S11" [dict get $figures 1 s11_db] $worst 0.01

    # At 0.9 the tank needs cres / 0.9, 4.73 units more: the nearer code is 5 up.
    set code [expr {$tank_code + 5}]
    set capacitance [expr {$cres + ($code - $tank_code) * $cunit}]
    set resonance [expr {1e-9 / (2 * acos(-1) * sqrt(0.9 * $inductance * $capacitance))}]
    check::equal "tuned code $tank_code at 0.9, best code" [dict get $figures 0.9 code] [expr {min($code, 15)}]
    if {$code <= 15} {
        check::near "tuned code $tank_code at 0.9, peak" [dict get $figures 0.9 peak_ghz] $resonance 0.0011
    }
}

# fingers joined for transient runs: three of one device, one drawn the
# other way round, beside a lone finger, dummies, a multi-finger device, a
# pMOS on the same nets and a capacitor
set fingers [split [string trim {
.subckt core d g s vss
x1 d g s vss sg13_lv_nmos w=4.4u l=0.13u ad=0.8p as=1.5p pd=4.8u ps=9.5u
x2 s g d vss sg13_lv_nmos w=4.4u l=0.13u ad=0.9p as=0.7p pd=4.7u ps=4.6u
x3 d g s vss sg13_lv_nmos w=4.4u l=0.13u ad=0.8p as=0.8p pd=4.8u ps=4.8u
x4 d g s vss sg13_lv_nmos w=2u l=0.13u ad=0.4p as=0.4p pd=2.8u ps=2.8u
x5 vss vss vss vss sg13_lv_nmos w=4.4u l=0.13u ad=0.8p as=0.8p pd=4.8u ps=4.8u
x6 vss vss vss vss sg13_lv_nmos w=4.4u l=0.13u ad=0.8p as=0.8p pd=4.8u ps=4.8u
x7 d g s vss sg13_lv_nmos w=8.8u l=0.13u ng=2 ad=0.8p as=0.8p pd=4.8u ps=4.8u
x8 d g s vss sg13_lv_pmos w=4.4u l=0.13u ad=0.8p as=0.8p pd=4.8u ps=4.8u
c1 d vss 1f
.ends
}] \n]
set joined [match::joined_fingers $fingers]
check::equal "joined fingers, line count" [llength $joined] 9
set devices [dict create]
foreach line $joined {
    set element [match::element $line]
    if {[dict get $element kind] eq "mos"} {
        dict set devices [dict get $element name] $element
    }
}
check::equal "joined fingers, devices kept" [lsort [dict keys $devices]] {x1 x4 x5 x6 x7 x8}
set device [dict get $devices x1]
check::equal "joined fingers, nets" [dict get $device nets] {d g s vss}
set expected {w 4.4e-6 m 3 ad [expr {2.3e-12 / 3}] as [expr {3.2e-12 / 3}] pd [expr {14.2e-6 / 3}] ps [expr {19.0e-6 / 3}] l 0.13e-6}
foreach {parameter value} [subst $expected] {
    check::near "joined fingers, $parameter" [match::number [dict get $device params $parameter]] $value [expr {1e-6 * $value}]
}
check::equal "lone finger as it was" [expr {[lsearch -exact $joined [lindex $fingers 4]] >= 0}] 1
check::fails "finger without a junction area" {match::joined_fingers [lreplace $fingers 1 1 "x1 d g s vss sg13_lv_nmos w=4.4u l=0.13u ad=0.8p pd=4.8u ps=9.5u"]}
check::fails "finger with a garbled area" {match::joined_fingers [lreplace $fingers 1 1 "x1 d g s vss sg13_lv_nmos w=4.4u l=0.13u ad=0.8q as=1.5p pd=4.8u ps=9.5u"]}

check::summary
