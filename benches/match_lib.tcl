# Device descriptions of the drawn core, and result reading, for the match bench

namespace eval match {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
    # kit devices that are no MOS, with their terminal counts
    variable passive_models {cap_cmim 2 rppd 3 rhigh 3 rsil 3}
}

# A SPICE number with an optional scale suffix (4.4u, 44.5e-6, 1meg).
proc match::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {$suffix ne "" && [string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    if {$suffix ne ""} {
        error "'$text' has an unknown scale"
    }
    return [expr {double($mantissa)}]
}

# Lines of a netlist with continuation lines joined.
proc match::lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $out]} {
                error "continuation line with nothing to continue: '$line'"
            }
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# The lines of one subcircuit, from its .subckt line to its .ends line, and
# the text before and after it. The subcircuit must be there exactly once.
proc match::subckt {text name} {
    set lines [match::lines $text]
    set first -1
    set last -1
    set index 0
    foreach line $lines {
        set words [string tolower [string trim $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            if {$first >= 0} {
                error "subcircuit $name is defined twice"
            }
            set first $index
        } elseif {$first >= 0 && $last < 0 && [lindex $words 0] eq ".ends"} {
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last < 0} {
        error "no subcircuit $name"
    }
    return [list [join [lrange $lines 0 $first-1] \n] [lrange $lines $first $last] [join [lrange $lines $last+1 end] \n]]
}

# One element line as a dict: name, nets, model, params (a list of name and
# value, lower case), kind (mos, passive, element). Comments give kind
# comment. A line that is none of these fails.
proc match::element {line} {
    variable mos_models
    variable passive_models
    set trimmed [string trim $line]
    if {$trimmed eq "" || [string match {\**} $trimmed]} {
        return [dict create kind comment line $line]
    }
    set words [string tolower $trimmed]
    if {[catch {llength $words}]} {
        error "garbled line: '$line'"
    }
    set name [lindex $words 0]
    switch -glob -- $name {
        c* - r* {
            if {[llength $words] != 4} {
                error "garbled line: '$line'"
            }
            match::number [lindex $words 3]
            return [dict create kind element name $name nets [lrange $words 1 2] model "" params {} line $line]
        }
        x* {
            set model_index -1
            for {set index 1} {$index < [llength $words]} {incr index} {
                if {[string first = [lindex $words $index]] < 0} {
                    set model_index $index
                }
            }
            if {$model_index < 2} {
                error "garbled line: '$line'"
            }
            set params {}
            foreach word [lrange $words $model_index+1 end] {
                if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $word -> key value]} {
                    error "garbled parameter '$word' in line: '$line'"
                }
                lappend params $key $value
            }
            set model [lindex $words $model_index]
            set nets [lrange $words 1 $model_index-1]
            if {$model in $mos_models} {
                set kind mos
                set count 4
                foreach key {w l} {
                    if {![dict exists $params $key]} {
                        error "MOS without $key: '$line'"
                    }
                    match::number [dict get $params $key]
                }
            } elseif {[dict exists $passive_models $model]} {
                set kind passive
                set count [dict get $passive_models $model]
            } else {
                error "unknown device $model in line: '$line'"
            }
            if {[llength $nets] != $count} {
                error "$model needs $count terminals: '$line'"
            }
            return [dict create kind $kind name $name nets $nets model $model params $params line $line]
        }
        .subckt - .ends {
            return [dict create kind [string range $name 1 end] line $line words $words]
        }
        default {
            error "garbled line: '$line'"
        }
    }
}

# A MOS line with rfmode=1, replacing any rfmode it had.
proc match::with_rfmode {line} {
    set words [regsub -all {\s+rfmode=\S+} [string trimright $line] ""]
    return "$words rfmode=1"
}

# Description (c): every MOS of the extracted subcircuit in the RF model.
proc match::rf_fingers {lines} {
    set out {}
    set count 0
    foreach line $lines {
        if {[dict get [match::element $line] kind] eq "mos"} {
            set line [match::with_rfmode $line]
            incr count
        }
        lappend out $line
    }
    if {$count == 0} {
        error "no MOS device to put in the RF model"
    }
    return $out
}

