#!/usr/bin/env tclsh
# Block benches at the corner crossings, and the calibration with mismatch at ss_hot and ff_cold

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config crossings/crossings.toml
set out build/crossings
set page doc/crossings.md
set cores 3
set crossings {ss_cold_wcs ff_hot_1v08 ss_hot_bcs ff_cold_wcs}
set block_benches {detector offsets bank core}
set offset_samples 4
set calibration_corners {ss_hot ff_cold}
set pick_samples 16

set started [clock seconds]
set faults {}
set results [dict create]
set sources {benches spice xschem rtl signoff/naptune.toml signoff/naptune.limits.toml}

# TOML, as far as the project's files use it

proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"} $text -> word]} {
        return $word
    }
    if {[regexp {^\[(.*)\]} $text -> items]} {
        set found {}
        foreach item [regexp -all -inline {"[^"]*"|[^,\s]+} $items] {
            lappend found [string trim $item \"]
        }
        return $found
    }
    if {[regexp {^\{(.*)\}} $text -> items]} {
        set found [dict create]
        foreach pair [split $items ,] {
            if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $pair -> key value]} {
                dict set found $key [toml_value $value]
            }
        }
        return $found
    }
    regexp {^(\S+)} $text -> word
    return $word
}

proc toml_entries {file table} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set entries {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]?\]} $line -> name]} {
            if {$inside} {
                lappend entries $entry
            }
            set inside [expr {$name eq $table && [string match {\[\[*} $line]}]
            set entry [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set entry $key [toml_value $value]
        }
    }
    if {$inside} {
        lappend entries $entry
    }
    return $entries
}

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

proc field {table key} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return ""
}

# What the runs read, file by file, so that an edit or a commit made while
# they go is named in the record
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

# corners and limits

set corners [dict create]
foreach entry [toml_entries $config corner] {
    dict set corners [dict get $entry name] $entry
}
set extracted 0
foreach entry [toml_entries $config cell] {
    if {[field $entry name] eq "lna_core" && [dict exists $entry layout]} {
        set extracted 1
    }
}

set limits [dict create]
foreach file {signoff/naptune.limits.toml signoff/naptune.toml} {
    foreach row [toml_entries $file spec] {
        if {[dict exists $row figure]} {
            dict lappend limits [dict get $row figure] $row
        }
    }
}

proc limit_text {figure} {
    global limits
    if {![dict exists $limits $figure]} {
        return ""
    }
    set parts {}
    set everywhere {}
    foreach row [dict get $limits $figure] {
        if {![dict exists $row corners]} {
            lappend everywhere [list [field $row min] [field $row max]]
        }
    }
    foreach row [dict get $limits $figure] {
        if {[dict exists $row stretch]} {
            continue
        }
        if {[dict exists $row corners] && [list [field $row min] [field $row max]] in $everywhere} {
            continue
        }
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        if {[dict exists $row min] && [dict exists $row max]} {
            set text "[dict get $row min] to [dict get $row max]$unit"
        } elseif {[dict exists $row min]} {
            set text "[dict get $row min]$unit min"
        } elseif {[dict exists $row max]} {
            set text "[dict get $row max]$unit max"
        } else {
            continue
        }
        if {[dict exists $row statistic]} {
            append text ", [string map {3sigma {3 sigma}} [dict get $row statistic]]"
        }
        if {[dict exists $row corners]} {
            append text ", [join [dict get $row corners] {, }]"
        }
        if {$text ni $parts} {
            lappend parts $text
        }
    }
    return [join $parts "; "]
}

# The rows that hold at every corner decide a miss. Rows held at typical
# alone are shown for reference and judge nothing here.
proc misses {figure value} {
    global limits
    if {![dict exists $limits $figure] || ![string is double -strict $value]} {
        return 0
    }
    foreach row [dict get $limits $figure] {
        if {[dict exists $row corners] || [dict exists $row stretch] || [dict exists $row statistic]} {
            continue
        }
        if {[dict exists $row min] && $value < [dict get $row min]} {
            return 1
        }
        if {[dict exists $row max] && $value > [dict get $row max]} {
            return 1
        }
    }
    return 0
}

proc unit_of {figure} {
    global limits
    foreach row [field $limits $figure] {
        if {[dict exists $row unit]} {
            return " [dict get $row unit]"
        }
    }
    return ""
}

proc misses_spread {figure value} {
    global limits
    if {![dict exists $limits $figure]} {
        return 0
    }
    foreach row [dict get $limits $figure] {
        if {[dict exists $row statistic] && [dict get $row statistic] eq "3sigma" && ![dict exists $row corners] && [dict exists $row max] && $value > [dict get $row max]} {
            return 1
        }
    }
    return 0
}

