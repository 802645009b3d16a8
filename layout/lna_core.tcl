# lna_core layout: input cascode, bias mirror and tank bank on IHP SG13G2

# Device sizes, from build/spice/lna_core.spice
set gate_l 0.13
set finger_w 4.4
set m1_fingers 50
set m2_fingers 40
set switch_finger_w 5.0
set switch_fingers {8 16 32 64}
set pullup_w {0.75 0.75 1.5 3.0}
set pullup_l {0.26 0.13 0.13 0.13}
set cdc_side 44.5
set cex_side 14.0
set cdec_side 36.3
set cf_side 41.5
set unit_side 11.2
set rb_w 0.5
set rb_l 7.5

# Bank pattern by bit, bottom row first. D is the dummy unit, with both plates on out.
set bank_rows {{2 3 3 2} {3 D 1 3} {3 1 0 3} {2 3 3 2}}

# Floorplan
set cdec_x 0.0
set cdc_x [expr {$cdec_side + 1.2 + 3.0}]
set bank_x [expr {$cdc_x + $cdc_side + 1.2 + 3.0}]
set unit_pitch [expr {$unit_side + 3.0}]
set bank_side [expr {3 * $unit_pitch + $unit_side + 1.2}]
set cf_x [expr {$bank_x + $bank_side + 3.0}]
set right_edge [expr {$cf_x + $cf_side + 1.2}]
set caps_y 21.5
set lna_x 44.0
set cex_x [expr {$lna_x - 4.8 - $cex_side - 1.2}]
set cex_y 0.2

drc off
snap internal
load lna_core -silent
box 0 0 0 0

proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# Metals around a via get 0.06 um, TopMetal1 0.32 um (TV1.d with the 0.1 um cut border).
proc via {type x1 y1 x2 y2 {grow 0.06}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}}
    lassign [dict get $metals $type] lower upper
    if {$grow > 0} {
        set top_grow [expr {$type eq "via5" ? 0.32 : $grow}]
        rect $lower [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        rect $upper [expr {$x1 - $top_grow}] [expr {$y1 - $top_grow}] [expr {$x2 + $top_grow}] [expr {$y2 + $top_grow}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x1 $y1 $x2 $y2
    }
}

proc place {name device x y args} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $args {doports 0}]
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

proc tap {type x1 y1 x2 y2} {
    set diffusion [dict get {psc psd nsc nsd} $type]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $type $x1 $y1 $x2 $y2
}

proc pin {name layer x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# Source and drain strips of an nMOS from the kit generator: contact k sits at
# x + 0.15 + k (l + 0.38), drains on even k, and the strips span y + 0.505 to
# the top less 0.505. Via2 goes on the lower or upper half of the chosen strips.
proc strip_vias {x y nf height parity half} {
    global gate_l
    set pitch [expr {$gate_l + 0.38}]
    if {$half eq "lower"} {
        set y1 [expr {$y + 0.6}]
        set y2 [expr {$y + $height / 2.0 - 0.2}]
    } else {
        set y1 [expr {$y + $height / 2.0 + 0.2}]
        set y2 [expr {$y + $height - 0.6}]
    }
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set center [expr {$x + 0.15 + $k * $pitch}]
        rect via2 [expr {$center - 0.1}] $y1 [expr {$center + 0.1}] $y2
    }
}

proc strap {x1 x2 y height half} {
    if {$half eq "lower"} {
        rect m3 $x1 [expr {$y + 0.55}] $x2 [expr {$y + $height / 2.0 - 0.15}]
    } else {
        rect m3 $x1 [expr {$y + $height / 2.0 + 0.15}] $x2 [expr {$y + $height - 0.55}]
    }
}

