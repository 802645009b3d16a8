#!/usr/bin/env tclsh
# Block benches at the corner crossings, and the calibration with mismatch at ss_hot and ff_cold

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config crossings/crossings.toml
set out build/crossings
set page doc/crossings.md
set cores 3
set crossings {ss_cold_wcs ff_hot_1v08 ss_hot_bcs ff_cold_wcs}
set block_benches {detector offsets bank core settle}
set offset_samples 4
set calibration_corners {ss_hot ff_cold}
set pick_samples 16

set started [clock seconds]
set faults {}
set sources {benches spice xschem rtl crossings signoff/naptune.toml}

proc read_file {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc fault {what text} {
    global faults
    lappend faults "$what: $text"
    puts "FAULT $what: $text"
}

# What the runs read, so that an edit made while they go is named in the record
proc tree_state {} {
    global sources
    set state [dict create]
    foreach file [split [exec git ls-files --cached --others --exclude-standard -- {*}$sources] \n] {
        if {[file isfile $file]} {
            dict set state $file [read_file $file]
        }
    }
    return $state
}

set commit [exec git rev-parse --short HEAD]
set local_changes [lmap line [split [exec git status --porcelain -- {*}$sources] \n] {string range $line 3 end}]
set tree_before [tree_state]

# signoff sim, which judges the configuration's rows itself. Returns the
# summary line that it prints for each corner.
proc simulate {bench corner_list folder samples} {
    global config cores
    set command [list signoff sim $config $bench --corner [join $corner_list ,] -j $cores --out $folder]
    if {$samples > 0} {
        lappend command --samples $samples
    }
    puts "\$ [join $command]"
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    if {$status} {
        fault "$bench" "signoff sim exited non-zero: [lindex [split [string trim $output] \n] end]"
    }
    set lines [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) (\S+)( mismatch)?: (.*)$} $line -> name corner mismatch summary] && $name eq $bench && $corner in $corner_list} {
            dict set lines $corner $summary
        }
    }
    foreach corner $corner_list {
        if {![dict exists $lines $corner]} {
            fault "$bench at $corner" "signoff sim printed no result"
        }
    }
    return $lines
}

# 'name = number' lines of a log
proc log_values {file} {
    set values [dict create]
    if {[file exists $file]} {
        foreach line [split [read_file $file] \n] {
            if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
                dict set values $name $value
            }
        }
    }
    return $values
}

proc sample_folder {folder corner sample} {
    return [file join $folder spec offsets ${corner}_sample_$sample]
}

# A table of signoff's summaries, one column a corner
proc summary_table {summaries corner_list headings} {
    set names {}
    set cells [dict create]
    dict for {corner summary} $summaries {
        foreach part [regexp -all -inline {\w+=[^,=]+(?:\([^)]*\))?} $summary] {
            regexp {^(\w+)=(.*)$} $part -> name value
            if {$name ni $names} {
                lappend names $name
            }
            dict set cells $name $corner [string trim $value]
        }
    }
    set lines [list "| Figure | [join $headings { | }] |" "|---|[string repeat ---| [llength $corner_list]]"]
    foreach name $names {
        set row {}
        foreach corner $corner_list {
            lappend row [expr {[dict exists $cells $name $corner] ? [dict get $cells $name $corner] : "none"}]
        }
        lappend lines "| $name | [join $row { | }] |"
    }
    return [join $lines \n]
}

# signoff's own table of the rows, as it wrote it for the run
proc row_table {folder} {
    set file [file join $folder spec table.md]
    if {![file exists $file]} {
        fault $folder "signoff wrote no table of rows"
        return ""
    }
    return [string trim [read_file $file]]
}

if {[catch {exec signoff validate $config} message]} {
    fault $config $message
}

# block benches
set summaries [dict create]
foreach bench $block_benches {
    set samples [expr {$bench eq "offsets" ? $offset_samples : 0}]
    dict set summaries $bench [simulate $bench $crossings [file join $out $bench] $samples]
}

# corners as signoff ran them, from the headers of the detector runs
set corner_lines {}
foreach corner $crossings {
    set deck [file join $out detector spec detector $corner run.sp]
    set header "none"
    set spread ""
    if {[file exists $deck]} {
        set text [read_file $deck]
        regexp {^\* run at ([^\n]*)} $text -> header
        regexp -line {^\.param lspread=(\S+)} $text -> spread
    }
    lappend corner_lines "| $corner | $header | x$spread |"
}

