#!/usr/bin/env tclsh
# Model bench: block runs at one corner, the model's fit to them, its agreement with the whole circuit and its calibrations

source [file join [file dirname [file normalize [info script]]] whole_lib.tcl]
source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

set root [pwd]
set benches [file join $root benches]

# Load inductor of the naptune top with its series loss for Q 10 at 2.44 GHz,
# the tone frequency, and the staircase of the chain deck
set tone_hz 2.44e9
set period [expr {1.0 / $tone_hz}]
set lspread [expr {[info exists env(SIGNOFF_LSPREAD)] ? $env(SIGNOFF_LSPREAD) : 1.0}]
set load_inductance [expr {0.96e-9 * $lspread}]
set load_resistance [expr {2.0 * $model::pi * $tone_hz * $load_inductance / 10.0}]
set stairs 16

# The offset row holds 3 sigma within 3.5 mV at every corner, so 3.5 mV stands
# for 3 sigma in the calibrations.
set three_sigma 3.5e-3

# signoff supplies the corner's header and the cells; by hand we run typical
if {[info exists env(SIGNOFF_HEADER)]} {
    set folder $env(SIGNOFF_DIR)
    set setup [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
} else {
    set folder [file join $root build model tt]
    set setup {}
}
file mkdir $folder

proc deck_setup {deck} {
    global setup
    if {[llength $setup] > 0} {
        return $setup
    }
    return [whole::standalone $deck]
}

# Wall time of each sub-run, printed at the end
set sub_runs {}
proc timed {name script} {
    global sub_runs
    set start [clock milliseconds]
    set result [uplevel 1 $script]
    lappend sub_runs $name [expr {([clock milliseconds] - $start) / 1000.0}]
    return $result
}

# Run a deck in a folder of its own under the run folder
proc run_deck {name deck extra {replacements {}} {edit {}}} {
    global folder
    set place [file join $folder $name]
    file mkdir $place
    whole::spiceinit $place
    set text [whole::compose $deck [concat [deck_setup $deck] $extra] $replacements]
    if {$edit ne {}} {
        set text [{*}$edit $text]
    }
    return [list $place [timed $name {whole::run $place $name $text}]]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Tank capacitance and loss at the tone for each code, from one core run
proc tank_at_tone {place} {
    global tone_hz load_inductance load_resistance
    set parts {}
    for {set code 0} {$code < 16} {incr code} {
        set rows [model::columns [read_file [file join $place tank_$code]] 3]
        lassign [model::row_at $rows $tone_hz] frequency zr zi
        lappend parts [model::tank_parts $zr $zi $frequency $load_inductance $load_resistance]
    }
    return $parts
}

# core at the corner, and with the MIM area capacitance 10 % up
set core_deck [file join $benches model_core.sp]
lassign [run_deck core $core_deck {}] core_place core_log
set cref [dict get [whole::results $core_log {cref_f}] cref_f]
set area_capacitance [model::area_capacitance $cref]
# against the kit's typical 1.5 fF/um2
set cmim_corner [expr {$area_capacitance / 1.5e-15}]
set mim_step 0.1
set raised [format %.6e [expr {(1.0 + $mim_step) * $area_capacitance}]]
lassign [run_deck core_mim $core_deck [list ".param cap_carea = $raised"]] mim_place mim_log

set codes {}
set capacitances {}
set conductances {}
set mim_parts {}
set other_parts {}
foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} part [tank_at_tone $core_place] raised_part [tank_at_tone $mim_place] {
    lassign $part capacitance conductance
    set mim [expr {([lindex $raised_part 0] - $capacitance) / $mim_step}]
    lappend codes $code
    lappend capacitances $capacitance
    lappend conductances $conductance
    lappend mim_parts $mim
    lappend other_parts [expr {$capacitance - $mim}]
}
lassign [model::line $codes $mim_parts] c_mim c_mim_unit
lassign [model::line $codes $other_parts] c_par c_par_unit
lassign [model::line $codes $conductances] g_loss g_loss_unit

# Each code's gain and tank sweeps from one core run, with its tank
# impedance and tone level at 2.44 GHz
proc code_sweeps {place log} {
    global tone_hz
    set sweeps [dict create gains {} tanks {} impedances {} tones {}]
    for {set code 0} {$code < 16} {incr code} {
        set gain [model::columns [read_file [file join $place gain_$code]] 2]
        set tank [model::columns [read_file [file join $place tank_$code]] 3]
        if {[llength $gain] != [llength $tank]} {
            error "gain and tank sweeps of code $code differ in length in $place"
        }
        lassign [model::row_at $tank $tone_hz] - zr zi
        if {![regexp -line "^tone $code (\\S+)$" $log -> tone] || ![string is double -strict $tone]} {
            error "no tone level for code $code in $place"
        }
        dict lappend sweeps gains $gain
        dict lappend sweeps tanks $tank
        dict lappend sweeps impedances [list $zr $zi]
        dict lappend sweeps tones $tone
    }
    return $sweeps
}
set sweeps [code_sweeps $core_place $core_log]
set mim_sweeps [code_sweeps $mim_place $mim_log]

# Feedback through the cascode, from every code's gain over its tank impedance
# at the tone, and the code with the most gain
set impedances [dict get $sweeps impedances]
set tone_transconductances {}
set best_code 0
set best_gain 0.0
foreach gain_rows [dict get $sweeps gains] impedance $impedances code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    lassign [model::row_at $gain_rows $tone_hz] - gain
    lassign $impedance zr zi
    lappend tone_transconductances [expr {$gain / hypot($zr, $zi)}]
    if {$gain > $best_gain} {
        set best_gain $gain
        set best_code $code
    }
}
lassign [model::feedback $impedances $tone_transconductances] - feedback_real feedback_imag