# Gate bar beside the generator's gate strip: Metal2 widened off the device,
# Metal3 over it, returned as the Metal3 box.
proc gate_bar {x nf y height side} {
    global gate_l
    set x1 [expr {$x + 0.15}]
    set x2 [expr {$x + 0.15 + $nf * ($gate_l + 0.38)}]
    if {$side eq "top"} {
        set edge [expr {$y + $height}]
        rect m2 $x1 [expr {$edge - 0.25}] $x2 [expr {$edge + 0.8}]
        rect m3 $x1 $edge $x2 [expr {$edge + 0.8}]
        rect via2 [expr {$x1 + 0.1}] [expr {$edge + 0.15}] [expr {$x2 - 0.1}] [expr {$edge + 0.65}]
        return [list $x1 $edge $x2 [expr {$edge + 0.8}]]
    }
    rect m2 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.25}]
    rect m3 $x1 [expr {$y - 0.8}] $x2 $y
    rect via2 [expr {$x1 + 0.1}] [expr {$y - 0.65}] [expr {$x2 - 0.1}] [expr {$y - 0.15}]
    return [list $x1 [expr {$y - 0.8}] $x2 $y]
}

set height [expr {$finger_w + 0.74}]
set switch_height [expr {$switch_finger_w + 0.74}]
set finger_pitch [expr {$gate_l + 0.38}]

# Rails of the lower band
set tap_y1 0.24
set tap_y2 0.6
set vdd_y1 0.2
set vdd_y2 2.2
set cascode_y 2.4
set m1_y [expr {$cascode_y + $height + 0.4}]
set top_tap_y [expr {$m1_y + $height + 1.2}]
set ibias_y [expr {$top_tap_y + 0.82}]
set bus_y [expr {$cascode_y + $switch_height + 1.46}]
set trunk_y1 [expr {$caps_y - 5.0}]
set trunk_y2 [expr {$caps_y - 1.0}]

# Input row: end dummies, M1 in two halves around MB, a dummy each side of MB
set half_fingers [expr {$m1_fingers / 2}]
set x $lna_x
set row {}
foreach {name kind} {dummy_left dummy m1_left m1 dummy_inner_left dummy mb mb dummy_inner_right dummy m1_right m1 dummy_right dummy} {
    if {$kind eq "m1"} {
        set bbox [place $name sg13_lv_nmos $x $m1_y w $finger_w l $gate_l nf $half_fingers conn_gates 1]
    } else {
        set bbox [place $name sg13_lv_nmos $x $m1_y w $finger_w l $gate_l nf 1 viasrc 0 viadrn 0 viagate 0]
    }
    dict set row $name [lindex $bbox 0]
    set x [expr {[lindex $bbox 2] + 0.5}]
}
set row_end [expr {$x - 0.5}]
set m1_left [dict get $row m1_left]
set m1_right [dict get $row m1_right]
set mb_x [dict get $row mb]

# Cascode row, centred under the input row
set m2_width [expr {$m2_fingers * $finger_pitch + 0.3}]
set cascode_x [on_grid [expr {($lna_x + $row_end - $m2_width) / 2.0}]]
place m2 sg13_lv_nmos $cascode_x $cascode_y w $finger_w l $gate_l nf $m2_fingers conn_gates 1

# Dummies: gate, source and drain in one Metal1 block, up to the top tap
foreach name {dummy_left dummy_inner_left dummy_inner_right dummy_right} {
    set dx [dict get $row $name]
    rect m1 [expr {$dx + 0.02}] [expr {$m1_y + 0.07}] [expr {$dx + 0.79}] [expr {$top_tap_y + 0.1}]
}

# MB: drain to both gate contacts, source to the dummy on its right
rect m1 [expr {$mb_x + 0.02}] [expr {$m1_y + 0.07}] [expr {$mb_x + 0.30}] [expr {$m1_y + $height - 0.07}]
rect m1 [expr {$mb_x + 0.53}] [expr {$m1_y + 1.0}] [expr {$mb_x + 1.4}] [expr {$m1_y + 1.6}]

# Input row straps: drains (mid) low, sources (src) high
foreach x [list $m1_left $m1_right] {
    strip_vias $x $m1_y $half_fingers $height 0 lower
    strip_vias $x $m1_y $half_fingers $height 1 upper
}
set m1_end [expr {$m1_right + $half_fingers * $finger_pitch + 0.3}]
strap $m1_left $m1_end $m1_y $height upper

