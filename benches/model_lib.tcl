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

# Comparator offset and sampler shift from the two thresholds of the offset
# bench, in volts at det: th0 = offset - shift and th1 = -offset - shift
proc model::offsets {threshold0_mv threshold1_mv} {
    return [list [expr {($threshold0_mv - $threshold1_mv) / 2000.0}] \
        [expr {-($threshold0_mv + $threshold1_mv) / 2000.0}]]
}

# The MIM area capacitance, from a lone 10 um by 10 um cap_cmim. The kit's
# model is area times cap_carea plus 40 aF per um of edge.
proc model::area_capacitance {capacitance} {
    set area [expr {($capacitance - 40e-18 * 40.0) / 100.0}]
    if {!($area > 0.0)} {
        error "the reference capacitor gives no area capacitance ($capacitance F)"
    }
    return $area
}

# The input stage's transconductance from 2.2 to 2.7 GHz: each code's gain
# over its tank impedance with the feedback taken off, averaged over the
# codes. gains and tanks hold one sweep for each code, on one grid.
# Returns {frequencies transconductances}.
proc model::stage_sweep {gains tanks feedback_real feedback_imag} {
    if {[llength $gains] == 0 || [llength $gains] != [llength $tanks]} {
        error "the input stage needs a gain and a tank sweep for every code"
    }
    set count [llength $gains]
    set frequencies {}
    set transconductances {}
    set first 1
    foreach gain_rows $gains tank_rows $tanks {
        if {[llength $gain_rows] != [llength $tank_rows]} {
            error "gain and tank sweeps differ in length"
        }
        set index 0
        foreach gain_row $gain_rows tank_row $tank_rows {
            lassign $gain_row frequency gain
            lassign $tank_row tank_frequency zr zi
            if {abs($frequency - $tank_frequency) > 1.0} {
                error "gain and tank sweeps are on different grids"
            }
            if {$frequency < 2.2e9 - 1.0 || $frequency > 2.7e9 + 1.0} {
                continue
            }
            if {$first} {
                lappend frequencies $frequency
                lappend transconductances 0.0
            } elseif {$index >= [llength $frequencies] || abs([lindex $frequencies $index] - $frequency) > 1.0} {
                error "the codes' sweeps are on different grids"
            }
            set factor [model::feedback_factor $feedback_real $feedback_imag $zr $zi]
            lset transconductances $index [expr {[lindex $transconductances $index] + $gain / hypot($zr, $zi) * $factor / $count}]
            incr index
        }
        if {$index != [llength $frequencies]} {
            error "the codes' sweeps are on different grids"
        }
        set first 0
    }
    if {[llength $frequencies] < 3} {
        error "the input stage has fewer than three points from 2.2 to 2.7 GHz"
    }
    return [list $frequencies $transconductances]
}

# The tone's drain current per volt at its source, from each code's tone at
# out over its tank impedance {zr zi} with the feedback taken off, averaged
# over the codes
proc model::tone_ratio {tones impedances feedback_real feedback_imag} {
    if {[llength $tones] == 0 || [llength $tones] != [llength $impedances]} {
        error "the tone needs a level and a tank impedance for every code"
    }
    set ratio 0.0
    foreach tone $tones impedance $impedances {
        lassign $impedance zr zi
        set factor [model::feedback_factor $feedback_real $feedback_imag $zr $zi]
        set ratio [expr {$ratio + $tone / hypot($zr, $zi) * $factor / [llength $tones]}]
    }
    return $ratio
}

# Change of each figure per unit of cmim_scale, from its values at the
# corner and with the MIM area capacitance raised by step (0.1 for 10 %)
proc model::mim_slopes {corner raised step} {
    if {[llength $corner] != [llength $raised] || $step == 0.0} {
        error "the cap_cmim slopes need both runs' figures and a step"
    }
    set slopes {}
    foreach value $corner value_raised $raised {
        lappend slopes [expr {($value_raised - $value) / $step}]
    }
    return $slopes
}

