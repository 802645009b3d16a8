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
            if {![whole::finite $value]} {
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

# A real number, neither nan nor inf
proc whole::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Lines 'sweep CODE GAIN_DB PEAK_GHZ SWING_DB' of the code sweep, as
# {gains peaks swings} over the 16 codes. Every line that starts with sweep
# must be whole.
proc whole::sweep_table {log} {
    set gains {}
    set peaks {}
    set swings {}
    foreach line [split $log \n] {
        if {![regexp {^sweep(\s|$)} $line]} {
            continue
        }
        if {![regexp {^sweep\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> code gain peak swing]
                || $code ne [llength $gains] || ![whole::finite $gain] || ![whole::finite $peak] || $peak <= 0.0
                || ![whole::finite $swing]} {
            error "garbled sweep line: '$line'"
        }
        lappend gains $gain
        lappend peaks $peak
        lappend swings $swing
    }
    if {[llength $gains] != 16} {
        error "the code sweep has [llength $gains] codes, not 16"
    }
    return [list $gains $peaks $swings]
}

# The code sweep's gains at 2.44 GHz, their gain peaks in GHz, and the
# calibration tone's level at out in dB
proc whole::sweep {log} {
    lindex [whole::sweep_table $log] 0
}

proc whole::sweep_peaks {log} {
    lindex [whole::sweep_table $log] 1
}

proc whole::sweep_swings {log} {
    lindex [whole::sweep_table $log] 2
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

# Write a deck into a run folder and run it there. Returns the log: the
# deck's output ($name.log), then ngspice's messages ($name.err). The two are
# kept apart because ngspice writes its notes (gmin stepping among them)
# unbuffered to stderr, and in one file they land inside the deck's lines
# wherever its buffered output happens to be flushed. A non-zero exit of
# ngspice is an error.
proc whole::run {folder name text} {
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2> $name.err} message]
    cd $here
    set log ""
    foreach suffix {log err} {
        set channel [open [file join $folder $name.$suffix]]
        append log [read $channel] \n
        close $channel
    }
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
        if {![whole::finite $value]} {
            error "$name is not a number: '$value'"
        }
    }
    return $found
}

# Lines 'hold STEP A_NS B_NS' of the calibration transient, the hold instants
# of the steps that ran, as {A B} pairs in seconds. A falls once a step and B
# once more, at the end of the settling wait.
proc whole::hold_instants {log a_falls b_falls} {
    foreach value [list $a_falls $b_falls] {
        if {![whole::finite $value] || $value != round($value)} {
            error "track fall count '$value' is not a whole number"
        }
    }
    if {$a_falls < 1 || $a_falls > 4} {
        error "the search ran [expr {int($a_falls)}] steps, not one to four"
    }
    if {$b_falls != $a_falls + 1} {
        error "track_b falls [expr {int($b_falls)}] times against track_a's [expr {int($a_falls)}]"
    }
    set instants {}
    foreach line [split $log \n] {
        if {![regexp {^hold(\s|$)} $line]} {
            continue
        }
        if {![regexp {^hold\s+(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> number a_ns b_ns]
                || $number != [llength $instants] + 1 || ![whole::finite $a_ns] || ![whole::finite $b_ns]
                || $a_ns <= 0.0 || $b_ns <= $a_ns} {
            error "garbled hold line: '$line'"
        }
        if {[llength $instants] > 0 && $a_ns <= [lindex $instants end 1] * 1e9} {
            error "hold instants do not rise at '$line'"
        }
        lappend instants [list [expr {$a_ns * 1e-9}] [expr {$b_ns * 1e-9}]]
    }
    if {[llength $instants] != $a_falls} {
        error "the transient printed [llength $instants] hold instants for [expr {int($a_falls)}] steps"
    }
    return $instants
}

# A-B ripple at the hold instants from the transient's file of det and the
# holds on an even grid, as the model bench reads the chain deck. In volts.
proc whole::ripple_ab {text instants period} {
    if {[llength $instants] == 0} {
        error "no hold instant to read the ripple at"
    }
    lassign [model::chain_read $text] step - - hold_a hold_b
    return [model::ripple_ab $step $hold_a $hold_b $instants $period]
}

# Lines 'transfer LEVEL DET' of the detector deck, which must run exactly the
# given levels in order. Returns det's settled level at each.
proc whole::transfer {log levels} {
    set settled {}
    foreach line [split $log \n] {
        if {![regexp {^transfer(\s|$)} $line]} {
            continue
        }
        set index [llength $settled]
        if {![regexp {^transfer\s+(\S+)\s+(\S+)\s*$} $line -> level value] || $index >= [llength $levels]
                || ![whole::finite $level] || ![whole::finite $value]
                || abs($level - [lindex $levels $index]) > 1e-9 * abs([lindex $levels $index])} {
            error "garbled transfer line: '$line'"
        }
        lappend settled $value
    }
    if {[llength $settled] != [llength $levels]} {
        error "the detector deck ran [llength $settled] levels, not [llength $levels]"
    }
    return $settled
}

# Detector slope in mV/dB from det's settled levels at two tones step_db
# apart, the weaker tone first. det falls as the tone rises.
proc whole::slope {level_low level_high step_db} {
    foreach value [list $level_low $level_high $step_db] {
        if {![whole::finite $value]} {
            error "slope input '$value' is not a number"
        }
    }
    if {$step_db <= 0.0} {
        error "the tones are not apart"
    }
    set slope [expr {1000.0 * ($level_low - $level_high) / $step_db}]
    if {$slope <= 0.0} {
        error "det does not fall as the tone rises ([format %.4f $slope] mV/dB)"
    }
    return $slope
}

# Dead zone in dB: the offset, twice the residue and the A-B ripple, all in
# mV at det, over the detector's slope
proc whole::dead_zone {offset_mv residue_mv ripple_mv slope_mv_db} {
    foreach value [list $offset_mv $residue_mv $ripple_mv $slope_mv_db] {
        if {![whole::finite $value] || $value < 0.0} {
            error "dead zone input '$value' is not a number of zero or more"
        }
    }
    if {$slope_mv_db == 0.0} {
        error "the detector has no slope"
    }
    return [expr {($offset_mv + 2.0 * $residue_mv + $ripple_mv) / $slope_mv_db}]
}

# Codes whose figure lies within the dead zone of the best, as {code figure
# peak} rows in code order. The figure is the gain at 2.44 GHz, or the
# calibration tone's level at out, by which the search ranks the codes. The
# best code is always among them.
proc whole::latchable {gains peaks dead_zone} {
    if {[llength $gains] == 0 || [llength $gains] != [llength $peaks]} {
        error "the latchable codes need a gain and a peak for every code"
    }
    if {![whole::finite $dead_zone] || $dead_zone < 0.0} {
        error "dead zone '$dead_zone' is not a number of zero or more"
    }
    set best [tcl::mathfunc::max {*}$gains]
    set rows {}
    set code 0
    foreach gain $gains peak $peaks {
        if {$gain >= $best - $dead_zone} {
            lappend rows [list $code $gain $peak]
        }
        incr code
    }
    return $rows
}

# The detector deck cut down to its level sweep, run at the given levels.
# The settling run and the figures after the sweep are left out.
proc whole::level_sweep {text levels} {
    if {![regsub -line {^foreach level .*$} $text "foreach level [join $levels]" text]} {
        error "the detector deck has no level sweep"
    }
    if {![regsub {\n\* settling after[^\n]*\n.*\n\.endc\n} $text "\n.endc\n" text]} {
        error "the detector deck has no settling run after its level sweep"
    }
    return $text
}