# Cascode straps: drains (out) low, sources (mid) high, with mid joined to the input row
strip_vias $cascode_x $cascode_y $m2_fingers $height 0 lower
strip_vias $cascode_x $cascode_y $m2_fingers $height 1 upper
set cascode_end [expr {$cascode_x + $m2_width}]
strap $cascode_x $cascode_end $cascode_y $height lower
rect m3 $m1_left [expr {$cascode_y + $height / 2.0 + 0.15}] $m1_end [expr {$m1_y + $height / 2.0 - 0.15}]

# Gates: M1 at the top and bridged over MB on Metal4, cascode at the bottom to vdd
set bar_left [gate_bar $m1_left $half_fingers $m1_y $height top]
set bar_right [gate_bar $m1_right $half_fingers $m1_y $height top]
lassign $bar_left - gate_y1 bar_left_end gate_y2
set bar_right_start [lindex $bar_right 0]
rect m4 [expr {$bar_left_end - 0.8}] $gate_y1 [expr {$bar_right_start + 0.8}] $gate_y2
via via3 [expr {$bar_left_end - 0.7}] [expr {$gate_y1 + 0.1}] [expr {$bar_left_end - 0.1}] [expr {$gate_y2 - 0.1}]
via via3 [expr {$bar_right_start + 0.1}] [expr {$gate_y1 + 0.1}] [expr {$bar_right_start + 0.7}] [expr {$gate_y2 - 0.1}]
lassign [gate_bar $cascode_x $m2_fingers $cascode_y $height bottom] vdd_bar_x1 vdd_bar_y1 vdd_bar_x2 vdd_bar_y2
via via3 [expr {$vdd_bar_x1 + 0.1}] [expr {$vdd_bar_y1 + 0.1}] [expr {$vdd_bar_x2 - 0.1}] [expr {$vdd_y2 - 0.1}]

# Substrate ties around the transistor stack
set tap_left [expr {$lna_x - 1.3}]
set tap_right [expr {$row_end + 0.94}]
tap psc $tap_left $top_tap_y $tap_right [expr {$top_tap_y + 0.36}]
tap psc $tap_left $tap_y1 [expr {$tap_left + 0.36}] [expr {$top_tap_y + 0.36}]
tap psc $tap_right $tap_y1 [expr {$tap_right + 0.36}] [expr {$top_tap_y + 0.36}]

# Out: drain strap up to TopMetal1
stack 3 6 [expr {$cascode_x + 0.5}] [expr {$cascode_y + 0.65}] [expr {$cascode_end - 0.5}] [expr {$cascode_y + $height / 2.0 - 0.25}]

# Bias resistor left of the stack, gate end up at the gate bar
set rb_height [expr {$rb_l + 0.86}]
set rb_x [expr {$lna_x - 3.0}]
set rb_y [expr {$gate_y1 + 0.2 + 0.375 - $rb_height}]
place rb rhigh $rb_x $rb_y w $rb_w l $rb_l bar 0 guard 0
rect m3 [expr {$rb_x - 0.1}] $gate_y1 $bar_left_end $gate_y2
rect via2 [expr {$rb_x + 0.1}] [expr {$rb_y + $rb_height - 0.32}] [expr {$rb_x + 0.4}] [expr {$rb_y + $rb_height - 0.05}]

# The rhigh heads carry too little Metal2 for M2.d, so widen both.
rect m2 $rb_x [expr {$rb_y + $rb_height - 0.375}] [expr {$rb_x + 0.5}] [expr {$rb_y + $rb_height}]
rect m2 $rb_x $rb_y [expr {$rb_x + 0.5}] [expr {$rb_y + 0.375}]