# The specification's spread about nominal, inductance and cap_cmim each at
# 0.90 to 1.10 in steps of 0.05, as the model's scales about the corner's own
# passives: the corner's inductor scale and its MIM area capacitance over the
# kit's typical 1.5 fF/um2 are taken off. Returns {inductance cmim
# inductance_scale cmim_scale} for each of the 25 points.
proc model::spread_grid {lspread area_capacitance} {
    if {!($lspread > 0.0) || !($area_capacitance > 0.0)} {
        error "the spread grid needs the corner's inductor scale and area capacitance"
    }
    set cmim_corner [expr {$area_capacitance / 1.5e-15}]
    set points {}
    foreach inductance {0.90 0.95 1.00 1.05 1.10} {
        foreach cmim {0.90 0.95 1.00 1.05 1.10} {
            lappend points [list $inductance $cmim [expr {$inductance / $lspread}] [expr {$cmim / $cmim_corner}]]
        }
    }
    return $points
}

# The model bench's calibrations, as one list of plusargs each. Every grid
# point runs at the sample's offset without hold error, then at plus and
# minus 3 sigma with plus and minus the deck's A-B ripple as the hold error.
# The end-code cases follow at the corner's own passives, with the same four
# offsets and hold errors.
proc model::calibration_plan {grid three_sigma ripple} {
    set signs {{1 1} {1 -1} {-1 1} {-1 -1}}
    set plan {}
    foreach point $grid {
        lassign $point - - inductance_scale cmim_scale
        set scales [list +inductance_scale=$inductance_scale +cmim_scale=$cmim_scale]
        lappend plan $scales
        foreach pair $signs {
            lassign $pair offset_sign hold_sign
            lappend plan [concat $scales [list +comparator_offset=[expr {$offset_sign * $three_sigma}] \
                +hold_error=[expr {$hold_sign * $ripple}]]]
        }
    }
    foreach peak_code {-0.5 0 15 15.5} {
        foreach pair $signs {
            lassign $pair offset_sign hold_sign
            lappend plan [list +peak_code=$peak_code +comparator_offset=[expr {$offset_sign * $three_sigma}] \
                +hold_error=[expr {$hold_sign * $ripple}]]
        }
    }
    return $plan
}

# A calibration that misses the specification: more than 0.5 dB of loss,
# more than 1.2 us, or a gain peak outside 2.40 to 2.48 GHz where some code
# could have put it inside
proc model::miss {run} {
    return [expr {[dict get $run loss_db] > 0.5 || [dict get $run cal_us] > 1.2
        || ([dict get $run reachable] && ([dict get $run peak_ghz] < 2.40 || [dict get $run peak_ghz] > 2.48))}]
}