# the whole circuit's calibration tone
if {![regexp {cal_amp=(\S+)} [read_file [file join $benches whole_tran.sp]] -> cal_amp]} {
    error "whole_tran.sp has no cal_amp"
}

# Input stage from 2.2 to 2.7 GHz and the tone's drain current, at the corner
# and with the MIM area capacitance raised, for their change with cap_cmim
# (Cex, Cdc and the tone's coupling capacitor). The feedback is the corner's
# in both.
set stage {}
foreach run [list $sweeps $mim_sweeps] {
    lassign [model::stage_sweep [dict get $run gains] [dict get $run tanks] $feedback_real $feedback_imag] \
        frequencies transconductances
    set ratio [model::tone_ratio [dict get $run tones] [dict get $run impedances] $feedback_real $feedback_imag]
    lappend stage [list {*}[model::input_stage $frequencies $transconductances] [expr {$ratio * $cal_amp}]]
}
lassign [lindex $stage 0] gm_peak f_input q_input tone_current
lassign [model::mim_slopes [lindex $stage 0] [lindex $stage 1] $mim_step] gm_peak_mim f_input_mim q_input_mim tone_current_mim
set tone_levels [dict get $sweeps tones]

# sampler and comparator at this sample's seed
lassign [run_deck offsets [file join $benches offsets.sp] {}] - offsets_log
set printed [whole::figures $offsets_log {offset_swap0_mv offset_swap1_mv hold_keep_pct cin_ff}]
lassign [model::offsets [dict get $printed offset_swap0_mv] [dict get $printed offset_swap1_mv]] comparator_offset sampler_shift
set hold_share [expr {[dict get $printed hold_keep_pct] / 100.0}]
set input_capacitance [dict get $printed cin_ff]

# Hold chain. The tone at the detector input is that of each code with the
# whole circuit's tone, along the path that a search without offset takes
# here, from the tank's impedance at the best code.
set code_levels {}
foreach tone $tone_levels {
    lappend code_levels [expr {$tone * $cal_amp}]
}
set chain_amplitudes [list [lindex $code_levels 0]]
foreach pair [model::search_path $code_levels] {
    foreach code $pair {
        lappend chain_amplitudes [lindex $code_levels $code]
    }
}
lassign [lindex $impedances $best_code] zr zi
set source_resistance [expr {hypot($zr, $zi)}]