# ibias: MB drain, bias resistor, Cdec top plate
set riser_x [expr {$mb_x + 0.15}]
rect via1 [expr {$riser_x - 0.1}] [expr {$m1_y + 2.5}] [expr {$riser_x + 0.1}] [expr {$m1_y + 3.5}]
rect m2 [expr {$riser_x - 0.12}] [expr {$m1_y + 2.45}] [expr {$riser_x + 0.12}] [expr {$ibias_y + 0.6}]
set cdec_tower [expr {$cex_x - 4.0}]
rect m3 $cdec_tower $ibias_y [expr {$riser_x + 0.3}] [expr {$ibias_y + 0.6}]
rect via2 [expr {$riser_x - 0.1}] [expr {$ibias_y + 0.1}] [expr {$riser_x + 0.1}] [expr {$ibias_y + 0.5}]
rect via2 [expr {$rb_x + 0.1}] [expr {$rb_y + 0.05}] [expr {$rb_x + 0.4}] [expr {$rb_y + 0.32}]
rect m3 [expr {$rb_x - 0.05}] [expr {$rb_y - 0.9}] [expr {$rb_x + 0.55}] [expr {$rb_y + 0.375}]
rect m4 [expr {$rb_x - 0.05}] [expr {$rb_y - 0.9}] [expr {$rb_x + 0.55}] [expr {$ibias_y + 0.6}]
rect via3 $rb_x [expr {$rb_y - 0.8}] [expr {$rb_x + 0.5}] [expr {$rb_y - 0.2}]
rect via3 $rb_x [expr {$ibias_y + 0.1}] [expr {$rb_x + 0.5}] [expr {$ibias_y + 0.5}]
rect m3 [expr {$cdec_tower - 0.1}] [expr {$ibias_y - 0.5}] [expr {$cdec_tower + 2.1}] [expr {$ibias_y + 0.7}]
stack 3 6 $cdec_tower [expr {$ibias_y - 0.4}] [expr {$cdec_tower + 2.0}] [expr {$ibias_y + 0.6}]
rect m6 [expr {$cdec_tower - 0.32}] [expr {$ibias_y - 0.72}] [expr {$cdec_tower + 2.32}] [expr {$caps_y + 2.0}]

# Cex left of the input row. src takes the bottom plate, whose capacitance to
# the substrate costs less there than on the gate.
place cex cap_cmim $cex_x $cex_y w $cex_side l $cex_side
set cex_edge [expr {$cex_x + $cex_side + 1.2}]
set src_y1 [expr {$m1_y + $height / 2.0 + 0.15}]
set src_y2 [expr {$m1_y + $height - 0.55}]
rect m3 [expr {$cex_edge - 0.51}] $src_y1 $m1_left $src_y2
via via3 [expr {$cex_edge - 0.45}] [expr {$src_y1 + 0.15}] [expr {$cex_edge - 0.15}] [expr {$src_y2 - 0.15}]
rect via4 [expr {$cex_edge - 0.45}] [expr {$src_y1 + 0.15}] [expr {$cex_edge - 0.15}] [expr {$src_y2 - 0.15}]
# Magic fits no TopVia1 in a 0.6 um stack and only notes it in its feedback, so this one is 0.9 um.
set cex_gate_x [expr {$cex_edge + 0.45}]
rect m3 [expr {$cex_gate_x - 0.06}] $gate_y1 [expr {$rb_x - 0.1}] $gate_y2
stack 3 6 $cex_gate_x [expr {$gate_y1 - 0.05}] [expr {$cex_gate_x + 0.9}] [expr {$gate_y2 + 0.05}]
rect m6 [expr {$cex_edge - 1.2}] [expr {$gate_y1 - 0.5}] [expr {$cex_gate_x + 1.22}] [expr {$gate_y2 + 0.5}]

# Top tap to the vss trunk
foreach offset {3.0 9.0} {
    set vx [expr {$m1_right + $offset}]
    rect m2 [expr {$vx - 0.06}] [expr {$top_tap_y - 0.06}] [expr {$vx + 1.06}] [expr {$top_tap_y + 0.42}]
    rect via1 $vx [expr {$top_tap_y + 0.05}] [expr {$vx + 1.0}] [expr {$top_tap_y + 0.31}]
    via via2 $vx [expr {$top_tap_y + 0.05}] [expr {$vx + 1.0}] [expr {$top_tap_y + 0.31}]
    rect m4 [expr {$vx - 0.06}] [expr {$top_tap_y - 0.06}] [expr {$vx + 1.06}] [expr {$trunk_y1 + 0.5}]
    rect via3 $vx [expr {$top_tap_y + 0.05}] [expr {$vx + 1.0}] [expr {$top_tap_y + 0.31}]
    via via4 $vx [expr {$trunk_y1 + 0.1}] [expr {$vx + 1.0}] [expr {$trunk_y1 + 0.4}]
}