# One calibration in words, scales against nominal
proc model::describe {run} {
    set text [format "inductance %.3f and cap_cmim %.3f of nominal, offset %+.3f mV, hold error %+.3f mV" \
        [dict get $run inductance_nominal] [dict get $run cmim_nominal] [dict get $run offset_mv] \
        [dict get $run hold_error_mv]]
    if {[dict exists $run peak_code]} {
        append text [format ", peak placed at code %g" [dict get $run peak_code]]
    }
    append text [format ", code %d (best %d), loss %.3f dB, %.3f us, peak %.3f GHz" [dict get $run code] \
        [dict get $run best] [dict get $run loss_db] [dict get $run cal_us] [dict get $run peak_ghz]]
    if {![dict get $run reachable]} {
        append text ", band out of the bank's reach"
    }
    return $text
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
# peak of those whose bank could reach the band, each with the first run
# that gave it (loss_run, time_run, low_run and high_run)
proc model::worst {runs} {
    if {[llength $runs] == 0} {
        error "no calibration ran"
    }
    set loss ""
    set time ""
    set low ""
    set high ""
    foreach run $runs {
        foreach name {loss_db cal_us peak_ghz reachable} {
            if {![dict exists $run $name]} {
                error "a calibration lacks $name"
            }
        }
        if {$loss eq "" || [dict get $run loss_db] > $loss} {
            set loss [dict get $run loss_db]
            set loss_run $run
        }
        if {$time eq "" || [dict get $run cal_us] > $time} {
            set time [dict get $run cal_us]
            set time_run $run
        }
        if {[dict get $run reachable]} {
            set peak [dict get $run peak_ghz]
            if {$low eq "" || $peak < $low} {
                set low $peak
                set low_run $run
            }
            if {$high eq "" || $peak > $high} {
                set high $peak
                set high_run $run
            }
        }
    }
    if {$low eq ""} {
        error "no calibration had the band within the bank's range"
    }
    return [dict create cal_loss_db [expr {max($loss, 0.0)}] cal_us $time peak_low_ghz $low peak_high_ghz $high \
        loss_run $loss_run time_run $time_run low_run $low_run high_run $high_run]
}

# The chain deck's wrdata file: time, det, hold A and hold B on an even grid,
# as {step times dets as bs}
proc model::chain_read {text} {
    set rows [model::columns $text 4]
    if {[llength $rows] < 100} {
        error "the chain file has only [llength $rows] rows"
    }
    set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    if {$step <= 0.0} {
        error "the chain file's time does not rise"
    }
    set columns {{} {} {} {}}
    set index 0
    foreach row $rows {
        if {abs([lindex $row 0] - $index * $step) > 0.01 * $step} {
            error "the chain file's time is off its grid at row $index"
        }
        for {set column 0} {$column < 4} {incr column} {
            lset columns $column end+1 [lindex $row $column]
        }
        incr index
    }
    return [list $step {*}$columns]
}

# Averages over whole carrier periods of one column from start to end, as
# {times averages} with each time at the middle of its period
proc model::period_averages {step values start end period} {
    set points [expr {int(round($period / $step))}]
    if {$points < 4 || abs($points * $step - $period) > 0.01 * $step} {
        error "the grid does not hold a whole number of points in a carrier period"
    }
    set first [expr {int(round($start / $step))}]
    set last [expr {int(round($end / $step))}]
    if {$first < 0 || $last >= [llength $values] || $last - $first < $points} {
        error "the window from $start to $end s is not inside the run"
    }
    set times {}
    set averages {}
    for {set index $first} {$index + $points <= $last} {incr index $points} {
        set sum 0.0
        foreach value [lrange $values $index [expr {$index + $points - 1}]] {
            set sum [expr {$sum + $value}]
        }
        lappend times [expr {($index + $points / 2.0) * $step}]
        lappend averages [expr {$sum / $points}]
    }
    return [list $times $averages]
}

# A hold at the end of its track: the average over the last carrier period
# before the instant, and the value it keeps once its switch is open
proc model::held_level {step values instant period {after 2e-9}} {
    lassign [model::period_averages $step $values [expr {$instant - $period}] $instant $period] - averages
    set index [expr {int(round(($instant + $after) / $step))}]
    if {$index >= [llength $values]} {
        error "the run ends before the held value at [expr {$instant * 1e9}] ns"
    }
    return [list [lindex $averages end] [lindex $values $index]]
}

# What A keeps beyond its average at its hold instant, less the same for B,
# largest over the steps. instants holds one {A B} pair of times a step. Each
# hold is read half a nanosecond after its instant, once its switch is open
# and before the first strobe, which rises with B's instant, kicks both holds.
proc model::ripple_ab {step hold_a hold_b instants period} {
    set ripple 0.0
    foreach pair $instants {
        lassign $pair instant_a instant_b
        lassign [model::held_level $step $hold_a $instant_a $period 0.5e-9] average_a kept_a
        lassign [model::held_level $step $hold_b $instant_b $period 0.5e-9] average_b kept_b
        set ripple [expr {max($ripple, abs(($kept_a - $average_a) - ($kept_b - $average_b)))}]
    }
    return $ripple
}

# Start and final level of the best v = level + size exp(-t / tau) through
# one window, as {level size}
proc model::pole_window {times values tau} {
    lassign {0.0 0.0 0.0 0.0 0.0} n se see sv sev
    foreach time $times value $values {
        set e [expr {exp(-$time / $tau)}]
        set n [expr {$n + 1.0}]
        set se [expr {$se + $e}]
        set see [expr {$see + $e * $e}]
        set sv [expr {$sv + $value}]
        set sev [expr {$sev + $e * $value}]
    }
    set determinant [expr {$n * $see - $se * $se}]
    if {$determinant <= 1e-12 * $n * $see} {
        return [list [expr {$sv / $n}] 0.0]
    }
    set size [expr {($n * $sev - $se * $sv) / $determinant}]
    return [list [expr {($sv - $size * $se) / $n}] $size]
}

# Squared error of that fit summed over the windows
proc model::pole_error {windows tau} {
    set total 0.0
    foreach window $windows {
        lassign $window times values
        lassign [model::pole_window $times $values $tau] level size
        foreach time $times value $values {
            set total [expr {$total + ($value - $level - $size * exp(-$time / $tau)) ** 2}]
        }
    }
    return $total
}

# The final level of each window at one time constant
proc model::pole_levels {windows tau} {
    set levels {}
    foreach window $windows {
        lassign $window times values
        lappend levels [lindex [model::pole_window $times $values $tau] 0]
    }
    return $levels
}

# One pole shared by every window, each window with its own start and final
# level. Windows are {times values}, times from the start of the track. A
# scan on a log grid from 0.1 ns to 1 us finds the valley and golden
# sections refine it. Returns {tau rms}.
proc model::pole_fit {windows} {
    if {[llength $windows] == 0} {
        error "the pole fit has no window"
    }
    set count 0
    foreach window $windows {
        lassign $window times values
        if {[llength $times] < 4 || [llength $times] != [llength $values]} {
            error "a window of the pole fit has fewer than four points"
        }
        foreach time $times value $values {
            if {![string is double -strict $time] || ![string is double -strict $value]} {
                error "the pole fit's window holds '$time $value'"
            }
        }
        incr count [llength $times]
    }
    set low [expr {log(1e-10)}]
    set high [expr {log(1e-6)}]
    set steps 80
    set best 0
    set best_error ""
    for {set index 0} {$index <= $steps} {incr index} {
        set error [model::pole_error $windows [expr {exp($low + ($high - $low) * $index / $steps)}]]
        if {$best_error eq "" || $error < $best_error} {
            set best $index
            set best_error $error
        }
    }
    if {$best == 0 || $best == $steps} {
        error "the pole fit found no time constant between 0.1 ns and 1 us"
    }
    set a [expr {$low + ($high - $low) * ($best - 1) / $steps}]
    set b [expr {$low + ($high - $low) * ($best + 1) / $steps}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set pass 0} {$pass < 40} {incr pass} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[model::pole_error $windows [expr {exp($c)}]] < [model::pole_error $windows [expr {exp($d)}]]} {
            set b $d
        } else {
            set a $c
        }
    }
    set tau [expr {exp(($a + $b) / 2.0)}]
    set largest 0.0
    foreach window $windows {
        lassign $window times values
        set largest [expr {max($largest, abs([lindex [model::pole_window $times $values $tau] 1]))}]
    }
    if {$largest < 1e-5} {
        error "the pole fit's windows show no step"
    }
    return [list $tau [expr {sqrt([model::pole_error $windows $tau] / $count)}]]
}