# core gain and tank resonance of every code
set codes [dict create]
foreach corner $crossings {
    set file [file join $out core spec core $corner run.log]
    if {[file exists $file]} {
        foreach line [split [read_file $file] \n] {
            if {[regexp {^code (\d+) gain_db (\S+) tank_ghz (\S+)} $line -> code gain tank]} {
                dict set codes $corner $code [list $gain $tank]
            }
        }
    }
    if {![dict exists $codes $corner] || [dict size [dict get $codes $corner]] != 16} {
        fault "core at $corner" "the code sweep is incomplete"
    }
}

# the sample of largest |offset_mv| at each calibration corner, the lower seed on a tie
set pick_folder [file join $out offsets_pick]
simulate offsets $calibration_corners $pick_folder $pick_samples
set picks [dict create]
set offsets [dict create]
foreach corner $calibration_corners {
    set largest -1
    for {set sample 1} {$sample <= $pick_samples} {incr sample} {
        set values [log_values [file join [sample_folder $pick_folder $corner $sample] run.log]]
        if {![dict exists $values offset_mv]} {
            fault "offsets at $corner sample $sample" "no offset was printed"
            continue
        }
        set offset [dict get $values offset_mv]
        dict set offsets $corner $sample $offset
        if {abs($offset) > $largest} {
            set largest [expr {abs($offset)}]
            dict set picks $corner $sample
        }
    }
}

# Whole at the picked seed. signoff sim would run every seed up to that one,
# so benches/whole.tcl gets what signoff gives a command bench: the header of
# that corner and seed, copied from the offsets deck of the same sample, and
# the cells' netlists as signoff wrote them. Both corners run at once.
file delete -force [file join $out whole]
set whole_runs {}
foreach corner $calibration_corners {
    if {![dict exists $picks $corner]} {
        fault "whole at $corner" "no sample was picked"
        continue
    }
    set sample [dict get $picks $corner]
    set folder [file normalize [file join $out whole ${corner}_sample_$sample]]
    if {[catch {
        file mkdir $folder
        set lines [split [read_file [file join [sample_folder $pick_folder $corner $sample] run.sp]] \n]
        set end [lsearch -exact $lines ".include cells.spice"]
        if {$end < 2 || ![string match ".option seed=$sample *" [lsearch -inline -glob $lines ".option seed=*"]]} {
            error "the offsets deck of sample $sample has no header to copy"
        }
        write_file [file join $folder header.spice] "[join [lrange $lines 0 [expr {$end - 1}]] \n]\n"

        set netlist {}
        foreach {source view} {core lna_core.spice detector detector.schematic.spice offsets_pick sampler.schematic.spice offsets_pick comparator.schematic.spice} {
            lappend netlist [read_file [file join $out $source netlists $view]]
        }
        write_file [file join $folder cells.spice] [join $netlist \n]

        set env(SIGNOFF_CORNER) $corner
        set env(SIGNOFF_SEED) $sample
        set env(SIGNOFF_DIR) $folder
        set env(SIGNOFF_HEADER) [file join $folder header.spice]
        set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
        puts "\$ tclsh benches/whole.tcl (at $corner, sample $sample, in $folder)"
        lappend whole_runs $corner $sample $folder [open |[list timeout 40m tclsh benches/whole.tcl 2>@1]] [clock seconds]
    } message]} {
        fault "whole at $corner" $message
    }
}

set whole_figures [dict create]
set whole_times {}
foreach {corner sample folder channel begun} $whole_runs {
    set output [read $channel]
    set status [catch {close $channel}]
    write_file [file join $folder command.log] $output
    lappend whole_times "[expr {([clock seconds] - $begun) / 60}] min ($corner)"
    puts $output
    if {$status} {
        fault "whole at $corner" "benches/whole.tcl failed: [lindex [split [string trim $output] \n] end]"
        continue
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures "$name=$value"
        }
    }
    if {[llength $figures] == 0} {
        fault "whole at $corner" "no figure was printed"
    }
    dict set whole_figures $corner [join $figures ", "]
}

# doc/crossings.md

set seconds [expr {[clock seconds] - $started}]
set tree "commit $commit"
if {[llength $local_changes]} {
    append tree " with uncommitted changes in [join $local_changes {, }]"
}
set tree_after [tree_state]
set moved {}
foreach file [lsort -unique [concat [dict keys $tree_before] [dict keys $tree_after]]] {
    if {![dict exists $tree_before $file] || ![dict exists $tree_after $file] || [dict get $tree_before $file] ne [dict get $tree_after $file]} {
        lappend moved $file
    }
}
if {[llength $moved]} {
    append tree ", and [join $moved {, }] changed while it ran"
}

