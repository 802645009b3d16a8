#!/usr/bin/env tclsh
# Types out xschem/comparator.sch: tclsh scripts/schematics/comparator.tcl xschem/comparator.sch [name=value ...]

source [file join [file dirname [info script]] cells.tcl]

array set parameter {
    wi 32 li 1.0 ngi 8 wt 0.5 lt 2.0 ngt 1 wn 8 ln 1.0 ngn 4 wp 4 lp 0.5 ngp 2 wr 1 lr 0.13
}

# name=value overrides
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/schematics/comparator.tcl OUTPUT.sch \[name=value ...\]"
    exit 1
}
foreach argument [lrange $argv 1 end] {
    set parts [split $argument =]
    lassign $parts name value
    if {[llength $parts] != 2} {
        puts stderr "comparator: $argument is not name=value"
        exit 1
    }
    # A value with a point is read as real and any other as an integer, so
    # finger counts given as 4 are written as ng=4 and not ng=4.0.
    if {[string first . $value] >= 0 && [string is double -strict $value]} {
        set parameter($name) [expr {double($value)}]
    } elseif {[string first . $value] < 0 && [scan $value %d%s number rest] == 1} {
        set parameter($name) $number
    } else {
        puts stderr "comparator: $argument has no number"
        exit 1
    }
}

cell::begin {inp ipin inn ipin strobe ipin decide opin vdd iopin vss iopin}

# StrongARM latch
cell::mos M1 nmos $parameter(wi) $parameter(li) $parameter(ngi) xp inp tail vss "input pair, area for 1.3 mV offset" 0 0
cell::mos M2 nmos $parameter(wi) $parameter(li) $parameter(ngi) xn inn tail vss "input pair, area for 1.3 mV offset" 400 0
cell::mos M0 nmos $parameter(wt) $parameter(lt) $parameter(ngt) tail strobe vss vss "weak tail for preamp gain" 200 200
cell::mos M3 nmos $parameter(wn) $parameter(ln) $parameter(ngn) out_n out_p xp vss "latch nMOS, area for offset" 0 -200
cell::mos M4 nmos $parameter(wn) $parameter(ln) $parameter(ngn) out_p out_n xn vss "latch nMOS, area for offset" 400 -200
cell::mos M5 pmos $parameter(wp) $parameter(lp) $parameter(ngp) out_n out_p vdd vdd "latch pMOS" 0 -400
cell::mos M6 pmos $parameter(wp) $parameter(lp) $parameter(ngp) out_p out_n vdd vdd "latch pMOS" 400 -400
cell::mos M7 pmos $parameter(wr) $parameter(lr) 1 out_n strobe vdd vdd "precharge" -300 -400
cell::mos M8 pmos $parameter(wr) $parameter(lr) 1 out_p strobe vdd vdd "precharge" 700 -400
cell::mos M9 pmos $parameter(wr) $parameter(lr) 1 xp strobe vdd vdd "precharge" -300 -100
cell::mos M10 pmos $parameter(wr) $parameter(lr) 1 xn strobe vdd vdd "precharge" 700 -100

# Both latch outputs drive one inverter each, so their load does not depend
# on the stored state.
cell::mos M11 nmos 0.5 0.13 1 set_b out_n vss vss "buffer, equal load" 900 -200
cell::mos M12 pmos 0.75 0.13 1 set_b out_n vdd vdd "" 900 -400
cell::mos M13 nmos 0.5 0.13 1 reset_b out_p vss vss "buffer, equal load" 1100 -200
cell::mos M14 pmos 0.75 0.13 1 reset_b out_p vdd vdd "" 1100 -400
cell::mos M15 nmos 0.74 0.13 1 set_n set_b vss vss "" 1300 -200
cell::mos M16 pmos 1.12 0.13 1 set_n set_b vdd vdd "" 1300 -400
cell::mos M17 nmos 0.74 0.13 1 reset_n reset_b vss vss "" 1500 -200
cell::mos M18 pmos 1.12 0.13 1 reset_n reset_b vdd vdd "" 1500 -400

# NAND SR latch
cell::mos M19 pmos 1.12 0.13 1 decide set_n vdd vdd "" 1800 -400
cell::mos M20 pmos 1.12 0.13 1 decide decide_n vdd vdd "" 2000 -400
cell::mos M21 nmos 1.5 0.13 1 decide decide_n set_mid vss "" 1800 -200
cell::mos M22 nmos 1.5 0.13 1 set_mid set_n vss vss "" 1800 0
cell::mos M23 pmos 1.12 0.13 1 decide_n reset_n vdd vdd "" 2300 -400
cell::mos M24 pmos 1.12 0.13 1 decide_n decide vdd vdd "" 2500 -400
cell::mos M25 nmos 1.5 0.13 1 decide_n decide reset_mid vss "" 2300 -200
cell::mos M26 nmos 1.5 0.13 1 reset_mid reset_n vss vss "" 2300 0

cell::text "StrongARM latch" 0 -600
cell::text "output buffers" 900 -600
cell::text "NAND SR latch" 1800 -600
cell::write [lindex $argv 0]