# The hold chain's pole moves with the level it passes, because the
# sampler's switch has least overdrive near mid-rail, so tau is
# tau_ref + slope (v - 0.6 V) at the hold's level v. One track toward level,
# as the model steps it, and its squared error. The track starts from the
# window's first average, or from an empty hold at the window's time zero.
proc model::chain_error {times values level tau_ref slope scale {empty 0}} {
    if {$empty} {
        set held 0.0
        set previous 0.0
        set first 0
    } else {
        set held [lindex $values 0]
        set previous [lindex $times 0]
        set first 1
    }
    set total 0.0
    foreach time [lrange $times $first end] value [lrange $values $first end] {
        set tau [expr {max(1e-9, $scale * ($tau_ref + $slope * ($held - 0.6)))}]
        set held [expr {$level + ($held - $level) * exp(-($time - $previous) / $tau)}]
        set total [expr {$total + ($held - $value) ** 2}]
        set previous $time
    }
    return $total
}

# Golden sections of a one-dimensional function between a and b
proc model::golden {function a b passes} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$function $c]
    set fd [{*}$function $d]
    for {set pass 0} {$pass < $passes} {incr pass} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$function $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$function $d]
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# Each window's final level for the chain, and the summed squared error
proc model::chain_levels {windows tau_ref slope scale {empty 0}} {
    set levels {}
    set total 0.0
    foreach window $windows {
        lassign $window times values
        set start [lindex $values 0]
        set end [lindex $values end]
        set spread [expr {max(5e-3, 0.5 * abs($end - $start))}]
        set level [model::golden [list model::chain_error_at $times $values {} $tau_ref $slope $scale $empty] \
            [expr {$end - $spread}] [expr {$end + $spread}] 30]
        lappend levels $level
        set total [expr {$total + [model::chain_error $times $values $level $tau_ref $slope $scale $empty]}]
    }
    return [list $levels $total]
}