proc bound_figures {bench} {
    global limits
    set found {}
    foreach figure [dict keys $limits] {
        if {[string match $bench.* $figure]} {
            lappend found [lindex [split $figure .] 1]
        }
    }
    return $found
}

proc fault {bench corner text} {
    global faults
    lappend faults [list $bench $corner $text]
    puts "FAULT $bench at $corner: $text"
}

proc exit_code {} {
    global errorCode
    if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
        return [lindex $errorCode 2]
    }
    return 1
}

# signoff sim, one run at a time

proc simulate {bench corner_list folder samples} {
    global config cores
    set command [list signoff sim $config $bench --corner [join $corner_list ,] -j $cores --out $folder]
    if {$samples > 0} {
        lappend command --samples $samples
    }
    puts "\$ [join $command]"
    set status 0
    if {[catch {exec {*}$command 2>@1} output]} {
        set status [exit_code]
    }
    puts $output
    set lines [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) (\S+)( mismatch)?: (.*)$} $line -> name corner mismatch summary] && $name eq $bench && $corner in $corner_list} {
            dict set lines $corner $summary
        }
    }
    foreach corner $corner_list {
        if {![dict exists $lines $corner]} {
            fault $bench $corner "signoff sim printed no result (exit $status): [lindex [split [string trim $output] \n] end]"
        }
    }
    return $lines
}

