# Grid, reading and judging for the spread bench

namespace eval spread {}

# Scales from first to last in equal steps, both ends included
proc spread::grid {first last step} {
    foreach value [list $first $last $step] {
        if {![whole::finite $value]} {
            error "grid bound '$value' is not a number"
        }
    }
    if {$step <= 0.0 || $last < $first} {
        error "no grid from $first to $last in steps of $step"
    }
    set count [expr {int(round(($last - $first) / $step))}]
    if {abs($first + $count * $step - $last) > 1e-9} {
        error "the step $step does not divide $first to $last"
    }
    set scales {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend scales [format %.4f [expr {$first + $index * $step}]]
    }
    return $scales
}

# One named figure of a model parameter file, which must hold it once
proc spread::parameter {file name} {
    if {![file exists $file]} {
        error "no model parameters in $file (make model-parameters)"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set values [lmap line $lines {
        if {![regexp "^$name\\s+(\\S+)\\s*\$" $line -> value]} continue
        set value
    }]
    if {[llength $values] != 1 || ![whole::finite [lindex $values 0]]} {
        error "$file holds [llength $values] readable values of $name, not one"
    }
    return [lindex $values 0]
}

# The calibration tone's amplitude behind its 50 ohm, from the transient deck
proc spread::tone_amplitude {deck_file} {
    set channel [open $deck_file]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s.*\mcal_amp=(\S+)} $text -> value] || ![whole::finite $value] || $value <= 0.0} {
        error "$deck_file gives no calibration tone amplitude"
    }
    return $value
}

# The deck with its two scale lists filled in
proc spread::with_grid {text inductor_scales mim_scales} {
    if {![regsub -line {^foreach ls .*$} $text "foreach ls [join $inductor_scales]" text]} {
        error "the spread deck has no inductor scale list"
    }
    if {![regsub -line {^  foreach cs .*$} $text "  foreach cs [join $mim_scales]" text]} {
        error "the spread deck has no cap_cmim scale list"
    }
    return $text
}

# Lines 'point LS CS CODE GAIN_DB SWING_DB PEAK_GHZ' as a dict from
# {LS CS} to {code gain swing peak} rows. Every grid point must be there,
# each code once, and no point outside the grid.
proc spread::points {log inductor_scales mim_scales} {
    set points [dict create]
    foreach line [split $log \n] {
        if {![regexp {^point(\s|$)} $line]} {
            continue
        }
        if {![regexp {^point\s+(\S+)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> ls cs code gain swing peak]
                || $code > 15 || ![whole::finite $gain] || ![whole::finite $swing] || ![whole::finite $peak] || $peak <= 0.0} {
            error "garbled point line: '$line'"
        }
        if {$ls ni $inductor_scales || $cs ni $mim_scales} {
            error "point $ls $cs is not on the grid"
        }
        set key [list $ls $cs]
        if {[dict exists $points $key] && $code in [lmap row [dict get $points $key] {lindex $row 0}]} {
            error "code $code printed twice at point $ls $cs"
        }
        dict lappend points $key [list $code $gain $swing $peak]
    }
    foreach ls $inductor_scales {
        foreach cs $mim_scales {
            if {![dict exists $points [list $ls $cs]]} {
                error "no code printed at point $ls $cs"
            }
        }
    }
    return $points
}

# The most calibration tone at out among a point's rows, in dB
proc spread::best_swing {rows} {
    tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}]
}

# Tone levels step_db apart, from a little below low to a little above high
proc spread::levels {low high step_db} {
    if {![whole::finite $low] || ![whole::finite $high] || $low <= 0.0 || $high < $low || $step_db <= 0.0} {
        error "no tone levels from '$low' to '$high'"
    }
    set ratio [expr {pow(10.0, $step_db / 20.0)}]
    set level [expr {$low / $ratio}]
    set levels {}
    while {$level <= $high * $ratio} {
        lappend levels [format %.6g $level]
        set level [expr {$level * $ratio}]
    }
    lappend levels [format %.6g $level]
    return $levels
}

# Detector slope in mV/dB at a tone, from det's settled levels at the given
# tones, between the two that enclose it
proc spread::slope_at {levels settled tone} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $settled]} {
        error "the detector's levels and settled values do not pair up"
    }
    for {set index 0} {$index < [llength $levels] - 1} {incr index} {
        set low [lindex $levels $index]
        set high [lindex $levels [expr {$index + 1}]]
        if {$tone >= $low && $tone <= $high} {
            return [whole::slope [lindex $settled $index] [lindex $settled [expr {$index + 1}]] \
                [expr {20.0 * log10($high / $low)}]]
        }
    }
    error "tone [format %.4g $tone] V lies outside the detector's levels"
}

# Each point's codes within the dead zone of its most tone, their peaks held
# to the band. Returns {low high misses largest_dead_zone}: low and high as
# {peak ls cs code}, misses as {ls cs code peak} rows.
proc spread::judge {points levels settled tone_volts offset_mv residue_mv ripple_mv band_low band_high} {
    set low {}
    set high {}
    set misses {}
    set largest 0.0
    dict for {key rows} $points {
        lassign $key ls cs
        set best [spread::best_swing $rows]
        set tone [expr {$tone_volts * pow(10.0, $best / 20.0)}]
        set dead_zone [whole::dead_zone $offset_mv $residue_mv $ripple_mv [spread::slope_at $levels $settled $tone]]
        # the deck prints only the codes within 0.6 dB of the most tone
        if {$dead_zone >= 0.6} {
            error "dead zone [format %.3f $dead_zone] dB at point $ls $cs is wider than the deck's 0.6 dB"
        }
        set largest [expr {max($largest, $dead_zone)}]
        foreach row $rows {
            lassign $row code - swing peak
            if {$swing < $best - $dead_zone} {
                continue
            }
            if {$low eq {} || $peak < [lindex $low 0]} {
                set low [list $peak $ls $cs $code]
            }
            if {$high eq {} || $peak > [lindex $high 0]} {
                set high [list $peak $ls $cs $code]
            }
            if {$peak < $band_low || $peak > $band_high} {
                lappend misses [list $ls $cs $code $peak]
            }
        }
    }
    return [list $low $high $misses $largest]
}