proc chain_levels {text} {
    global chain_amplitudes source_resistance input_capacitance
    set names {}
    foreach amplitude $chain_amplitudes {
        lappend names "amp[llength $names]=[format %.6f $amplitude]"
    }
    if {![regsub -line {^\.param amp0=.*$} $text ".param [join $names { }]" text]
            || ![regsub -line {^\.param rsource=.*$} $text \
            ".param rsource=[format %.3f $source_resistance] cin=[format %.3f $input_capacitance]f" text]} {
        error "chain.sp has no amplitude or source line"
    }
    return $text
}
lassign [run_deck chain [file join $benches chain.sp] {} {} chain_levels] chain_place chain_log
whole::results $chain_log {}

# The search part of the deck starts at t0
if {![regexp -line {^\.param t0=(\S+)n cycle=20n} [read_file [file join $benches chain.sp]] -> start_ns]} {
    error "chain.sp has no t0 line"
}
set chain [model::chain_analysis $chain_log [read_file [file join $chain_place chain_holds]] \
    $chain_amplitudes [expr {$start_ns * 1e-9}] $period $stairs]
dict with chain {}
set chain_tau_ns [expr {$chain_tau * 1e9}]
set chain_slope_ns [expr {$chain_slope * 1e9}]
set chain_tau_pair_ns [expr {$chain_tau_pair * 1e9}]

# the whole circuit's code sweep and noise figure, at the core's best code
set ac_deck [file join $benches whole_ac.sp]
set text [whole::compose $ac_deck [deck_setup $ac_deck] {}]
if {![regsub -line {^\.param code=\d+} $text ".param code=$best_code" text]} {
    error "whole_ac.sp has no code parameter"
}
set place [file join $folder whole_ac]
file mkdir $place
whole::spiceinit $place
set ac_log [timed whole_ac {whole::run $place whole_ac $text}]
set sweep [whole::sweep $ac_log]
set noise_figure_db [dict get [whole::results $ac_log {nf_db}] nf_db]

# parameter file for this run alone
set parameters [file join $folder model_parameters.txt]
set channel [open $parameters w]
foreach name {l_tank r_tank c_par c_par_unit c_mim c_mim_unit g_loss g_loss_unit gm_peak f_input q_input
        gm_peak_mim f_input_mim q_input_mim feedback_real feedback_imag tone_current tone_current_mim
        chain_tau_ns chain_slope_ns chain_tau_pair_ns hold_share sampler_shift comparator_offset ripple_ab
        noise_figure_db lspread cmim_corner} \
        value [list $load_inductance $load_resistance $c_par $c_par_unit $c_mim $c_mim_unit $g_loss $g_loss_unit \
        $gm_peak $f_input $q_input $gm_peak_mim $f_input_mim $q_input_mim $feedback_real $feedback_imag \
        $tone_current $tone_current_mim $chain_tau_ns $chain_slope_ns $chain_tau_pair_ns \
        $hold_share $sampler_shift $comparator_offset $ripple_ab $noise_figure_db $lspread $cmim_corner] {
    puts $channel [format "%s %.9e" $name $value]
}
foreach input $detector_inputs level $detector_levels {
    puts $channel [format "detector_input %.9e" $input]
    puts $channel [format "detector_level %.9e" $level]
}
close $channel

# the model with the logic, and the model's chain alone, in Icarus
set image [file join $folder naptune_calibration.vvp]
set chain_image [file join $folder naptune_chain.vvp]
timed icarus_build {
    model::build $root $image
    model::build_chain $root $chain_image
}

# the model's holds through the deck's steps
set arguments [list +model_params=$parameters +start_ns=$start_ns]
foreach amplitude $chain_amplitudes {
    lappend arguments "+amp[expr {[llength $arguments] - 2}]=$amplitude"
}
if {[catch {timed chain_model {exec vvp -N $chain_image {*}$arguments 2>@1}} output]
        || [regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output]} {
    error "the chain check failed: $output"
}
set model_levels [model::held_lines $output]
set hold_error 0.0
foreach key [dict keys $deck_levels] {
    if {![dict exists $model_levels $key]} {
        error "the chain check printed no hold $key"
    }
    set distance [expr {[dict get $model_levels $key] - [dict get $deck_levels $key]}]
    puts [format "hold %s model %.4f deck %.4f V, %+.3f mV" $key [dict get $model_levels $key] \
        [dict get $deck_levels $key] [expr {$distance * 1e3}]]
    set hold_error [expr {max($hold_error, abs($distance))}]
}