# A summary is "name=value, ..." or, for a failed run, the fault's text. A
# range in a single run is a measure printed at every step, not a figure.
proc figures_of {bench corner summary sampled} {
    set figures [dict create]
    foreach part [split $summary ,] {
        set part [string trim $part]
        if {![regexp {^(\w+)=(.+)$} $part -> name value]} {
            fault $bench $corner $summary
            return {}
        }
        if {[regexp {^(\S+)\.\.(\S+?)(\(|$)} $value -> low high]} {
            if {$sampled} {
                dict set figures $name [list $low $high]
            }
        } else {
            dict set figures $name $value
        }
    }
    return $figures
}

# Every figure that a limit names or that another corner printed must be
# there, as a number.
proc check_figures {bench} {
    global results
    if {![dict exists $results $bench]} {
        return
    }
    set wanted [bound_figures $bench]
    dict for {corner figures} [dict get $results $bench] {
        foreach name [dict keys $figures] {
            if {$name ni $wanted} {
                lappend wanted $name
            }
        }
    }
    dict for {corner figures} [dict get $results $bench] {
        foreach name $wanted {
            if {![dict exists $figures $name]} {
                fault $bench $corner "no figure $name"
                continue
            }
            foreach value [dict get $figures $name] {
                if {![string is double -strict $value]} {
                    fault $bench $corner "$name is $value"
                }
            }
        }
    }
}

# 'name = number' lines of a log
proc log_values {file} {
    set values [dict create]
    if {![file exists $file]} {
        return $values
    }
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    close $channel
    return $values
}

proc sample_folder {folder corner sample} {
    return [file join $folder spec offsets ${corner}_sample_$sample]
}

proc three_sigma {numbers} {
    set count [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set sum 0.0
    foreach number $numbers {
        set sum [expr {$sum + ($number - $mean)**2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [expr {max(abs($mean - 3*$sigma), abs($mean + 3*$sigma))}]
}

if {[catch {exec signoff validate $config} message]} {
    fault config all $message
}

# block benches

foreach bench $block_benches {
    set samples [expr {$bench eq "offsets" ? $offset_samples : 0}]
    set lines [simulate $bench $crossings [file join $out $bench] $samples]
    dict for {corner summary} $lines {
        set figures [figures_of $bench $corner $summary $samples]
        if {[dict size $figures]} {
            dict set results $bench $corner $figures
        }
    }
    check_figures $bench
}

# offset, 3 sigma about the mean of each crossing's samples
set offset_spread [dict create]
foreach corner $crossings {
    set numbers {}
    for {set sample 1} {$sample <= $offset_samples} {incr sample} {
        set values [log_values [file join [sample_folder [file join $out offsets] $corner $sample] run.log]]
        if {[dict exists $values offset_mv]} {
            lappend numbers [dict get $values offset_mv]
        }
    }
    if {[llength $numbers] == $offset_samples} {
        dict set offset_spread $corner [three_sigma $numbers]
    }
}

# core gain and tank resonance of every code
set codes [dict create]
foreach corner $crossings {
    set file [file join $out core spec core $corner run.log]
    if {![file exists $file]} {
        continue
    }
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^code (\d+) gain_db (\S+) tank_ghz (\S+)} $line -> code gain tank]} {
            dict set codes $corner $code [list $gain $tank]
        }
    }
    close $channel
    if {![dict exists $codes $corner] || [dict size [dict get $codes $corner]] != 16} {
        fault core $corner "the code sweep is incomplete"
    }
}

# Largest-offset sample at each calibration corner: the largest |offset_mv|,
# then the larger threshold of the two orders, then the lower seed.
proc compare_keys {first second} {
    foreach a $first b $second {
        if {$a != $b} {
            return [expr {$a > $b ? -1 : 1}]
        }
    }
    return 0
}

set pick_folder [file join $out offsets_pick]
simulate offsets $calibration_corners $pick_folder $pick_samples
set picks [dict create]
set pick_values [dict create]
foreach corner $calibration_corners {
    set keys {}
    for {set sample 1} {$sample <= $pick_samples} {incr sample} {
        set log [file join [sample_folder $pick_folder $corner $sample] run.log]
        set values [log_values $log]
        if {![dict exists $values offset_mv] || ![dict exists $values offset_swap0_mv] || ![dict exists $values offset_swap1_mv]} {
            set cause ""
            if {[file exists $log]} {
                regexp -line {^.*(Timestep too small|Error).*$} [read_file $log] cause
            }
            fault offsets "$corner sample $sample" "no offset was printed ([string trim $cause]), see $log"
            continue
        }
        dict set pick_values $corner $sample $values
        set threshold [expr {max(abs([dict get $values offset_swap0_mv]), abs([dict get $values offset_swap1_mv]))}]
        lappend keys [list [expr {abs([dict get $values offset_mv])}] $threshold [expr {-$sample}]]
    }
    if {[llength $keys]} {
        dict set picks $corner [expr {-[lindex [lsort -command compare_keys $keys] 0 2]}]
    }
}

# whole at the picked seed
#
# benches/whole.tcl gets what signoff gives a command bench: the header that
# signoff wrote for this corner and seed (taken from the offsets deck of the
# same sample), the netlists of its cells as signoff writes them (extracted
# ones first), and the SIGNOFF_* variables. Both corners run at once.
file delete -force [file join $out whole]
set whole_runs {}
foreach corner $calibration_corners {
    if {![dict exists $picks $corner]} {
        fault whole $corner "no sample was picked"
        continue
    }
    if {[catch {
        set sample [dict get $picks $corner]
        set folder [file normalize [file join $out whole ${corner}_sample_$sample]]
        file mkdir $folder

        set lines [split [read_file [file join [sample_folder $pick_folder $corner $sample] run.sp]] \n]
        set end [lsearch -exact $lines ".include cells.spice"]
        if {$end < 2 || ![string match ".option seed=$sample *" [lsearch -inline -glob $lines ".option seed=*"]]} {
            error "the offsets deck of sample $sample has no header to copy"
        }
        write_file [file join $folder header.spice] "* $corner sample $sample\n[join [lrange $lines 1 [expr {$end - 1}]] \n]\n"

        set netlist [list "* The cells of bench whole"]
        set core_view [expr {$extracted ? "lna_core.spice" : "lna_core.schematic.spice"}]
        foreach {view source} [list $core_view core detector.schematic.spice detector sampler.schematic.spice offsets_pick comparator.schematic.spice offsets_pick] {
            lappend netlist [read_file [file join $out $source netlists $view]]
        }
        write_file [file join $folder cells.spice] [join $netlist \n]

        set entry [dict get $corners $corner]
        foreach key {process vdd temp res cap hbt} {
            set env(SIGNOFF_[string toupper $key]) [expr {[dict exists $entry $key] ? [dict get $entry $key] : "typ"}]
        }
        dict for {name value} [dict get $entry params] {
            set env(SIGNOFF_[string toupper $name]) $value
        }
        set env(SIGNOFF_CORNER) $corner
        set env(SIGNOFF_SEED) $sample
        set env(SIGNOFF_DIR) $folder
        set env(SIGNOFF_HEADER) [file join $folder header.spice]
        set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
        set env(OPENBLAS_NUM_THREADS) 1
        puts "\$ tclsh benches/whole.tcl (at $corner, sample $sample, in $folder)"
        lappend whole_runs $corner $sample $folder [open |[list timeout 40m tclsh benches/whole.tcl 2>@1]] [clock seconds]
    } message]} {
        fault whole $corner $message
    }
}

set whole_seconds [dict create]
foreach {corner sample folder channel begun} $whole_runs {
    set output [read $channel]
    set status 0
    if {[catch {close $channel}]} {
        set status [exit_code]
    }
    write_file [file join $folder command.log] $output
    set finished [clock seconds]
    foreach log {whole_ac.log whole_tran.log} {
        if {[file exists [file join $folder $log]]} {
            set finished [file mtime [file join $folder $log]]
            break
        }
    }
    dict set whole_seconds $corner [expr {$finished - $begun}]
    puts $output
    if {$status} {
        fault whole $corner "benches/whole.tcl exited with $status: [lindex [split [string trim $output] \n] end]"
        continue
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict set results whole $corner $figures
}
check_figures whole

# doc/crossings.md

proc shown {value} {
    if {[llength $value] == 2} {
        return "[shown [lindex $value 0]] to [shown [lindex $value 1]]"
    }
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.4g $value]
}

proc figure_names {bench} {
    global results
    set names [bound_figures $bench]
    set printed {}
    if {[dict exists $results $bench]} {
        dict for {corner figures} [dict get $results $bench] {
            foreach name [dict keys $figures] {
                if {$name ni $printed} {
                    lappend printed $name
                }
            }
        }
    }
    foreach name $names {
        if {$name ni $printed} {
            lappend printed $name
        }
    }
    return $printed
}

set missed {}
proc bench_table {bench corner_list headings} {
    global results missed
    set lines [list "| Figure | Limit | [join $headings { | }] |" "|---|---|[string repeat ---| [llength $corner_list]]"]
    foreach name [figure_names $bench] {
        set cells {}
        foreach corner $corner_list {
            if {![dict exists $results $bench $corner]} {
                lappend cells "failed"
            } elseif {![dict exists $results $bench $corner $name]} {
                lappend cells "none"
            } else {
                set value [dict get $results $bench $corner $name]
                if {[llength $value] == 1 && [misses $bench.$name $value]} {
                    lappend cells "**[shown $value]**"
                    lappend missed "$bench.$name at $corner is [shown $value][unit_of $bench.$name] against [limit_text $bench.$name]"
                } else {
                    lappend cells [shown $value]
                }
            }
        }
        lappend lines "| $name | [limit_text $bench.$name] | [join $cells { | }] |"
    }
    return [join $lines \n]
}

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
if {$extracted} {
    set netlists "lna_core extracted, the rest schematic"
    set views "lna_core is the Magic layout extracted with capacitance only (parasitics c), as in `signoff/naptune.toml`, and the detector, sampler and comparator are schematics."
} else {
    set netlists schematic
    set views "Every figure is from the schematic, because the core is not drawn yet."
}
lappend text "These runs are not part of CI. They come from `make crossings`, which runs `scripts/crossings.tcl` on the configuration `crossings/crossings.toml`. $views" ""

lappend text "## Corners" ""
lappend text "| Corner | Devices | Supply | Temperature | Res, cap and HBT | On-chip inductors |" "|---|---|---|---|---|---|"
foreach corner [concat $crossings $calibration_corners] {
    set entry [dict get $corners $corner]
    lappend text "| $corner | [dict get $entry process] | [dict get $entry vdd] V | [dict get $entry temp] C | [dict get $entry res] | x[dict get $entry params lspread] |"
}
lappend text "" "ss_hot and ff_cold are the locked corners of `signoff/naptune.limits.toml`, copied for the calibration runs." ""

lappend text "## Block benches" ""
lappend text "Each bench ran through `signoff sim crossings/crossings.toml BENCH --corner [join $crossings ,] -j $cores`, with its logs under `$out/BENCH`. A limit comes from `signoff/naptune.toml` or its locked limits. Only a row that holds at every corner judges a crossing, and a value in bold misses it. A row held at typical alone is listed with its corner for reference." ""

lappend text "### detector" "" [bench_table detector $crossings $crossings] ""
lappend text "### offsets" ""
lappend text "The bench ran $offset_samples mismatch samples (seeds 1 to $offset_samples) at each crossing, and each cell gives the least and the greatest sample. The 3-sigma line below rests on those $offset_samples samples, fewer than the row asks for, so it is a rough check that judges nothing." ""
lappend text [bench_table offsets $crossings $crossings] ""
set row "| offset_mv, 3 sigma about the mean of $offset_samples samples | [limit_text offsets.offset_mv] |"
foreach corner $crossings {
    if {![dict exists $offset_spread $corner]} {
        append row " none |"
        continue
    }
    set spread [dict get $offset_spread $corner]
    if {[misses_spread offsets.offset_mv $spread]} {
        append row " **[shown $spread]** |"
        lappend missed "offsets.offset_mv at $corner is [shown $spread] mV in 3 sigma of $offset_samples samples against [limit_text offsets.offset_mv]"
    } else {
        append row " [shown $spread] |"
    }
}
lappend text "| Figure | Limit | [join $crossings { | }] |" "|---|---|[string repeat ---| [llength $crossings]]" $row ""
lappend text "### bank" "" [bench_table bank $crossings $crossings] ""
lappend text "### core" "" [bench_table core $crossings $crossings] ""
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
lappend text "At ss_hot and ff_cold the offsets bench ran $pick_samples samples (`signoff sim crossings/crossings.toml offsets --corner [join $calibration_corners ,] --samples $pick_samples`, logs under `$pick_folder`). The sample with the largest offset_mv is taken, and the larger threshold of the two strobe orders breaks a tie. The last line holds these samples to the offset row of `signoff/naptune.toml`." ""
lappend text "| Seed | [join [lmap corner $calibration_corners {string cat "$corner offset_mv"}] { | }] |" "|---|[string repeat ---| [llength $calibration_corners]]"
for {set sample 1} {$sample <= $pick_samples} {incr sample} {
    set cells {}
    foreach corner $calibration_corners {
        if {[dict exists $pick_values $corner $sample offset_mv]} {
            set cell [shown [dict get $pick_values $corner $sample offset_mv]]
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
set cells {}
foreach corner $calibration_corners {
    set numbers [lmap {sample values} [field $pick_values $corner] {dict get $values offset_mv}]
    if {[llength $numbers] < 2} {
        lappend cells none
        continue
    }
    set spread [three_sigma $numbers]
    if {[misses_spread offsets.offset_mv $spread]} {
        lappend cells "**[shown $spread]**"
        lappend missed "offsets.offset_mv at $corner is [shown $spread] mV in 3 sigma of [llength $numbers] samples against [limit_text offsets.offset_mv]"
    } else {
        lappend cells [shown $spread]
    }
}
lappend text "| 3 sigma about the mean, against [limit_text offsets.offset_mv] | [join $cells { | }] |"
lappend text ""
lappend text "The whole bench then ran once at each corner with that seed. `signoff sim ... whole --samples K` would run every seed from 1 to K, so the driver starts `benches/whole.tcl` itself with what signoff gives a command bench: the header that signoff wrote for that corner and seed (taken from the offsets deck of the same sample), the netlists of lna_core, detector, sampler and comparator as signoff writes them, and the SIGNOFF_* corner variables. The two corners ran at once, with their logs under `$out/whole`." ""
set headings [lmap corner $calibration_corners {expr {[dict exists $picks $corner] ? "$corner seed [dict get $picks $corner]" : $corner}}]
lappend text [bench_table whole $calibration_corners $headings] ""
lappend text "ngspice draws each device's mismatch in turn from one random sequence, in netlist order. The sampler and the comparator come first in `naptune` and in the offsets deck, and the IP comes before the logic in `whole`, so that a seed draws the same sampler and comparator in both benches and each run above carries the offset of its seed. Operating-point runs at ss_hot and seed 1, on copies of both decks ordered this way, drew all 77 of their transistors alike. Before that order, the comparator's input pair differed by -0.45 mV in threshold in the offsets deck and by +0.63 mV in the whole deck." ""

lappend text "## Misses and failures" ""
if {[llength $missed] == 0 && [llength $faults] == 0} {
    lappend text "Every figure was printed, and none missed a limit that holds at every corner." ""
} else {
    foreach line $missed {
        lappend text "- Miss: $line."
    }
    foreach item $faults {
        lassign $item bench corner reason
        lappend text "- Failed: $bench at $corner, $reason"
    }
    lappend text ""
}

lappend text "## Run" ""
lappend text "| Date | Command | Netlists | Tree | Run time |" "|---|---|---|---|---|"
set whole_text [join [lmap {corner time} $whole_seconds {string cat "[expr {$time / 60}] min [expr {$time % 60}] s ($corner)"}] " and "]
lappend text "| [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC | `make crossings` | $netlists | $tree | [expr {$seconds / 60}] min [expr {$seconds % 60}] s |" ""
lappend text "At most $cores ngspice runs went at once, each on one thread. The whole runs took $whole_text." ""

file mkdir [file dirname $page]
write_file $page [join $text \n]
puts "wrote $page: [llength $missed] misses, [llength $faults] failures, [expr {$seconds / 60}] min [expr {$seconds % 60}] s"
exit [expr {[llength $faults] > 0}]
