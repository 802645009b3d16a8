# Fits of the real-number model's parameters to block simulations

namespace eval model {
    variable pi 3.141592653589793
}

# The model with the logic and the kit's clock-gate cell, in one Icarus image
proc model::build {root image} {
    global env
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    if {[catch {exec iverilog -g2012 -gno-specify -s naptune_calibration -o $image \
            [file join $root model naptune_calibration.sv] [file join $root model naptune_model.sv] \
            [file join $root rtl peak_search.sv] [file join $cells sg13g2_stdcell.v] \
            [file join $cells sg13g2_udp.v] 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
}

# Rows of numbers from an ngspice wrdata file with a header line
proc model::columns {text count} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "wrdata file has no data rows"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "wrdata row '$line' has [llength $fields] columns, not $count"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "wrdata row '$line' holds '$field'"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# The row of a frequency sweep at one frequency, which must be on the grid
proc model::row_at {rows frequency} {
    foreach row $rows {
        if {abs([lindex $row 0] - $frequency) < 1.0} {
            return $row
        }
    }
    error "the sweep has no point at $frequency Hz"
}

# Least-squares line y = a + b x, as {a b}
proc model::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line fit needs two or more points"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list [expr {($sy - $slope * $sx) / $n}] $slope]
}

# Capacitance and conductance beside the inductor at one frequency, from the
# tank's impedance (zr + j zi) with the inductor's admittance 1/(r + jwL) taken off
proc model::tank_parts {zr zi frequency inductance resistance} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set magnitude [expr {$zr * $zr + $zi * $zi}]
    if {$magnitude <= 0.0} {
        error "tank impedance is zero at $frequency Hz"
    }
    set inductor [expr {$resistance * $resistance + $omega * $omega * $inductance * $inductance}]
    set capacitance [expr {(-$zi / $magnitude + $omega * $inductance / $inductor) / $omega}]
    set conductance [expr {$zr / $magnitude - $resistance / $inductor}]
    return [list $capacitance $conductance]
}

# Input stage gm_peak / sqrt(1 + Q^2 (f/f0 - f0/f)^2), fitted to |gm| over
# frequency. 1/gm^2 = a + b f^2 + c / f^2 is linear in a, b and c, with
# b = Q^2 / (gm_peak f0)^2, c = Q^2 f0^2 / gm_peak^2 and a = (1 - 2 Q^2) / gm_peak^2.
proc model::input_stage {frequencies gains} {
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $gains]} {
        error "the input stage fit needs three or more points"
    }
    # normal equations in units of GHz, to keep them well scaled
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    foreach frequency $frequencies gain $gains {
        if {$gain <= 0.0} {
            error "transconductance $gain is not positive"
        }
        set f [expr {$frequency / 1e9}]
        set basis [list 1.0 [expr {$f * $f}] [expr {1.0 / ($f * $f)}]]
        set target [expr {1.0 / ($gain * $gain)}]
        for {set row 0} {$row < 3} {incr row} {
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $basis $row] * [lindex $basis $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] + [lindex $basis $row] * $target}]
        }
    }
    lassign [model::solve3 $matrix $vector] a b c
    if {$b <= 0.0 || $c <= 0.0} {
        error "the transconductance shows no resonance in the sweep"
    }
    set root [expr {sqrt($b * $c)}]
    set peak [expr {1.0 / sqrt($a + 2.0 * $root)}]
    set centre [expr {pow($c / $b, 0.25)}]
    set quality [expr {sqrt($root) * $peak}]
    if {$quality < 0.1} {
        error "the transconductance shows no resonance in the sweep (Q $quality)"
    }
    return [list $peak [expr {$centre * 1e9}] $quality]
}

# Feedback from out to the input through the cascode: the transconductance
# seen at a tank impedance Z is gm / (1 - F Z), so
# 1/|gm_seen|^2 = a (1 - 2 Re(F Z) + |F Z|^2) with a = 1/gm^2. Without the
# last term it is linear, a + b Re(Z) + c Im(Z) with F_real = -b / 2a and
# F_imag = c / 2a. We fit that over the codes at one frequency, then refit a
# few times with the last term taken from the previous F.
proc model::feedback {impedances transconductances} {
    if {[llength $impedances] < 3 || [llength $impedances] != [llength $transconductances]} {
        error "the feedback fit needs three or more codes"
    }
    foreach transconductance $transconductances {
        if {$transconductance <= 0.0} {
            error "transconductance $transconductance is not positive"
        }
    }
    set a 0.0
    set feedback_real 0.0
    set feedback_imag 0.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set matrix {{0 0 0} {0 0 0} {0 0 0}}
        set vector {0 0 0}
        foreach impedance $impedances transconductance $transconductances {
            lassign $impedance zr zi
            set square [expr {($feedback_real ** 2 + $feedback_imag ** 2) * ($zr ** 2 + $zi ** 2)}]
            set basis [list 1.0 $zr $zi]
            set target [expr {1.0 / ($transconductance * $transconductance) - $a * $square}]
            for {set row 0} {$row < 3} {incr row} {
                for {set column 0} {$column < 3} {incr column} {
                    lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $basis $row] * [lindex $basis $column]}]
                }
                lset vector $row [expr {[lindex $vector $row] + [lindex $basis $row] * $target}]
            }
        }
        lassign [model::solve3 $matrix $vector] a b c
        if {$a <= 0.0} {
            error "the feedback fit gives no transconductance"
        }
        set feedback_real [expr {-$b / (2.0 * $a)}]
        set feedback_imag [expr {$c / (2.0 * $a)}]
    }
    return [list [expr {1.0 / sqrt($a)}] $feedback_real $feedback_imag]
}