# The subcircuits of a schematic netlist, as a dict of name to ports and
# element lines.
proc match::subckts {text} {
    set result [dict create]
    set current ""
    foreach line [match::lines $text] {
        set words [string tolower [string trim $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set current [lindex $words 1]
            dict set result $current ports [lrange $words 2 end]
            dict set result $current lines {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set current ""
        } elseif {$current ne "" && $words ne "" && ![string match {\**} $words]} {
            dict with result $current {
                lappend lines $line
            }
        }
    }
    return $result
}

# The MOS devices of a schematic subcircuit, flattened, each with its nets
# named as the extraction names them: a port takes the net of the level
# above, and an inner net the instance path joined by underscores
# (xlna_mid).
proc match::schematic_devices {subckts name {nets {}} {prefix ""}} {
    if {![dict exists $subckts $name]} {
        error "no schematic subcircuit $name"
    }
    set ports [dict get $subckts $name ports]
    set devices {}
    foreach line [dict get $subckts $name lines] {
        set words [string tolower [string trim $line]]
        set model_index -1
        for {set index 1} {$index < [llength $words]} {incr index} {
            if {[string first = [lindex $words $index]] < 0} {
                set model_index $index
            }
        }
        if {![string match x* [lindex $words 0]] || $model_index < 2} {
            if {[regexp {^[cr]} [lindex $words 0]] && [llength $words] == 4} {
                continue
            }
            error "garbled schematic line: '$line'"
        }
        set model [lindex $words $model_index]
        set mapped {}
        foreach net [lrange $words 1 $model_index-1] {
            set port [lsearch -exact $ports $net]
            if {$port >= 0 && [llength $nets]} {
                lappend mapped [lindex $nets $port]
            } elseif {$port >= 0 || $net eq "0"} {
                lappend mapped $net
            } else {
                lappend mapped $prefix$net
            }
        }
        set instance [lindex $words 0]
        if {[dict exists $subckts $model]} {
            lappend devices {*}[match::schematic_devices $subckts $model $mapped "$prefix${instance}_"]
            continue
        }
        set element [match::element $line]
        if {[dict get $element kind] eq "mos"} {
            dict set element nets $mapped
            dict set element path "$prefix$instance"
            lappend devices $element
        }
    }
    return $devices
}

# Finger count, total width and length of a MOS element. An extracted finger
# counts one, a schematic device its ng times m.
proc match::size {element} {
    set params [dict get $element params]
    set fingers 1
    foreach key {ng m} {
        if {[dict exists $params $key]} {
            set fingers [expr {$fingers * [match::number [dict get $params $key]]}]
        }
    }
    set multiplier [expr {[dict exists $params m] ? [match::number [dict get $params m]] : 1}]
    return [list $fingers [expr {[match::number [dict get $params w]] * $multiplier}] \
        [match::number [dict get $params l]]]
}

# A MOS element's group: model, gate, bulk and its two channel ends in
# order, so that fingers of one device drawn with drain and source swapped
# fall in one group.
proc match::group {element} {
    lassign [dict get $element nets] drain gate source bulk
    set ends [lsort [list $drain $source]]
    set length [format %.4g [lindex [match::size $element] 2]]
    return [list [dict get $element model] $gate {*}$ends $bulk $length]
}

# Add a device's fingers and width to its group in a dict of groups.
proc match::tally {groupsName element} {
    upvar 1 $groupsName groups
    lassign [match::size $element] fingers width
    set key [match::group $element]
    set sum {0 0}
    if {[dict exists $groups $key]} {
        set sum [dict get $groups $key]
    }
    dict set groups $key [list [expr {[lindex $sum 0] + $fingers}] [expr {[lindex $sum 1] + $width}]]
}

# Description (b): the extracted subcircuit with every MOS finger replaced
# by the schematic's devices on the same nets. Capacitors, MIM capacitors
# and resistors stay as extracted, and so do dummies (drain, gate and
# source on one net), which no schematic device stands for. Fails where a
# schematic terminal has no extracted net, or where the finger count or
# total width of a group differs. With rfmode set, the schematic's devices
# and the dummies go in the RF model.
proc match::schematic_fingers {lines schematic_text {rfmode 0}} {
    set subckts [match::subckts $schematic_text]
    set header [match::element [lindex $lines 0]]
    set footer [match::element [lindex $lines end]]
    if {[dict get $header kind] ne "subckt" || [dict get $footer kind] ne "ends"} {
        error "the extracted lines are not one subcircuit"
    }
    set cell [lindex [dict get $header words] 1]
    set ports [lrange [dict get $header words] 2 end]
    if {![dict exists $subckts $cell]} {
        error "the schematic has no subcircuit $cell"
    }
    if {[dict get $subckts $cell ports] ne $ports} {
        error "the schematic's $cell has ports '[dict get $subckts $cell ports]', the extraction '$ports'"
    }

    # extracted groups, and every net the extraction knows
    set known [dict create]
    foreach port $ports {
        dict set known $port 1
    }
    set extracted [dict create]
    set kept {}
    foreach line [lrange $lines 1 end-1] {
        set element [match::element $line]
        set kind [dict get $element kind]
        if {$kind in {subckt ends}} {
            error "nested subcircuit line: '$line'"
        }
        if {$kind eq "comment"} {
            lappend kept $line
            continue
        }
        foreach net [dict get $element nets] {
            dict set known $net 1
        }
        if {$kind ne "mos"} {
            lappend kept $line
            continue
        }
        lassign [dict get $element nets] drain gate source
        if {$drain eq $gate && $gate eq $source} {
            lappend kept [expr {$rfmode ? [match::with_rfmode $line] : $line}]
            continue
        }
        match::tally extracted $element
    }

    # schematic devices on extracted nets
    set schematic [dict create]
    set added {}
    foreach device [match::schematic_devices $subckts $cell] {
        foreach net [dict get $device nets] {
            if {![dict exists $known $net]} {
                error "schematic device [dict get $device path] has terminal net $net, which the extraction does not have"
            }
        }
        match::tally schematic $device
        set params {}
        foreach {name value} [dict get $device params] {
            if {$name ne "rfmode"} {
                lappend params $name=$value
            }
        }
        if {$rfmode} {
            lappend params rfmode=1
        }
        lappend added [join [list [dict get $device path] {*}[dict get $device nets] [dict get $device model] {*}$params]]
    }

    # every group alike in both
    foreach key [lsort -unique [concat [dict keys $extracted] [dict keys $schematic]]] {
        if {![dict exists $schematic $key]} {
            error "extracted fingers with no schematic device: $key"
        }
        if {![dict exists $extracted $key]} {
            error "schematic device with no extracted fingers: $key"
        }
        lassign [dict get $extracted $key] fingers width
        lassign [dict get $schematic $key] schematic_fingers schematic_width
        if {$fingers != $schematic_fingers} {
            error "$key has $fingers extracted fingers and $schematic_fingers in the schematic"
        }
        if {abs($width - $schematic_width) > 1e-3 * $schematic_width} {
            error "$key has [format %.4g $width] m of extracted width and [format %.4g $schematic_width] m in the schematic"
        }
    }
    return [list [lindex $lines 0] {*}$kept {*}$added [lindex $lines end]]
}

# The code of most gain in a list of 16 gains, the lowest of equal ones.
proc match::best_code {gains} {
    if {[llength $gains] != 16} {
        error "the code sweep has [llength $gains] codes, not 16"
    }
    set best 0
    set code 0
    foreach gain $gains {
        if {![whole::finite $gain]} {
            error "gain '$gain' of code $code is not a number"
        }
        if {$gain > [lindex $gains $best]} {
            set best $code
        }
        incr code
    }
    return $best
}

# The worst (highest) S11 of a list, in dB.
proc match::worst_s11 {values} {
    if {![llength $values]} {
        error "no S11 point"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![whole::finite $value]} {
            error "S11 '$value' is not a number"
        }
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# The figures of each spread in a match.sp log, as a dict of spread to a
# dict of code, gain_db, s11_db, peak_ghz and nf_db. Each spread must have
# its 16 codes in order, the deck's own choice must be the code of most
# gain, the gain at 2.44 GHz of the frequency sweep must agree with the
# code sweep, and S11 must have its nine band points.
proc match::figures {log spreads} {
    # no result lines here, so this only scans the log for ngspice errors
    whole::results $log {}
    set raw [dict create]
    foreach line [split $log \n] {
        set words [regexp -inline -all {\S+} $line]
        switch -- [lindex $words 0] {
            sweep - chosen - figure - s11 {
                set spread [lindex $words 1]
                if {$spread ni $spreads} {
                    error "line for a spread not run: '$line'"
                }
                dict lappend raw $spread [lindex $words 0] [lrange $words 2 end]
            }
        }
    }
    set result [dict create]
    foreach spread $spreads {
        if {![dict exists $raw $spread]} {
            error "no figures for spread $spread"
        }
        set gains {}
        set s11 {}
        set chosen {}
        set named [dict create]
        foreach {kind values} [dict get $raw $spread] {
            switch -- $kind {
                sweep {
                    lassign $values code gain
                    if {[llength $values] != 2 || $code ne [llength $gains]} {
                        error "garbled sweep line at spread $spread: '$values'"
                    }
                    lappend gains $gain
                }
                chosen {
                    if {[llength $values] != 1 || $chosen ne ""} {
                        error "garbled or repeated choice at spread $spread: '$values'"
                    }
                    set chosen [lindex $values 0]
                }
                figure {
                    lassign $values name value
                    if {[llength $values] != 2 || ![whole::finite $value] || [dict exists $named $name]} {
                        error "garbled or repeated figure at spread $spread: '$values'"
                    }
                    dict set named $name $value
                }
                s11 {
                    lassign $values frequency value
                    if {[llength $values] != 2 || ![whole::finite $frequency]} {
                        error "garbled S11 line at spread $spread: '$values'"
                    }
                    lappend s11 $value
                }
            }
        }
        set code [match::best_code $gains]
        if {$chosen ne $code} {
            error "the deck chose code '$chosen' at spread $spread, the sweep's best is $code"
        }
        foreach name {peak_ghz nf_db gain_check_db} {
            if {![dict exists $named $name]} {
                error "no $name at spread $spread"
            }
        }
        set gain [lindex $gains $code]
        if {abs($gain - [dict get $named gain_check_db]) > 0.01} {
            error "gain at spread $spread is $gain dB in the code sweep and [dict get $named gain_check_db] dB in the frequency sweep"
        }
        if {[llength $s11] != 9} {
            error "S11 at spread $spread has [llength $s11] points, not 9"
        }
        dict set result $spread [dict create code $code gain_db $gain s11_db [match::worst_s11 $s11] \
            peak_ghz [dict get $named peak_ghz] nf_db [dict get $named nf_db]]
    }
    return $result
}

# Description (a) for transient runs: the extracted subcircuit with the
# parallel fingers of each MOS device joined. Fingers on the same four nets
# (drain and source either way round) with the same width, length and
# other parameters become one finger with m set to their count and the mean
# of their junction areas and perimeters, which the kit's device passes to
# the model as its multiplier. The junction charges are linear in area and
# perimeter, so the circuit is the same, and a transient of the whole IP
# runs about twice as fast. Joining them as one device of ng fingers would
# not be: the model then splits the perimeters its own way, and a drain
# carried about a quarter less capacitance. Dummies and devices with ng or m
# already given stay as they are, and so does a finger with no partner.
proc match::joined_fingers {lines} {
    set out {}
    set groups [dict create]
    set order {}
    foreach line $lines {
        set element [match::element $line]
        set kind [dict get $element kind]
        if {$kind eq "ends"} {
            foreach key $order {
                set members [dict get $groups $key]
                set count [llength $members]
                if {$count == 1} {
                    lappend out [dict get [lindex $members 0] line]
                    continue
                }
                lassign $key model gate drain source bulk width length others
                set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
                foreach member $members {
                    foreach parameter {ad as pd ps} {
                        dict set sums $parameter [expr {[dict get $sums $parameter] + [dict get $member $parameter]}]
                    }
                }
                set joined [list [dict get [lindex $members 0] name] $drain $gate $source $bulk $model \
                    w=[format %.6e $width] l=[format %.6e $length] m=$count]
                foreach parameter {ad as pd ps} {
                    lappend joined $parameter=[format %.6e [expr {[dict get $sums $parameter] / $count}]]
                }
                lappend out [join [concat $joined $others] " "]
            }
            lappend out $line
            continue
        }
        if {$kind ne "mos"} {
            lappend out $line
            continue
        }
        lassign [dict get $element nets] drain gate source bulk
        set params [dict get $element params]
        if {$drain eq $source || [dict exists $params ng] || [dict exists $params m]} {
            lappend out $line
            continue
        }
        set member [dict create name [dict get $element name] line $line]
        foreach parameter {ad as pd ps} {
            if {![dict exists $params $parameter]} {
                error "finger without $parameter: '$line'"
            }
            dict set member $parameter [match::number [dict get $params $parameter]]
        }
        lassign [match::group $element] model gate first second bulk
        if {$drain ne $first} {
            set member [dict merge $member [dict create as [dict get $member ad] ad [dict get $member as] \
                ps [dict get $member pd] pd [dict get $member ps]]]
        }
        set others {}
        foreach parameter [lsort [dict keys $params]] {
            if {$parameter ni {w l ad as pd ps}} {
                lappend others $parameter=[dict get $params $parameter]
            }
        }
        set key [list $model $gate $first $second $bulk [match::number [dict get $params w]] \
            [match::number [dict get $params l]] $others]
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        dict lappend groups $key $member
    }
    return $out
}
