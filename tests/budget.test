package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root budget budget.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Closed form from the quadratic in (w R C)^2 of the lecture 24 notes.
proc closed_form {m} {
    set a [expr {1.0/($m*$m)}]
    set b [expr {1.0 - 2.0/$m - 2.0/($m*$m)}]
    expr {sqrt((-$b + sqrt($b*$b + 4.0*$a))/(2.0*$a))}
}

proc main {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root budget budget.tcl] {*}$args 2>@1} output]
    list $code $output
}

# KNOWN EXTENSIONS
test extension-1.1 {m = sqrt 2, maximum bandwidth, 1.85} {
    near [budget::extension [expr {sqrt(2.0)}]] 1.85 0.0185
} 1
test extension-1.2 {m = 2, sqrt(1 + sqrt 5) = 1.80} {
    list [near [budget::extension 2] 1.80 0.018] \
         [near [budget::extension 2] [expr {sqrt(1.0 + sqrt(5.0))}] 1e-9]
} {1 1}
test extension-1.3 {m = 1 + sqrt 2, maximally flat magnitude, 1.72} {
    near [budget::extension [expr {1.0 + sqrt(2.0)}]] 1.72 0.0172
} 1
test extension-1.4 {m = 3.1, flat delay, 1.57 (published rounded as 1.6)} {
    set value [budget::extension 3.1]
    list [near $value 1.573 0.01573] [format %.1f $value]
} {1 1.6}
test extension-1.5 {no coil (m = Inf) is the plain RC pole} {
    near [budget::extension Inf] 1.0 1e-9
} 1
test extension-1.6 {solver against the closed form} {
    set worst 0.0
    foreach m {1.2 1.5 2.5 3.1 4.0 4.7 8.0 20.0} {
        set worst [expr {max($worst, abs([budget::extension $m] - [closed_form $m]))}]
    }
    expr {$worst < 1e-9}
} 1
test extension-1.7 {m must be positive} -body {
    budget::extension 0
} -returnCodes error -match glob -result {budget: m must be positive*}

# DELAY AND BANDWIDTH
test delay-1.1 {single pole, low-frequency delay 1/(2 pi f)} {
    set f 8e9
    near [budget::delay [list [list pole $f]] 1e6] [expr {1.0/(2*acos(-1)*$f)}] 1e-18
} 1
test delay-1.2 {high-pass adds wc/(w^2 + wc^2)} {
    set wc [expr {2*acos(-1)*70e3}]
    set w [expr {2*acos(-1)*1e8}]
    near [budget::delay {{highpass 70e3}} 1e8] [expr {$wc/($w*$w + $wc*$wc)}] 1e-17
} 1
test delay-1.3 {shunt stage, low-frequency delay R C - L/R} {
    set r 600.0
    set c 75.8e-15
    set l 8.8e-9
    near [budget::delay [list [list shunt $r $c $l]] 1e6] [expr {$r*$c - $l/$r}] 1e-17
} 1
test gd_var-1.1 {under-damped pair (m = 1.9) gains delay, over-damped (m = 5) loses it} {
    set result {}
    foreach m {1.9 5.0} {
        set r 600.0
        set c [expr {1.0/(2*acos(-1)*$r*3.5e9)}]
        set l [expr {$r*$r*$c/$m}]
        set stage [list shunt $r $c $l]
        lappend result [format %+.1f [expr {100*[lindex [budget::gd_var [list $stage $stage]] 0]}]]
    }
    set result
} {+11.9 -3.8}
test bandwidth-1.1 {one stage: f1 x extension} {
    set r 600.0
    set c [expr {1.0/(2*acos(-1)*$r*3.5e9)}]
    set l [expr {$r*$r*$c/3.1}]
    near [budget::bandwidth [list [list shunt $r $c $l]] 1e6] [expr {3.5e9*[budget::extension 3.1]}] 1e5
} 1
test hd3-1.1 {square-law HD3 at 252 mV peak on V_R = 0.45 V} {
    format %.2f [budget::db [budget::hd3_pair 0.252 0.45]]
} -52.22

# CORNERS FILE
test corners-1.1 {default corners: tt at m = 3.1 and f1 = 3.5 GHz} {
    lassign [budget::read_corners [file join $root budget corners.tcl]] globals corners
    set tt [budget::corner $globals [dict get $corners tt]]
    list [lsort [dict keys $corners]] [format %.2f [dict get $tt m]] [format %.2f [dict get $tt f1_ghz]] \
        [format %.1f [dict get $tt gain whole]]
} {{ff_cold ss_cold ss_hot tt} 3.10 3.50 14.0}
test corners-1.2 {main prints a table for every corner} {
    lassign [main] code output
    list $code [regexp -all {(?n)^corner } $output] [regexp {(?n)^gain, dB\s+8\.00\s+8\.00\s+-2\.00\s+-\s+14\.00$} $output]
} {0 4 1}
test corners-2.1 {non-numeric field} -body {
    budget::read_corners [file join $cases corners_nonnumeric.tcl]
} -returnCodes error -match glob -result {*rl_ohm is not a finite number*}
test corners-2.2 {missing corner field} -body {
    budget::read_corners [file join $cases corners_missing_field.tcl]
} -returnCodes error -match glob -result {*corner ss_hot has no v_r}
test corners-2.3 {missing global} -body {
    budget::read_corners [file join $cases corners_missing_global.tcl]
} -returnCodes error -match glob -result {*missing coil_nh}
test corners-2.4 {unknown key} -body {
    budget::read_corners [file join $cases corners_unknown_key.tcl]
} -returnCodes error -match glob -result {*unknown key "coil_uh"}
test corners-2.5 {unbalanced braces} -body {
    budget::read_corners [file join $cases corners_unbalanced.tcl]
} -returnCodes error -match glob -result {*not a list*}
test corners-2.6 {missing file} -body {
    budget::read_corners [file join $cases no_such_file.tcl]
} -returnCodes error -match glob -result {budget: cannot read corners file*}
test corners-2.7 {main fails loudly on a garbled file} {
    lassign [main [file join $cases corners_nonnumeric.tcl]] code output
    list $code [string match {*not a finite number*} $output]
} {1 1}

cleanupTests