# Bank switches, each with its pull-up in a well of its own
set switch_x [expr {$tap_right + 8.5}]
set x $switch_x
set bar_y1 [expr {$cascode_y + $switch_height}]
set bar_y2 [expr {$bar_y1 + 0.8}]
set strap_y1 [expr {$cascode_y + $switch_height / 2.0 + 0.15}]
set strap_y2 [expr {$cascode_y + $switch_height - 0.55}]
foreach bit {0 1 2 3} nf $switch_fingers pw $pullup_w pl $pullup_l {
    set sx $x
    set sx2 [expr {$sx + $nf * $finger_pitch + 0.3}]
    place switch$bit sg13_lv_nmos $sx $cascode_y w $switch_finger_w l $gate_l nf $nf conn_gates 1
    strip_vias $sx $cascode_y $nf $switch_height 0 upper
    strip_vias $sx $cascode_y $nf $switch_height 1 lower
    gate_bar $sx $nf $cascode_y $switch_height top

    # source plate down to the bottom tap, and up to the vss trunk
    rect m3 $sx $tap_y1 $sx2 [expr {$cascode_y + $switch_height / 2.0 - 0.15}]
    rect m2 $sx [expr {$tap_y1 - 0.05}] $sx2 [expr {$tap_y2 + 0.05}]
    rect via1 [expr {$sx + 0.2}] [expr {$tap_y1 + 0.05}] [expr {$sx2 - 0.2}] [expr {$tap_y2 - 0.05}]
    rect via2 [expr {$sx + 0.2}] [expr {$tap_y1 + 0.05}] [expr {$sx2 - 0.2}] [expr {$tap_y2 - 0.05}]
    set vx [expr {$sx2 - 1.6}]
    via via3 $vx [expr {$cascode_y + 0.6}] [expr {$vx + 1.2}] [expr {$cascode_y + $switch_height / 2.0 - 0.3}]
    via via4 $vx [expr {$cascode_y + 0.6}] [expr {$vx + 1.2}] [expr {$cascode_y + $switch_height / 2.0 - 0.3}]
    rect m5 [expr {$vx - 0.06}] [expr {$cascode_y + 0.6}] [expr {$vx + 1.26}] [expr {$trunk_y1 + 0.5}]

    # pull-up: drain on the switch drain strap, gate on the gate bar, source and well to vdd
    set well_x [expr {$sx2 + 1.0}]
    set px [expr {$well_x + 0.5}]
    set pheight [expr {$pw + 0.68}]
    set py [expr {$bar_y1 - 0.2 - $pheight}]
    place pullup$bit sg13_lv_pmos $px $py w $pw l $pl nf 1 botc 0 viagate 0
    set drain [expr {$px + 0.46}]
    set source [expr {$drain + $pl + 0.38}]
    set gate [expr {($drain + $source) / 2.0}]
    set strip_top [expr {$py + $pheight - ($pw < 0.8 ? 0.4 : 0.505)}]
    strap $sx [expr {$drain + 0.1}] $cascode_y $switch_height upper
    foreach center [list $drain $source] {
        rect m2 [expr {$center - 0.1}] [expr {$strip_top - 1.2}] [expr {$center + 0.1}] $strip_top
        rect via2 [expr {$center - 0.1}] [expr {$strip_top - 0.45}] [expr {$center + 0.1}] [expr {$strip_top - 0.05}]
    }
    # The generator's gate via sits too close to narrow strips (M2.b), so the
    # gate is taken up on Metal1 first and changes layer above the device.
    set pad_top [expr {$py + $pheight - 0.045}]
    rect m1 [expr {$gate - 0.13}] [expr {$pad_top - 0.15}] [expr {$gate + 0.13}] [expr {$pad_top + 0.5}]
    rect via1 [expr {$gate - 0.1}] [expr {$pad_top + 0.2}] [expr {$gate + 0.1}] [expr {$pad_top + 0.4}]
    rect m2 [expr {$gate - 0.12}] [expr {$pad_top + 0.15}] [expr {$gate + 0.12}] $bar_y2
    rect m3 $sx $bar_y1 [expr {$gate + 0.2}] $bar_y2
    rect via2 [expr {$gate - 0.1}] [expr {$bar_y1 + 0.15}] [expr {$gate + 0.1}] [expr {$bar_y1 + 0.65}]
    rect m3 [expr {$source - 0.1}] 0.5 [expr {$source + 0.3}] [expr {$strip_top + 0.05}]
    rect via3 [expr {$source - 0.05}] 0.6 [expr {$source + 0.25}] 2.0
    set ntap_x [expr {$source + 0.75}]
    tap nsc $ntap_x $py [expr {$ntap_x + 0.86}] [expr {$py + $pheight}]
    rect m1 [expr {$source - 0.13}] [expr {$py + 0.4}] [expr {$ntap_x + 0.1}] [expr {$py + 0.7}]
    set well_x2 [expr {$ntap_x + 0.86 + 0.5}]
    rect nwell $well_x [expr {$py - 0.5}] $well_x2 [expr {$py + $pheight + 0.5}]
    pin code$bit m3 [expr {$sx + 0.5}] [expr {$bar_y1 + 0.72}]
    dict set switch_span $bit [list $sx $sx2]
    set x [expr {$well_x2 + 1.0}]
}
set band_end [expr {$x - 1.0}]