# chain_error with the level last, for golden
proc model::chain_error_at {times values - tau_ref slope scale empty level} {
    return [model::chain_error $times $values $level $tau_ref $slope $scale $empty]
}

# Fit of tau_ref and slope to the one-hold windows by Nelder and Mead's
# simplex, from the one-pole fit. The both-hold windows start with the holds
# empty, from 0 V, where the switch passes far more than at the levels of the
# single tracks, so the line would not hold there. They get a fixed pole of
# their own, fitted from empty holds as the model starts them, on their
# second half, whose level carries into the search.
# Returns {tau_ref slope pair_tau rms pair_rms levels}.
proc model::chain_fit {single_windows pair_windows} {
    lassign [model::pole_fit $single_windows] tau
    set count 0
    foreach window $single_windows {
        incr count [expr {[llength [lindex $window 0]] - 1}]
    }
    set cost {{point} {
        lassign $point tau_ref slope
        if {$tau_ref <= 0.0} {
            return 1e300
        }
        return [lindex [model::chain_levels $::model::fit_windows $tau_ref $slope 1.0] 1]
    }}
    set ::model::fit_windows $single_windows
    set simplex [list [list $tau 0.0] [list [expr {1.2 * $tau}] 0.0] [list $tau [expr {-30.0 * $tau}]]]
    set costs {}
    foreach point $simplex {
        lappend costs [apply $cost $point]
    }
    for {set pass 0} {$pass < 60} {incr pass} {
        set order [lsort -real -indices $costs]
        set simplex [list [lindex $simplex [lindex $order 0]] [lindex $simplex [lindex $order 1]] [lindex $simplex [lindex $order 2]]]
        set costs [list [lindex $costs [lindex $order 0]] [lindex $costs [lindex $order 1]] [lindex $costs [lindex $order 2]]]
        lassign $simplex best good worst
        set centre [list [expr {([lindex $best 0] + [lindex $good 0]) / 2.0}] [expr {([lindex $best 1] + [lindex $good 1]) / 2.0}]]
        set mirror [list [expr {2.0 * [lindex $centre 0] - [lindex $worst 0]}] [expr {2.0 * [lindex $centre 1] - [lindex $worst 1]}]]
        set mirror_cost [apply $cost $mirror]
        if {$mirror_cost < [lindex $costs 0]} {
            set far [list [expr {3.0 * [lindex $centre 0] - 2.0 * [lindex $worst 0]}] [expr {3.0 * [lindex $centre 1] - 2.0 * [lindex $worst 1]}]]
            set far_cost [apply $cost $far]
            if {$far_cost < $mirror_cost} {
                lset simplex 2 $far
                lset costs 2 $far_cost
            } else {
                lset simplex 2 $mirror
                lset costs 2 $mirror_cost
            }
        } elseif {$mirror_cost < [lindex $costs 1]} {
            lset simplex 2 $mirror
            lset costs 2 $mirror_cost
        } else {
            set inner [list [expr {([lindex $centre 0] + [lindex $worst 0]) / 2.0}] [expr {([lindex $centre 1] + [lindex $worst 1]) / 2.0}]]
            set inner_cost [apply $cost $inner]
            if {$inner_cost < [lindex $costs 2]} {
                lset simplex 2 $inner
                lset costs 2 $inner_cost
            } else {
                foreach index {1 2} {
                    set point [lindex $simplex $index]
                    set point [list [expr {([lindex $best 0] + [lindex $point 0]) / 2.0}] [expr {([lindex $best 1] + [lindex $point 1]) / 2.0}]]
                    lset simplex $index $point
                    lset costs $index [apply $cost $point]
                }
            }
        }
    }
    set best [lindex $simplex [lindex [lsort -real -indices $costs] 0]]
    lassign $best tau_ref slope
    lassign [model::chain_levels $single_windows $tau_ref $slope 1.0] levels total

    set pair_count 0
    foreach window $pair_windows {
        incr pair_count [llength [lindex $window 0]]
    }
    set pair_tau [expr {exp([model::golden [list apply {{windows logarithm} {
        lindex [model::chain_levels $windows [expr {exp($logarithm)}] 0.0 1.0 1] 1
    }} $pair_windows] [expr {log(1e-9)}] [expr {log(300e-9)}] 40])}]
    set pair_total [lindex [model::chain_levels $pair_windows $pair_tau 0.0 1.0 1] 1]
    return [list $tau_ref $slope $pair_tau [expr {sqrt($total / $count)}] [expr {sqrt($pair_total / $pair_count)}] $levels]
}