proc model_run {arguments} {
    global image parameters
    if {[catch {exec vvp -N $image +model_params=$parameters {*}$arguments 2>@1} output]} {
        error "the model failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output line]} {
        error "the model failed: $line"
    }
    return $output
}

# agreement with the whole circuit at every code
set table [timed table {model_run {+table}}]
set gain_error 0.0
for {set code 0} {$code < 16} {incr code} {
    if {![regexp -line "^model_gain $code (\\S+)$" $table -> model_gain] || ![string is double -strict $model_gain]} {
        error "the model printed no gain for code $code"
    }
    set error_db [expr {$model_gain - [lindex $sweep $code]}]
    puts [format "code %2d model %.3f whole %.3f dB" $code $model_gain [lindex $sweep $code]]
    set gain_error [expr {max($gain_error, abs($error_db))}]
}

# Calibrations over the specification's spread about nominal, then with the
# peak at each end code and half a code outside it
set plan [model::calibration_plan [model::spread_grid $lspread $area_capacitance] $three_sigma $ripple_ab]
set output ""
set calibrations_start [clock milliseconds]
foreach arguments $plan {
    append output [model_run $arguments] \n
}
lappend sub_runs calibrations [expr {([clock milliseconds] - $calibrations_start) / 1000.0}]
set runs [model::calibrations $output]
if {[llength $runs] != [llength $plan]} {
    error "[llength $runs] of [llength $plan] calibrations reported"
}
foreach run $runs {
    puts "calibration $run"
}
set worst [model::worst $runs]
foreach {name key} {cal_loss_db loss_run cal_us time_run peak_low_ghz low_run peak_high_ghz high_run} {
    puts [format "worst %s %.4f at %s" $name [dict get $worst $name] [model::describe [dict get $worst $key]]]
}

puts [format "chain: tau %.2f ns at 0.6 V and %+.1f ns/V (rms %.3f mV) with one hold, %.2f ns with both from empty (rms %.3f mV), det alone %.2f ns (rms %.3f mV), source %.1f ohm, path %s" \
    $chain_tau_ns $chain_slope_ns [expr {$chain_rms * 1e3}] $chain_tau_pair_ns [expr {$chain_pair_rms * 1e3}] \
    [expr {$stair_tau * 1e9}] [expr {$stair_rms * 1e3}] $source_resistance \
    [join [model::search_path $code_levels] {, }]]
puts [format "model parameters: c_par %.1f fF, c_mim %.1f fF, unit %.2f fF MIM and %.2f fF other, loss %.3f mS, gm %.1f mS at %.3f GHz, Q %.2f, feedback %.2f %+.2f j mS, tone %.3f mA" \
    [expr {$c_par * 1e15}] [expr {$c_mim * 1e15}] [expr {$c_mim_unit * 1e15}] [expr {$c_par_unit * 1e15}] \
    [expr {$g_loss * 1e3}] [expr {$gm_peak * 1e3}] [expr {$f_input / 1e9}] $q_input \
    [expr {$feedback_real * 1e3}] [expr {$feedback_imag * 1e3}] [expr {$tone_current * 1e3}]]
puts [format "cap_cmim: area capacitance %.4f of typical; per 10 %% of cap_cmim, gm %+.2f %%, f_input %+.2f %%, Q %+.2f %%, tone %+.2f %%" \
    $cmim_corner [expr {10.0 * $gm_peak_mim / $gm_peak}] [expr {10.0 * $f_input_mim / $f_input}] \
    [expr {10.0 * $q_input_mim / $q_input}] [expr {10.0 * $tone_current_mim / $tone_current}]]
foreach {name seconds} $sub_runs {
    puts [format "sub-run %s took %.1f s" $name $seconds]
}
puts "gain_err_db = [format %.4f $gain_error]"
puts "hold_err_mv = [format %.4f [expr {$hold_error * 1e3}]]"
puts "ripple_ab_mv = [format %.4f [expr {$ripple_ab * 1e3}]]"
foreach name {cal_loss_db cal_us peak_low_ghz peak_high_ghz} {
    puts "$name = [format %.4f [dict get $worst $name]]"
}
puts "nf_db = $noise_figure_db"