# Bottom tap and vdd rail along the whole band
tap psc $tap_left $tap_y1 $band_end $tap_y2
rect m4 $cascode_x $vdd_y1 $band_end $vdd_y2

# Bit buses under the bank, n3 lowest
foreach bit {3 2 1 0} {
    set y1 [expr {$bus_y + (3 - $bit) * 1.5}]
    rect m3 $switch_x $y1 $band_end [expr {$y1 + 1.0}]
    dict set bus $bit $y1
}

# Capacitors
place cdec cap_cmim $cdec_x $caps_y w $cdec_side l $cdec_side wmax 0 lmax 0
place cdc cap_cmim $cdc_x $caps_y w $cdc_side l $cdc_side wmax 0 lmax 0
place cf cap_cmim $cf_x $caps_y w $cf_side l $cf_side wmax 0 lmax 0
rect m5 0 $trunk_y1 $right_edge $trunk_y2
rect m5 $cdec_x $trunk_y2 [expr {$cdec_x + $cdec_side + 1.2}] $caps_y
rect m5 $cf_x $trunk_y2 $right_edge $caps_y

# Gate: Cdc bottom plate down to the bridge over MB
set gate_x [expr {$mb_x + 0.4}]
rect m4 [expr {$gate_x - 1.0}] $gate_y1 [expr {$gate_x + 1.0}] [expr {$caps_y + 0.5}]
rect via4 [expr {$gate_x - 0.9}] [expr {$caps_y + 0.15}] [expr {$gate_x + 0.9}] [expr {$caps_y + 0.45}]

# Bank units: bottom plate taps on Metal4 lines under each column
set plate [expr {$unit_side + 1.2}]
set slots {0 1.0 1 5.1 2 9.2}
set column_slots {{2 0 3 1} {D 0 3 1 1 2} {0 0 3 1 1 2} {2 0 3 1}}
set bank_top [expr {$caps_y + $bank_side}]
foreach c {0 1 2 3} {
    set cx [expr {$bank_x + $c * $unit_pitch}]
    set top {}
    for {set r 0} {$r < 4} {incr r} {
        set net [lindex $bank_rows $r $c]
        set uy [expr {$caps_y + $r * $unit_pitch}]
        place unit_${r}_$c cap_cmim $cx $uy w $unit_side l $unit_side
        set lx [expr {$cx + [dict get $slots [dict get [lindex $column_slots $c] $net]]}]
        rect via4 [expr {$lx + 0.1}] [expr {$uy + 0.15}] [expr {$lx + 0.9}] [expr {$uy + 0.45}]
        dict set top $net [list $lx $uy]
    }
    dict for {net spot} $top {
        lassign $spot lx uy
        if {$net eq "D"} {
            # dummy unit: bottom plate up to the mesh above the bank
            set pad_y [expr {$bank_top + 0.8}]
            rect m4 $lx $uy [expr {$lx + 1.0}] [expr {$pad_y + 1.0}]
            stack 4 6 [expr {$lx + 0.1}] [expr {$pad_y + 0.1}] [expr {$lx + 0.9}] [expr {$pad_y + 0.9}]
            rect m6 [expr {$lx - 0.22}] [expr {$bank_top - 2.2}] [expr {$lx + 1.7}] [expr {$pad_y + 1.22}]
            continue
        }
        set by [dict get $bus $net]
        rect m4 $lx $by [expr {$lx + 1.0}] [expr {$uy + 0.6}]
        rect via3 [expr {$lx + 0.1}] [expr {$by + 0.1}] [expr {$lx + 0.9}] [expr {$by + 0.9}]
    }
}