# Codes of a search without offset or residue on the tone levels of the 16
# codes, as peak_search runs it: four pairs {m m+1}
proc model::search_path {levels} {
    if {[llength $levels] != 16} {
        error "the search path needs the tone of 16 codes"
    }
    set lo 0
    set hi 15
    set pairs {}
    while {$lo < $hi} {
        set middle [expr {($lo + $hi) / 2}]
        lappend pairs [list $middle [expr {$middle + 1}]]
        if {[lindex $levels [expr {$middle + 1}]] > [lindex $levels $middle]} {
            set lo [expr {$middle + 1}]
        } else {
            set hi $middle
        }
    }
    return $pairs
}

# Held-level transfer: the detector's staircase, moved onto the levels that
# the holds settle to. held is a list of {input level} pairs from the track
# windows. Between their inputs the staircase is moved by the held level's
# distance from it, interpolated. Below them the distance falls in proportion
# to the input, because without a tone det carries no ripple for the switch
# to rectify and the hold settles on det itself. Above them it stays at the
# last one. The held levels themselves join the points, and a stair within
# 2 mV of input of one of them is left out.
proc model::held_transfer {inputs levels held} {
    if {[llength $held] == 0} {
        error "the held transfer needs one or more settled holds"
    }
    set merged [dict create]
    foreach pair [lsort -real -index 0 $held] {
        lassign $pair input level
        set key [format %.4f $input]
        dict lappend merged $key $level
    }
    set anchors {}
    foreach key [dict keys $merged] {
        set values [dict get $merged $key]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        set level [expr {$sum / [llength $values]}]
        lappend anchors [list $key $level [expr {$level - [model::interpolate $inputs $levels $key]}]]
    }
    set points {}
    foreach input $inputs level $levels {
        set near 0
        foreach anchor $anchors {
            if {abs($input - [lindex $anchor 0]) < 2e-3} {
                set near 1
            }
        }
        if {!$near} {
            lappend points [list $input [expr {$level + [model::anchor_shift $anchors $input]}]]
        }
    }
    foreach anchor $anchors {
        lappend points [lrange $anchor 0 1]
    }
    set points [lsort -real -index 0 $points]
    set new_inputs {}
    set new_levels {}
    foreach point $points {
        lappend new_inputs [expr {double([lindex $point 0])}]
        lappend new_levels [lindex $point 1]
    }
    return [list $new_inputs $new_levels]
}

