# Tests of the latch-up and wide-metal spacing checks on small made-up layouts

source [file join [file dirname [file normalize [info script]]] check.tcl]
cd $check::root
set folder [file join $check::root build rules cases]
file delete -force $folder
exec python3 scripts/rule_cases.py $folder

# exit code and printed figures of one run
proc rules {args} {
    set status [catch {exec python3 scripts/rules.py {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    set figures [dict create code $code]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc case {name} {
    global folder
    return [rules [file join $folder $name.gds]]
}

proc figure {run name} {
    if {[dict exists $run $name]} {
        return [dict get $run $name]
    }
    return missing
}

proc broken {run} {
    set names {}
    set rules 0
    dict for {name value} $run {
        if {[regsub {_violations$} $name {} rule]} {
            incr rules
            if {$value != 0} {
                lappend names $rule
            }
        }
    }
    # a run that reports only some of the rules counts as broken everywhere
    if {$rules != 12} {
        return "$rules rules reported"
    }
    return [lsort $names]
}

proc expect {label run code rules} {
    check::equal "$label exit code" [dict get $run code] $code
    check::equal "$label broken rules" [broken $run] [lsort $rules]
}

# LU.b
set run [case lub_fail]
expect "N+ 21 um from a tie:" $run 1 lub
check::near "N+ 21 um from a tie: distance" [figure $run lub_max_um] 21.0 0.05
check::equal "N+ 21 um from a tie: areas" [figure $run lub_violations] 1
set run [case lub_pass]
expect "N+ 19 um from a tie:" $run 0 {}
check::near "N+ 19 um from a tie: distance" [figure $run lub_max_um] 19.0 0.05
set run [case lub_corner]
expect "N+ corner 21.2 um from a tie:" $run 1 lub
check::near "N+ corner 21.2 um from a tie: distance" [figure $run lub_max_um] 21.213 0.05

# Metal1
set run [case metal1_fail]
expect "Metal1 at 0.21 and 0.5 um:" $run 1 {metal1_wide_space metal1_wide_long_space}
check::equal "Metal1 at 0.21 um: count" [figure $run metal1_wide_space_violations] 1
check::near "Metal1 at 0.21 um: space" [figure $run metal1_wide_space_min_um] 0.21 0.002
check::equal "Metal1 12 um wide at 0.5 um: count" [figure $run metal1_wide_long_space_violations] 1
check::near "Metal1 12 um wide at 0.5 um: space" [figure $run metal1_wide_long_space_min_um] 0.5 0.002
expect "Metal1 at 0.22 and 0.6 um:" [case metal1_pass] 0 {}
expect "Metal1 narrow, short or not wide enough:" [case metal1_narrow] 0 {}

# Metal2 to Metal5
set run [case metal2_fail]
expect "Metal2 at 0.23 um:" $run 1 metal2_wide_space
check::equal "Metal2 at 0.23 um: count, wide and narrow neighbours" [figure $run metal2_wide_space_violations] 2
check::near "Metal2 at 0.23 um: space" [figure $run metal2_wide_space_min_um] 0.23 0.002
expect "Metal2 at 0.24 um:" [case metal2_pass] 0 {}
expect "Metal2 narrow or short:" [case metal2_narrow] 0 {}
set run [case metaln_fail]
expect "Metal3 to Metal5 at 0.23 um, Metal2 12 um wide at 0.5 um:" $run 1 \
    {metal3_wide_space metal4_wide_space metal5_wide_space metal2_wide_long_space}
check::near "Metal5 at 0.23 um: space" [figure $run metal5_wide_space_min_um] 0.23 0.002
check::near "Metal2 12 um wide at 0.5 um: space" [figure $run metal2_wide_long_space_min_um] 0.5 0.002

# TopMetal2
set run [case topmetal2_fail]
expect "TopMetal2 at 4.9 um:" $run 1 topmetal2_wide_space
check::equal "TopMetal2 at 4.9 um: count" [figure $run topmetal2_wide_space_violations] 1
check::near "TopMetal2 at 4.9 um: space" [figure $run topmetal2_wide_space_min_um] 4.9 0.002
expect "TopMetal2 at 5 um:" [case topmetal2_pass] 0 {}
expect "TopMetal2 narrow, in an inductor, and TopMetal1:" [case topmetal2_narrow] 0 {}

# inputs that give nothing to measure
foreach name {garbled empty blank no_nplus no_metal two_tops} {
    set run [case $name]
    check::equal "$name exit code" [dict get $run code] 2
    check::equal "$name gives no figure" [figure $run lub_max_um] missing
}
set run [rules [file join $folder no_such_file.gds]]
check::equal "missing file exit code" [dict get $run code] 2
set run [rules [file join $folder lub_pass.gds] no_such_cell]
check::equal "missing top cell exit code" [dict get $run code] 2
expect "top cell named among two:" [rules [file join $folder two_tops.gds] first] 0 {}

check::summary