# Bus to switch drains: drops between bank columns or beside the bank
set drops [dict create \
    0 [expr {$switch_x + 0.5}] \
    1 [expr {$bank_x + $plate + 0.5}] \
    2 [expr {$bank_x + $unit_pitch + $plate + 0.5}] \
    3 [expr {$bank_x + $bank_side + 8.0}]]
dict for {bit dx} $drops {
    lassign [dict get $switch_span $bit] sx sx2
    if {$dx < $sx + 0.2 || $dx + 1.0 > $sx2} {
        error "the bit $bit drop at $dx misses its switch, move it after resizing"
    }
    set by [dict get $bus $bit]
    rect m4 $dx [expr {$strap_y1 + 0.1}] [expr {$dx + 0.8}] [expr {$by + 1.0}]
    rect via3 [expr {$dx + 0.1}] [expr {$by + 0.1}] [expr {$dx + 0.7}] [expr {$by + 0.9}]
    rect via3 [expr {$dx + 0.1}] [expr {$strap_y1 + 0.2}] [expr {$dx + 0.7}] [expr {$strap_y2 - 0.2}]
}

# Out on TopMetal1: cascode and Rq to the bank mesh and Cf
set mesh_first [expr {$plate / 2.0}]
set feed_x [expr {$bank_x + $mesh_first - 2.0}]
rect m6 $cascode_x 1.5 [expr {$feed_x + 4.0}] [expr {$cascode_y + $height / 2.0}]
rect m6 $feed_x 1.5 [expr {$feed_x + 4.0}] [expr {$caps_y + $mesh_first}]
for {set k 0} {$k < 4} {incr k} {
    set along [expr {$mesh_first + $k * $unit_pitch}]
    rect m6 [expr {$bank_x + $mesh_first}] [expr {$caps_y + $along - 1.5}] [expr {$bank_x + $mesh_first + 3 * $unit_pitch}] [expr {$caps_y + $along + 1.5}]
    rect m6 [expr {$bank_x + $along - 1.5}] [expr {$caps_y + $mesh_first}] [expr {$bank_x + $along + 1.5}] [expr {$caps_y + $mesh_first + 3 * $unit_pitch}]
}
set cf_middle [expr {$caps_y + $mesh_first + $unit_pitch}]
rect m6 [expr {$bank_x + $mesh_first}] [expr {$cf_middle - 1.5}] [expr {$cf_x + ($cf_side + 1.2) / 2.0}] [expr {$cf_middle + 1.5}]

# Ports
set cdc_middle [expr {($cdc_side + 1.2) / 2.0}]
rect m6 [expr {$cdc_x + $cdc_middle - 1.0}] [expr {$caps_y + $cdc_middle - 1.0}] [expr {$cdc_x + $cdc_middle + 1.0}] [expr {$caps_y + $cdc_middle + 1.0}]
pin rf_g m6 [expr {$cdc_x + $cdc_middle}] [expr {$caps_y + $cdc_middle}]
pin gate m3 [expr {$m1_left + 1.0}] [expr {$gate_y1 + 0.72}]
pin out m6 [expr {$feed_x + 2.0}] 4.0
pin src m3 [expr {$m1_left + 1.0}] [expr {$m1_y + $height * 0.75}]
pin ibias m3 [expr {$cdec_tower + 4.0}] [expr {$ibias_y + 0.3}]
pin vdd m4 [expr {$cascode_x + 1.0}] [expr {($vdd_y1 + $vdd_y2) / 2.0}]
pin vss m5 1.0 [expr {($trunk_y1 + $trunk_y2) / 2.0}]

# Write
select top cell
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