# |1 - F Z| for a feedback F and a tank impedance Z
proc model::feedback_factor {feedback_real feedback_imag zr zi} {
    return [expr {hypot(1.0 - ($feedback_real * $zr - $feedback_imag * $zi), $feedback_real * $zi + $feedback_imag * $zr)}]
}

# 3 x 3 linear system by Cramer's rule
proc model::solve3 {matrix vector} {
    set determinant [model::det3 $matrix]
    if {abs($determinant) < 1e-300} {
        error "singular system in a fit"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set swapped $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset swapped $row $column [lindex $vector $row]
        }
        lappend result [expr {[model::det3 $swapped] / $determinant}]
    }
    return $result
}

proc model::det3 {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Lines 'transfer INPUT LEVEL' of the detector bench, inputs rising
proc model::detector_transfer {log points} {
    set inputs {}
    set levels {}
    foreach line [split $log \n] {
        if {[regexp {^transfer\s+(\S+)\s+(\S+)\s*$} $line -> input level]} {
            if {![string is double -strict $input] || ![string is double -strict $level]} {
                error "garbled transfer line: '$line'"
            }
            if {[llength $inputs] > 0 && $input <= [lindex $inputs end]} {
                error "detector inputs do not rise at '$line'"
            }
            lappend inputs $input
            lappend levels $level
        }
    }
    if {[llength $inputs] != $points} {
        error "the detector transfer has [llength $inputs] points, not $points"
    }
    return [list $inputs $levels]
}

# 'name = value' lines that ngspice's print and the benches' echo give
proc model::printed {log names} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {[lsearch -exact $names $name] >= 0} {
                if {![string is double -strict $value] || [string match -nocase *nan* $value]
                        || [string match -nocase *inf* $value]} {
                    error "$name is not a number: '$value'"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in the log"
        }
    }
    return $found
}

# Comparator offset and sampler shift from the two thresholds of the offset
# bench, in volts at det: th0 = offset - shift and th1 = -offset - shift
proc model::offsets {threshold0_mv threshold1_mv} {
    return [list [expr {($threshold0_mv - $threshold1_mv) / 2000.0}] \
        [expr {-($threshold0_mv + $threshold1_mv) / 2000.0}]]
}

# Lines 'calibration NAME VALUE ...' of the model's calibration runs, as dicts
proc model::calibrations {text} {
    set runs {}
    foreach line [split $text \n] {
        if {[string match "calibration *" $line]} {
            set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
            if {[llength $fields] % 2 != 0} {
                error "garbled calibration line: '$line'"
            }
            foreach {name value} $fields {
                if {![string is double -strict $value]} {
                    error "calibration $name is not a number in '$line'"
                }
            }
            lappend runs $fields
        }
    }
    return $runs
}

# Worst of the calibrations: loss, time, and the lowest and highest gain
# peak of those whose bank could reach the band
proc model::worst {runs} {
    if {[llength $runs] == 0} {
        error "no calibration ran"
    }
    set loss 0.0
    set time 0.0
    set low ""
    set high ""
    foreach run $runs {
        foreach name {loss_db cal_us peak_ghz reachable} {
            if {![dict exists $run $name]} {
                error "a calibration lacks $name"
            }
        }
        set loss [expr {max($loss, [dict get $run loss_db])}]
        set time [expr {max($time, [dict get $run cal_us])}]
        if {[dict get $run reachable]} {
            set peak [dict get $run peak_ghz]
            if {$low eq "" || $peak < $low} {
                set low $peak
            }
            if {$high eq "" || $peak > $high} {
                set high $peak
            }
        }
    }
    if {$low eq ""} {
        error "no calibration had the band within the bank's range"
    }
    return [dict create cal_loss_db $loss cal_us $time peak_low_ghz $low peak_high_ghz $high]
}