set text {}
lappend text "# Corner crossings" ""
lappend text "In the locked corners the devices and the passives move together. ss_hot pairs slow devices with slow resistors and capacitors and the largest inductors, and ff_cold pairs the fast ones. The crossings below take the other combinations that the supply, temperature, process and passive ranges allow. A block that works only because its devices and passives track each other fails here first. Each block bench runs once at every crossing, and the whole circuit calibrates with mismatch at ss_hot and ff_cold." ""
lappend text "These runs are not part of CI. They come from `make crossings`, which runs `scripts/crossings.tcl` on the configuration `crossings/crossings.toml`. lna_core is the Magic layout extracted with capacitance only, as in `signoff/naptune.toml`, and the detector, sampler and comparator are schematics. The configuration holds the block rows of `signoff/naptune.toml` that apply at every corner, and signoff judges them." ""

lappend text "## Corners" ""
lappend text "| Corner | As signoff ran it | On-chip inductors |" "|---|---|---|" {*}$corner_lines ""

lappend text "## Block benches" ""
lappend text "Each bench ran through `signoff sim crossings/crossings.toml BENCH --corner [join $crossings ,] -j $cores`, with its logs under `$out/BENCH`. The first table of each bench gives what signoff printed for each crossing, and the second is signoff's own table of the rows." ""
foreach bench $block_benches {
    lappend text "### $bench" ""
    if {$bench eq "offsets"} {
        lappend text "The bench ran $offset_samples mismatch samples (seeds 1 to $offset_samples) at each crossing, and each cell gives the least and the greatest sample. The offset row of `signoff/naptune.toml` asks for 16 samples at the locked corners, so it is not in this configuration." ""
    }
    lappend text [summary_table [dict get $summaries $bench] $crossings $crossings] ""
    if {$bench ne "offsets"} {
        lappend text [row_table [file join $out $bench]] ""
    }
}
lappend text "Gain from the pin to `out` at 2.44 GHz (dB) and tank resonance (GHz) of every code:" ""
lappend text "| Code | [join $crossings { | }] |" "|---|[string repeat ---| [llength $crossings]]"
for {set code 0} {$code < 16} {incr code} {
    set cells {}
    foreach corner $crossings {
        if {[dict exists $codes $corner $code]} {
            lassign [dict get $codes $corner $code] gain tank
            lappend cells "[format %.2f $gain] / [format %.3f $tank]"
        } else {
            lappend cells none
        }
    }
    lappend text "| $code | [join $cells { | }] |"
}
lappend text ""

lappend text "## Calibration with mismatch" ""
lappend text "At ss_hot and ff_cold the offsets bench ran $pick_samples samples (logs under `$pick_folder`), and the sample with the largest offset_mv is taken." ""
lappend text "| Seed | [join [lmap corner $calibration_corners {string cat "$corner offset_mv"}] { | }] |" "|---|[string repeat ---| [llength $calibration_corners]]"
for {set sample 1} {$sample <= $pick_samples} {incr sample} {
    set cells {}
    foreach corner $calibration_corners {
        if {[dict exists $offsets $corner $sample]} {
            set cell [format %.3f [dict get $offsets $corner $sample]]
            if {[dict exists $picks $corner] && [dict get $picks $corner] == $sample} {
                append cell " (taken)"
            }
            lappend cells $cell
        } else {
            lappend cells none
        }
    }
    lappend text "| $sample | [join $cells { | }] |"
}
lappend text ""
lappend text "`benches/whole.tcl` then ran once at each corner with that seed, outside signoff, which would run every seed up to it. It got the header that signoff wrote for that corner and seed in the offsets deck and the cells' netlists as signoff wrote them, with its logs under `$out/whole`. ngspice draws mismatch in netlist order, and the sampler and comparator come first in both benches, so each run carries the offset of its seed. These figures are printed, not judged. The rows of `signoff/naptune.toml` judge `whole` at the locked corners without mismatch." ""
set headings [lmap corner $calibration_corners {expr {[dict exists $picks $corner] ? "$corner seed [dict get $picks $corner]" : $corner}}]
lappend text [summary_table $whole_figures $calibration_corners $headings] ""

lappend text "## Failures" ""
if {[llength $faults] == 0} {
    lappend text "Every run finished and printed its figures." ""
} else {
    foreach item $faults {
        lappend text "- $item"
    }
    lappend text ""
}

lappend text "## Run" ""
lappend text "| Date | Command | Tree | Run time |" "|---|---|---|---|"
lappend text "| [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC | `make crossings` | $tree | [expr {$seconds / 60}] min [expr {$seconds % 60}] s |" ""
lappend text "At most $cores ngspice runs went at once, each on one thread. The whole runs took [join $whole_times { and }]." ""

write_file $page [join $text \n]
puts "wrote $page: [llength $faults] failures, [expr {$seconds / 60}] min [expr {$seconds % 60}] s"
exit [expr {[llength $faults] > 0}]