# Linear between points, along the end segments beyond them
proc model::interpolate {inputs levels input} {
    set count [llength $inputs]
    if {$count < 2 || $count != [llength $levels]} {
        error "interpolation needs two or more points"
    }
    set segment 0
    while {$segment < $count - 2 && $input > [lindex $inputs [expr {$segment + 1}]]} {
        incr segment
    }
    set x0 [lindex $inputs $segment]
    set x1 [lindex $inputs [expr {$segment + 1}]]
    set y0 [lindex $levels $segment]
    set y1 [lindex $levels [expr {$segment + 1}]]
    return [expr {$y0 + ($input - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
}

proc model::anchor_shift {anchors input} {
    lassign [lindex $anchors 0] first - first_shift
    if {$input <= $first} {
        return [expr {$first > 0.0 ? $first_shift * max($input, 0.0) / $first : $first_shift}]
    }
    if {[llength $anchors] == 1} {
        return $first_shift
    }
    if {$input >= [lindex $anchors end 0]} {
        return [lindex $anchors end 2]
    }
    set inputs {}
    set shifts {}
    foreach anchor $anchors {
        lappend inputs [lindex $anchor 0]
        lappend shifts [lindex $anchor 2]
    }
    return [model::interpolate $inputs $shifts $input]
}

# Lines 'stair INPUT START END LATE' of the chain deck, inputs rising, as
# {input start end} in volts and seconds
proc model::stairs {log count} {
    set stairs {}
    foreach line [split $log \n] {
        if {[regexp {^stair\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> input start end late]} {
            foreach value [list $input $start $end $late] {
                if {![string is double -strict $value]} {
                    error "garbled stair line: '$line'"
                }
            }
            if {[llength $stairs] > 0 && $input <= [lindex $stairs end 0]} {
                error "stair inputs do not rise at '$line'"
            }
            if {$end <= $start} {
                error "a stair ends before it starts: '$line'"
            }
            lappend stairs [list $input $start $end]
        }
    }
    if {[llength $stairs] != $count} {
        error "the chain deck has [llength $stairs] stairs, not $count"
    }
    return $stairs
}

# The chain check's 'held A 13 0.61' lines, as a dict by hold and cycle
proc model::held_lines {text} {
    set held [dict create]
    foreach line [split $text \n] {
        if {[regexp {^held\s+([AB])\s+(\d+)\s+(\S+)\s*$} $line -> hold cycle value]} {
            if {![string is double -strict $value]} {
                error "garbled held line: '$line'"
            }
            dict set held "$hold $cycle" $value
        }
    }
    return $held
}

# The chain check with the logic's timing, in one Icarus image
proc model::build_chain {root image} {
    if {[catch {exec iverilog -g2012 -s naptune_chain -o $image \
            [file join $root model naptune_chain.sv] [file join $root model naptune_model.sv] 2>@1} message]} {
        error "iverilog failed on the chain check: $message"
    }
}

# Window of one column from a track's start plus a lead to its end, with
# times from the track's start, in averages over a number of whole periods
proc model::track_window {step values begin end period {lead 2e-9} {periods 1}} {
    lassign [model::period_averages $step $values [expr {$begin + $lead}] $end [expr {$periods * $period}]] times averages
    set relative {}
    foreach time $times {
        lappend relative [expr {$time - $begin}]
    }
    return [list $relative $averages]
}

# Everything the model takes from the chain deck: its log, its wrdata file,
# the nine tone levels it ran, the start of the search part and the stair
# count. The stairs give det's transfer, each stair's end fitted with one
# pole. Both holds track the first code from cycle 2 to 10, and one at a time
# after each later code change, which give the chain's pole with one hold
# and the pole with both on det. The stairs are fitted from 2 ns into each,
# once det has shared its charge with the hold and the envelope has moved.
# The single tracks are fitted from 10 ns on, on averages over two periods,
# because the hold's own fit starts from its first average and det's lag of
# a few nanoseconds would read as a slower hold. The both-hold tracks are
# fitted over the second half of the settling wait. The deck's holds at the eight hold instants (A at the end of
# each step's first track, B at its second) and the A-B difference of what
# each keeps beyond its average come last.
proc model::chain_analysis {log holds amplitudes start period stairs} {
    set cycle 20e-9
    if {[llength $amplitudes] != 9} {
        error "the chain deck runs nine tone levels, not [llength $amplitudes]"
    }
    lassign [model::chain_read $holds] step - det hold_a hold_b

    set stair_inputs {}
    set stair_windows {}
    foreach stair [model::stairs $log $stairs] {
        lassign $stair input begin end
        lappend stair_inputs $input
        lappend stair_windows [model::track_window $step $det $begin $end $period]
    }
    lassign [model::pole_fit $stair_windows] stair_tau stair_rms
    set stair_levels [model::pole_levels $stair_windows $stair_tau]

    set pair_windows {}
    foreach values [list $hold_a $hold_b] {
        lappend pair_windows [model::track_window $step $values [expr {$start + 2 * $cycle}] \
            [expr {$start + 10 * $cycle}] $period 80e-9 2]
    }
    set single_windows {}
    set single_inputs {}
    foreach {hold on off index} {a 10 13 1 b 13 16 2 a 20 23 3 b 23 26 4 a 30 33 5 b 33 36 6 a 40 43 7 b 43 46 8} {
        lappend single_windows [model::track_window $step [set hold_$hold] [expr {$start + $on * $cycle}] \
            [expr {$start + $off * $cycle}] $period 10e-9 2]
        lappend single_inputs [lindex $amplitudes $index]
    }
    lassign [model::chain_fit $single_windows $pair_windows] chain_tau chain_slope chain_tau_pair \
        chain_rms chain_pair_rms single_levels
    set held {}
    foreach input $single_inputs level $single_levels {
        lappend held [list $input $level]
    }
    lassign [model::held_transfer $stair_inputs $stair_levels $held] detector_inputs detector_levels

    set deck_levels [dict create]
    set instants {}
    foreach a_cycle {13 23 33 43} b_cycle {16 26 36 46} {
        set instant_a [expr {$start + $a_cycle * $cycle}]
        set instant_b [expr {$start + $b_cycle * $cycle}]
        dict set deck_levels "A $a_cycle" [lindex [model::held_level $step $hold_a $instant_a $period] 0]
        dict set deck_levels "B $b_cycle" [lindex [model::held_level $step $hold_b $instant_b $period] 0]
        lappend instants [list $instant_a $instant_b]
    }
    set ripple_ab [model::ripple_ab $step $hold_a $hold_b $instants $period]

    return [dict create chain_tau $chain_tau chain_slope $chain_slope chain_tau_pair $chain_tau_pair \
        chain_rms $chain_rms chain_pair_rms $chain_pair_rms stair_tau $stair_tau stair_rms $stair_rms \
        stair_inputs $stair_inputs stair_levels $stair_levels \
        detector_inputs $detector_inputs detector_levels $detector_levels \
        deck_levels $deck_levels ripple_ab $ripple_ab]
}
