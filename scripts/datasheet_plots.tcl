#!/usr/bin/env tclsh
# Datasheet plots from the typical sign-off runs of whole and model: tclsh scripts/datasheet_plots.tcl

set whole build/signoff/naptune.sim.whole/spec/whole/tt
set model build/signoff/naptune.sim.model/spec/model/tt
set work build/datasheet
file mkdir $work doc/plots

proc need {path} {
    if {![file exists $path]} {
        error "$path is missing; make datasheet runs the benches that write it"
    }
    return $path
}

proc read_rows {path columns} {
    set channel [open [need $path]]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set rows {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path: row '$line' has [llength $fields] columns, not $columns"
        }
        lappend rows $fields
    }
    return $rows
}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# gain against frequency for every code, from the model bench's core runs
set plots {}
for {set code 0} {$code < 16} {incr code} {
    set rows {}
    foreach row [read_rows [file join $model core gain_$code] 2] {
        lassign $row frequency gain
        lappend rows [list [expr {$frequency / 1e9}] [expr {20.0 * log10($gain)}]]
    }
    write_data [file join $work gain_$code.dat] $rows
    lappend plots "'$work/gain_$code.dat' with lines lw 1.5 title '[expr {$code % 3 == 0 ? "code $code" : ""}]'"
}

# chosen code, from the whole run
set channel [open [need [file join $whole command.log]]]
set log [read $channel]
close $channel
if {![regexp -line {^code = (\d+)} $log -> chosen]} {
    error "the whole run's log has no code"
}

# noise figure and S11 at the chosen code
set rows {}
foreach noise [read_rows [file join $whole noise_curve] 2] s11 [read_rows [file join $whole s11_curve] 2] {
    lassign $noise frequency nf
    lassign $s11 - s11_db
    lappend rows [list [expr {$frequency / 1e9}] $nf $s11_db]
}
write_data [file join $work noise_s11.dat] $rows

# Calibration in time. The detector is averaged over 2 ns bins, which takes
# out most of its 2.44 GHz ripple, and the code is read at each bin's end.
set rows {}
set bin_end 2e-9
set sum 0.0
set count 0
foreach row [read_rows [file join $whole calibration] 8] {
    lassign $row time det code3 code2 code1 code0 done vdd
    if {$time >= $bin_end && $count > 0} {
        set half [expr {$vdd / 2.0}]
        set code [expr {8 * ($code3 > $half) + 4 * ($code2 > $half) + 2 * ($code1 > $half) + ($code0 > $half)}]
        lappend rows [list [expr {($bin_end - 1e-9) * 1e6}] [expr {$sum / $count}] $code [expr {$done > $half}]]
        set bin_end [expr {$bin_end + 2e-9}]
        set sum 0.0
        set count 0
    }
    set sum [expr {$sum + $det}]
    incr count
}
write_data [file join $work calibration.dat] $rows

set script [file join $work plots.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 720,440 font 'sans,10'
set grid
set key outside right

set output 'doc/plots/gain_codes.png'
set title 'Gain from the RF pin at every bank code, typical, extracted core'
set xlabel 'Frequency (GHz)'
set ylabel 'Voltage gain (dB)'
set xrange \[2.0:3.0\]
set arrow from 2.40, graph 0 to 2.40, graph 1 nohead dt 2
set arrow from 2.48, graph 0 to 2.48, graph 1 nohead dt 2
plot [join $plots {, }]
unset arrow

set output 'doc/plots/noise_s11.png'
set title 'Noise figure and S11 at the chosen code $chosen, typical, extracted core'
set xrange \[2.2:2.7\]
set ylabel 'Noise figure (dB)'
set y2label 'S11 (dB)'
set ytics nomirror
set y2tics
plot '$work/noise_s11.dat' using 1:2 with lines lw 2 title 'NF', '$work/noise_s11.dat' using 1:3 axes x1y2 with lines lw 2 title 'S11'
unset y2tics
unset y2label
set ytics mirror

set output 'doc/plots/calibration.png'
set title 'Calibration from power-up, typical, extracted core with the logic'
set xlabel 'Time (us)'
set ylabel 'Detector output (V)'
set y2label 'Bank code'
set ytics nomirror
set y2tics 0, 2, 15
set y2range \[0:15.5\]
set xrange \[0:1.5\]
plot '$work/calibration.dat' using 1:2 with lines lw 1.5 title 'det', '$work/calibration.dat' using 1:3 axes x1y2 with steps lw 2 title 'code'
"
close $channel
exec gnuplot $script 2>@1
puts "doc/plots/gain_codes.png, noise_s11.png and calibration.png written"
