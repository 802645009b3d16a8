# Shared part of the leaf cell generators (MOS junction areas, wire loads, pin labels), sourced by comparator.tcl and sampler.tcl

namespace eval cell {
    variable header "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    variable supplies {vdd vss}
}

proc cell::number {value} {
    return [format %.4g $value]
}

# Source and drain areas and perimeters of a multi-finger device. Odd finger
# counts share the diffusions evenly. Even counts put the two outer
# diffusions on the source.
proc cell::junction {width fingers} {
    set end 0.34
    set shared 0.38
    set finger [expr {double($width) / $fingers}]
    set inner [expr {($fingers - 1) / 2.0}]
    if {fmod($fingers, 2) != 0} {
        set area [expr {$finger * ($end + $inner * $shared)}]
        set perimeter [expr {2 * ($finger * ($inner + 1) + $end + $inner * $shared)}]
        return [list $area $area $perimeter $perimeter]
    }
    set inner [expr {($fingers - 2) / 2.0}]
    set source_area [expr {$finger * (2 * $end + $inner * $shared)}]
    set drain_area [expr {$finger * $shared / 2 * $fingers}]
    set source_perimeter [expr {2 * ($finger * (2 + $inner) + 2 * $end + $inner * $shared)}]
    set drain_perimeter [expr {($finger + $shared) * $fingers}]
    return [list $source_area $drain_area $source_perimeter $drain_perimeter]
}

# path as seen from a folder
proc cell::relative_path {path folder} {
    set target [file split [file normalize $path]]
    set start [file split [file normalize $folder]]
    set common 0
    while {$common < [llength $start] && $common < [llength $target]
            && [lindex $start $common] eq [lindex $target $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $start] - $common}] ..]
    lappend parts {*}[lrange $target $common end]
    return [file join {*}$parts]
}

# ports is a list of name and kind (ipin, opin or iopin)
proc cell::begin {ports} {
    variable port_kinds $ports
    variable items {}
    variable texts {}
}

proc cell::mos {name type width length fingers drain gate source bulk note x y} {
    variable items
    lappend items [dict create kind mos name $name type $type width $width length $length fingers $fingers \
        pins [dict create D $drain G $gate S $source B $bulk] x $x y $y note $note]
}

proc cell::cap {name width length top bottom note x y} {
    variable items
    lappend items [dict create kind cmim name $name width $width length $length \
        pins [dict create T $top M $bottom] x $x y $y note $note]
}

proc cell::text {words x y} {
    variable texts
    lappend texts [list $words $x $y]
}

# The first label on a port net is placed as the port symbol, and every
# other label as a lab_pin.
proc cell::label {net x y left} {
    variable port_kinds
    variable port_lines
    variable body
    variable pin_index

    incr pin_index
    set rotation [expr {$left ? "0 0" : "0 1"}]
    if {[dict exists $port_kinds $net] && ![dict exists $port_lines $net]} {
        set symbol [dict get $port_kinds $net].sym
        dict set port_lines $net "C {$symbol} $x $y $rotation {name=p$pin_index lab=$net}"
    } else {
        lappend body "C {lab_pin.sym} $x $y $rotation {name=p$pin_index lab=$net}"
    }
}

proc cell::write {path} {
    variable header
    variable supplies
    variable port_kinds
    variable items
    variable texts
    variable port_lines {}
    variable body {}
    variable pin_index 0

    # terminals per net
    set count {}
    foreach item $items {
        foreach net [dict values [dict get $item pins]] {
            dict incr count $net
        }
    }

    # devices, their labels and notes
    foreach item $items {
        dict with item {}
        if {$kind eq "mos"} {
            lassign [junction $width $fingers] source_area drain_area source_perimeter drain_perimeter
            if {$type eq "pmos"} {
                set offsets {G {-20 0} B {20 0} S {20 -30} D {20 30}}
            } else {
                set offsets {G {-20 0} B {20 0} D {20 -30} S {20 30}}
            }
            set attributes "name=$name l=[number $length]u w=[number $width]u ng=$fingers m=1"
            append attributes " model=sg13_lv_$type spiceprefix=X"
            append attributes " as=[number $source_area]p ad=[number $drain_area]p"
            append attributes " ps=[number $source_perimeter]u pd=[number $drain_perimeter]u"
            append attributes { format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
            lappend body "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {$attributes}"
            dict for {pin net} $pins {
                lassign [dict get $offsets $pin] dx dy
                label $net [expr {$x + $dx}] [expr {$y + $dy}] [expr {$pin eq "G"}]
            }
            if {$note eq ""} {
                set note "logic, near minimum size"
            }
        } else {
            set attributes "name=$name model=cap_cmim w=[number $width]e-6 l=[number $length]e-6 m=1 spiceprefix=X"
            append attributes { format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
            lappend body "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {$attributes}"
            label [dict get $pins T] $x [expr {$y - 30}] 0
            label [dict get $pins M] $x [expr {$y + 30}] 0
        }
        if {$note ne ""} {
            lappend body "T {$note} [expr {$x + 40}] [expr {$y - 20}] 0 0 0.2 0.2 {}"
        }
    }

    # wire loads on internal nets and outputs
    set nets {}
    foreach net [dict keys $count] {
        set input [expr {[dict exists $port_kinds $net] && [dict get $port_kinds $net] eq "ipin"}]
        if {$net ni $supplies && !$input} {
            lappend nets $net
        }
    }
    set bottom [tcl::mathfunc::max {*}[lmap item $items {dict get $item y}]]
    set index 0
    foreach net [lsort $nets] {
        set load [expr {1 + 0.5 * [dict get $count $net]}]
        set x [expr {120 * ($index % 10)}]
        set y [expr {$bottom + 300 + 160 * ($index / 10)}]
        incr index
        lappend body "C {sg13g2_pr/cap_cpara.sym} $x $y 0 0 {name=CW$index model=cparasitic C=[number $load]f spiceprefix=X}"
        label $net $x [expr {$y - 30}] 0
        label vss $x [expr {$y + 30}] 0
    }

    # titles
    foreach entry $texts {
        lassign $entry words x y
        lappend body "T {$words} $x $y 0 0 0.3 0.3 {}"
    }
    set script [relative_path $::argv0 [file dirname $path]]
    lappend body "T {typed out by $script} 0 -1200 0 0 0.3 0.3 {}"

    # ports first, in their declared order
    set lines [list $header]
    set missing {}
    foreach {net kind} $port_kinds {
        if {[dict exists $port_lines $net]} {
            lappend lines [dict get $port_lines $net]
        } else {
            lappend missing $net
        }
    }
    if {[llength $missing]} {
        puts stderr "ports not on any pin: $missing"
        exit 1
    }

    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel [join [concat $lines $body] \n]
    close $channel
}
