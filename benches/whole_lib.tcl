# Deck composition and result reading for the whole bench

namespace eval whole {}

# Replace the deck's stand-alone set-up with the given lines, and make every
# relative include absolute, so the deck runs from any folder. A relative
# include may be swapped for another file through the replacements dict.
proc whole::compose {deck_file setup_lines replacements} {
    set folder [file dirname [file normalize $deck_file]]
    set channel [open $deck_file]
    set lines [split [read $channel] \n]
    close $channel
    if {[lsearch -exact $lines "* stand-alone set-up"] < 0 || [lsearch -exact $lines "* end of stand-alone set-up"] < 0} {
        error "$deck_file has no stand-alone set-up block"
    }
    set out {}
    set skipping 0
    foreach line $lines {
        if {$line eq "* stand-alone set-up"} {
            set skipping 1
            lappend out {*}$setup_lines
            continue
        }
        if {$line eq "* end of stand-alone set-up"} {
            set skipping 0
            continue
        }
        if {$skipping} {
            continue
        }
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            if {[dict exists $replacements $path]} {
                set path [dict get $replacements $path]
            } elseif {[file pathtype $path] eq "relative" && [file exists [file join $folder $path]]} {
                set path [file normalize [file join $folder $path]]
            }
            set line ".include \"$path\""
        }
        lappend out $line
    }
    return [join $out \n]
}

# The stand-alone set-up of a deck, with its relative includes made absolute.
proc whole::standalone {deck_file} {
    set folder [file dirname [file normalize $deck_file]]
    set channel [open $deck_file]
    set text [read $channel]
    close $channel
    if {![regexp {\n\* stand-alone set-up\n(.*?)\n\* end of stand-alone set-up\n} $text -> block]} {
        error "$deck_file has no stand-alone set-up block"
    }
    set out {}
    foreach line [split $block \n] {
        if {[regexp {^\.include\s+(\.\./\S+)$} $line -> path]} {
            set line ".include \"[file normalize [file join $folder $path]]\""
        }
        lappend out $line
    }
    return $out
}

# Lines 'result NAME VALUE' of an ngspice log, as a dict. Every name asked
# for must be there once with a real number, and the log must be free of
# the errors that void a run.
proc whole::results {log names} {
    foreach pattern {{^Error} {^ERROR} {[Tt]imestep too small} {simulation\(s\) aborted} {no such vector} {failed!}} {
        foreach line [split $log \n] {
            if {[regexp $pattern $line]} {
                error "ngspice reported: [string trim $line]"
            }
        }
    }
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^result\s+(\S+)\s*(.*)$} $line -> name value]} {
            set value [string trim $value]
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "result $name is not a number: '$value'"
            }
            if {[dict exists $found $name]} {
                error "result $name was printed twice"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no result $name in the log"
        }
    }
    return $found
}

# Lines 'sweep CODE GAIN_DB' of the code sweep, as a list of 16 gains.
proc whole::sweep {log} {
    set gains {}
    set expected 0
    foreach line [split $log \n] {
        if {[regexp {^sweep\s+(\S+)\s+(\S+)\s*$} $line -> code gain]} {
            if {$code ne $expected || ![string is double -strict $gain]} {
                error "garbled sweep line: '$line'"
            }
            lappend gains $gain
            incr expected
        }
    }
    if {[llength $gains] != 16} {
        error "the code sweep has [llength $gains] codes, not 16"
    }
    return $gains
}

# Gain of the chosen code below the best of all codes, in dB.
proc whole::cal_loss {gains code} {
    if {![string is integer -strict $code] || $code < 0 || $code >= [llength $gains]} {
        error "code '$code' is not in the sweep"
    }
    set best [lindex $gains 0]
    foreach gain $gains {
        if {$gain > $best} {
            set best $gain
        }
    }
    return [expr {$best - [lindex $gains $code]}]
}

# Edges of the gated clock after done. The pin's clock runs on, so its count
# over the same span must match the clock period to one edge, or the
# counting itself is wrong.
proc whole::gated_edges {pin_edges gated_edges done_us end_us period_us} {
    foreach value [list $pin_edges $gated_edges $done_us $end_us $period_us] {
        if {![string is double -strict $value]} {
            error "edge count input '$value' is not a number"
        }
    }
    set expected [expr {($end_us - $done_us) / $period_us}]
    if {$end_us <= $done_us || abs($pin_edges - $expected) > 1.0} {
        error "the clock pin shows $pin_edges edges after done, not about [format %.1f $expected]"
    }
    return [expr {int(round($gated_edges))}]
}

# ngspice start-up in a run folder: one thread, the kit's compiled models and
# its search path for model and standard-cell files.
proc whole::spiceinit {folder} {
    global env
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    foreach osdi [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
        puts $channel "osdi '$osdi'"
    }
    puts $channel "setcs sourcepath = ( \$sourcepath [file join $kit libs.tech ngspice models] [file join $kit libs.ref sg13g2_stdcell spice] )"
    close $channel
    set env(SPICE_USERINIT_DIR) $folder
}

# Write a deck into a run folder and run it there. Returns the log; a
# non-zero exit of ngspice is an error.
proc whole::run {folder name text} {
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set channel [open [file join $folder $name.log]]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name.sp: $message"
    }
    return $log
}


# The cells for a transient run, with the drawn core's parallel fingers
# joined (match::joined_fingers), written into the run folder. Returns the
# file's path.
proc whole::joined_netlist {netlist folder} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    lassign [match::subckt $text lna_core] before lines after
    set path [file join $folder cells_joined.spice]
    set channel [open $path w]
    puts $channel [join [list $before {*}[match::joined_fingers $lines] $after] \n]
    close $channel
    return $path
}

# Figures 'name = number' of a plain deck's log, as signoff reads them. Any
# ngspice error, or a figure that is missing, nan, inf or not a number, fails.
proc whole::figures {log names} {
    foreach line [split $log \n] {
        if {[regexp {^Error|^ERROR|failed!|no such vector|[Tt]imestep too small} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in the log"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name is not a number: '$value'"
        }
    }
    return $found
}
