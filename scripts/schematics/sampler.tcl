#!/usr/bin/env tclsh
# Types out xschem/sampler.sch: tclsh scripts/schematics/sampler.tcl xschem/sampler.sch [name=value ...]

source [file join [file dirname [info script]] cells.tcl]

array set parameter {ldelay 1.0 wn 16.0 wp 32.0 fn 8 fp 16 ln 0.13 cap 20.0 wsn 3.0 wsp 6.0}

# name=value overrides
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/schematics/sampler.tcl OUTPUT.sch \[name=value ...\]"
    exit 1
}
foreach argument [lrange $argv 1 end] {
    set parts [split $argument =]
    lassign $parts name value
    if {[llength $parts] != 2 || ![string is double -strict $value]} {
        puts stderr "sampler: $argument is not name=number"
        exit 1
    }
    set parameter($name) [expr {double($value)}]
}

cell::begin {det ipin track_a ipin track_b ipin swap ipin inp opin inn opin vdd iopin vss iopin}

# Track gates, break before make. The logic ends one track on the edge that
# starts the other, and a switch that turns on while the other is still
# closing pulls det onto its old level, so each switch turns on only after
# two slow inverters and turns off at once.
set m 200
set x 0
foreach side {a b} {
    set track track_$side
    cell::mos M$m pmos 0.3 $parameter(ldelay) 1 ${track}_late_n $track vdd vdd "turn-on delay, long L" $x -700
    cell::mos M[expr {$m + 1}] nmos 0.3 $parameter(ldelay) 1 ${track}_late_n $track vss vss "" $x -500
    cell::mos M[expr {$m + 2}] pmos 0.3 $parameter(ldelay) 1 ${track}_late ${track}_late_n vdd vdd "" [expr {$x + 200}] -700
    cell::mos M[expr {$m + 3}] nmos 0.3 $parameter(ldelay) 1 ${track}_late ${track}_late_n vss vss "" [expr {$x + 200}] -500
    cell::mos M[expr {$m + 4}] pmos 1.0 0.13 1 ${track}_n $track vdd vdd "NAND of track and its late copy" [expr {$x + 400}] -700
    cell::mos M[expr {$m + 5}] pmos 1.0 0.13 1 ${track}_n ${track}_late vdd vdd "" [expr {$x + 600}] -700
    cell::mos M[expr {$m + 6}] nmos 1.0 0.13 1 ${track}_n $track ${track}_mid vss "" [expr {$x + 400}] -500
    cell::mos M[expr {$m + 7}] nmos 1.0 0.13 1 ${track}_mid ${track}_late vss vss "" [expr {$x + 600}] -500
    cell::mos M[expr {$m + 8}] pmos 2.0 0.13 1 ${track}_on ${track}_n vdd vdd "nMOS switch drive" [expr {$x + 800}] -700
    cell::mos M[expr {$m + 9}] nmos 1.0 0.13 1 ${track}_on ${track}_n vss vss "" [expr {$x + 800}] -500
    incr m 10
    incr x 1200
}

# track switches with half-size dummies on the hold side
set n 7
foreach {side capacitor x} {a 1 0 b 2 800} {
    set hold hold_$side
    set track track_$side
    set track_n track_${side}_n
    set half_n [expr {$parameter(wn) / 2.0}]
    set half_p [expr {$parameter(wp) / 2.0}]
    set fingers_n [expr {int($parameter(fn))}]
    set fingers_p [expr {int($parameter(fp))}]
    cell::mos M$n nmos $parameter(wn) $parameter(ln) $fingers_n $hold ${track}_on det vss "track switch, wide for det near 0.5 V at ss_cold" $x 200
    cell::mos M[expr {$n + 1}] pmos $parameter(wp) $parameter(ln) $fingers_p $hold $track_n det vdd "pMOS passes det near vdd" $x 400
    cell::mos M[expr {$n + 2}] nmos $half_n $parameter(ln) [expr {max(1, $fingers_n / 2)}] $hold $track_n $hold vss "dummy, half size" [expr {$x + 200}] 200
    cell::mos M[expr {$n + 3}] pmos $half_p $parameter(ln) [expr {max(1, $fingers_p / 2)}] $hold ${track}_on $hold vdd "dummy, half size" [expr {$x + 200}] 400
    cell::cap C$capacitor $parameter(cap) $parameter(cap) $hold vss "hold, 0.6 pF, 11 Cin, chain settles in 3 cycles" [expr {$x + 400}] 300
    incr n 4
}

# swap delayed past the comparator's reset, then break-before-make
set stages {
    swap      swap_1      slow
    swap_1    swap_2      slow
    swap_2    swap_3      slow
    swap_3    swap_d      slow
    swap_d    swap_d_n    logic
    swap_d_n  gap_1       dead
    gap_1     gap_2       dead
    gap_2     swap_late   dead
    swap_late swap_late_n logic
}
set m 100
set x 2800
foreach {input output speed} $stages {
    switch $speed {
        slow {lassign [list 0.3 0.3 $parameter(ldelay) "slow delay, long L"] width_n width_p length note}
        logic {lassign {0.5 1.0 0.13 ""} width_n width_p length note}
        dead {lassign {0.3 0.5 0.5 "dead time, long L"} width_n width_p length note}
    }
    cell::mos M$m pmos $width_p $length 1 $output $input vdd vdd $note $x -700
    cell::mos M[expr {$m + 1}] nmos $width_n $length 1 $output $input vss vss "" $x -500
    incr m 2
    incr x 200
}

# switch order, NOR then inverter
set x 2800
foreach {first second order} {swap_d swap_late order_0 swap_d_n swap_late_n order_1} {
    cell::mos M$m pmos 2.0 0.13 1 ${order}_mid $first vdd vdd "" $x -300
    cell::mos M[expr {$m + 1}] pmos 2.0 0.13 1 $order $second ${order}_mid vdd "" $x -100
    cell::mos M[expr {$m + 2}] nmos 0.5 0.13 1 $order $first vss vss "" [expr {$x + 200}] -100
    cell::mos M[expr {$m + 3}] nmos 0.5 0.13 1 $order $second vss vss "" [expr {$x + 200}] 100
    cell::mos M[expr {$m + 4}] pmos 1.0 0.13 1 ${order}_n $order vdd vdd "" $x 300
    cell::mos M[expr {$m + 5}] nmos 0.5 0.13 1 ${order}_n $order vss vss "" $x 500
    incr m 6
    incr x 400
}

# swap network
set switches {
    hold_a inp order_0 order_0_n
    hold_b inn order_0 order_0_n
    hold_b inp order_1 order_1_n
    hold_a inn order_1 order_1_n
}
set x 1600
foreach {hold output on off} $switches {
    cell::mos M$n nmos $parameter(wsn) $parameter(ln) 1 $output $on $hold vss "swap switch, on at det 0.5 V" $x 200
    cell::mos M[expr {$n + 1}] pmos $parameter(wsp) $parameter(ln) 1 $output $off $hold vdd "swap switch, on at det 0.5 V" $x 400
    incr n 2
    incr x 300
}

cell::text "track gates, break before make" 0 -900
cell::text "hold A and B" 0 0
cell::text "swap network" 1600 0
cell::text "swap delay, break before make" 2800 -900
cell::write [lindex $argv 0]
