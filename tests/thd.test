package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure thd.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] oveline_thd_[pid]]
file mkdir $scratch

# Waveform: sum of {amplitude harmonic phase} terms, sin-based, 64 points a period
proc wave {terms {periods 4} {points 64}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $periods*$points} {incr n} {
        set x [expr {2.0*$pi*$n/$points}]
        set v 0.0
        foreach term $terms {
            lassign $term amplitude k phase
            set v [expr {$v + $amplitude*sin($k*$x + $phase)}]
        }
        lappend samples $v
    }
    return $samples
}

# wrdata-style file, 62.5 ps steps from t_start
proc write_wave {name samples {t_start 16e-9} {step 62.5e-12} {columns 2}} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    set n 0
    foreach v $samples {
        set t [expr {$t_start + $n*$step}]
        if {$columns == 4} {
            puts $channel [format " %.8e  %.8e  %.8e  %.8e " $t [expr {1.2 + $v/2}] $t [expr {1.2 - $v/2}]]
        } else {
            puts $channel [format " %.8e  %.8e " $t $v]
        }
        incr n
    }
    close $channel
    return $path
}

proc post {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root measure thd_post.tcl] {*}$args 2>@1} output]
    list $code $output
}

proc figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ANALYSIS
test analyse-1.1 {pure sine is below -150 dBc} {
    set result [thd::analyse [wave {{0.2 1 0.3}}] 4]
    list [expr {[dict get $result thd_dbc] < -150}] [near [dict get $result vpp] 0.4 1e-12]
} {1 1}
test analyse-1.2 {1% third harmonic is -40.00 dBc} {
    near [dict get [thd::analyse [wave {{1.0 1 0} {0.01 3 0}}] 4] thd_dbc] -40.0 0.01
} 1
test analyse-1.3 {1% second and 0.5% third harmonic} {
    set expected [expr {20*log10(sqrt(0.01**2 + 0.005**2))}]
    set result [thd::analyse [wave {{0.5 1 0} {0.005 2 0.7} {0.0025 3 -1.1}}] 4]
    list [format %.4f $expected] [near [dict get $result thd_dbc] $expected 0.01]
} {-39.0309 1}
test analyse-1.4 {amplitude: fundamental 0.2 V gives 0.4 Vpp, not 0.2 or 0.8} {
    set result [thd::analyse [wave {{0.2 1 0} {0.02 3 0}}] 4]
    near [dict get $result vpp] 0.4 1e-12
} 1
test analyse-1.5 {third harmonic of either sign: same THD, opposite signed HD3, known peak} {
    set plus [thd::analyse [wave {{1.0 1 0} {0.01 3 0}}] 4]
    set minus [thd::analyse [wave {{1.0 1 0} {-0.01 3 0}}] 4]
    list [format %.4f [dict get $plus thd_dbc]] [format %.4f [dict get $minus thd_dbc]] \
        [format %.4f [dict get [dict get $plus harmonics] 3]] \
        [format %.4f [dict get [dict get $minus harmonics] 3]] \
        [format %.4f [dict get $plus raw_pp]] [format %.4f [dict get $minus raw_pp]] \
        [format %.4f [dict get $plus vpp]] [format %.4f [dict get $minus vpp]]
} {-40.0000 -40.0000 -0.0100 0.0100 1.9800 2.0200 2.0000 2.0000}
test analyse-1.6 {compression x - a x^3 reads negative HD3 at any input phase} {
    set result {}
    foreach phase {0.0 1.0 2.5} {
        set samples {}
        foreach x [wave [list [list 0.2 1 $phase]]] {
            lappend samples [expr {$x - 0.5*$x**3}]
        }
        set analysis [thd::analyse $samples 4]
        lappend result [format %.5f [dict get [dict get $analysis harmonics] 3]] \
            [near [dict get $analysis thd_dbc] [expr {20*log10(0.001/0.197)}] 1e-6]
    }
    set result
} {-0.00508 1 -0.00508 1 -0.00508 1}
test analyse-1.7 {timed form checks the grid and the number of periods} {
    set samples [wave {{0.2 1 0} {0.002 3 0}}]
    set times {}
    for {set n 0} {$n < 256} {incr n} {
        lappend times [expr {5e-9 + $n*62.5e-12}]
    }
    format %.3f [dict get [thd::analyse_timed $times $samples 250e6] thd_dbc]
} -40.000
test analyse-2.1 {too few samples for the ninth harmonic} -body {
    thd::analyse [wave {{1.0 1 0}} 4 16] 4
} -returnCodes error -match glob -result {*cannot resolve harmonic 9}
test analyse-2.2 {flat waveform has no fundamental} -body {
    thd::analyse [lrepeat 256 0.7] 4
} -returnCodes error -result {thd: no fundamental in the waveform}
test analyse-2.3 {non-numeric sample} -body {
    thd::analyse [lreplace [wave {{1.0 1 0}}] 10 10 abc] 4
} -returnCodes error -match glob -result {*not a finite number: "abc"}
test analyse-2.4 {NaN sample} -body {
    thd::analyse [lreplace [wave {{1.0 1 0}}] 10 10 NaN] 4
} -returnCodes error -match glob -result {*not a finite number: "NaN"}
test analyse-2.5 {off-grid time} -body {
    set times {}
    for {set n 0} {$n < 256} {incr n} {
        lappend times [expr {$n*62.5e-12}]
    }
    lset times 100 [expr {100.3*62.5e-12}]
    thd::analyse_timed $times [wave {{1.0 1 0}}] 250e6
} -returnCodes error -match glob -result {*off the uniform grid*}
test analyse-2.6 {not a whole number of periods} -body {
    set times {}
    for {set n 0} {$n < 256} {incr n} {
        lappend times [expr {$n*62.5e-12}]
    }
    thd::analyse_timed $times [wave {{1.0 1 0}}] 260e6
} -returnCodes error -match glob -result {*not a whole number}

# POST SCRIPT
test post-1.1 {1% third harmonic at 400 mVppd through the file} {
    set output [lindex [post [write_wave hd3.txt [wave {{0.2 1 0} {0.002 3 0}}]]] 1]
    list [figure $output thd_dbc] [figure $output vout_mvppd]
} {-40.0000 400.000}
test post-1.2 {outp and outn written as two column pairs} {
    set output [lindex [post [write_wave pair.txt [wave {{0.2 1 0.4} {0.002 3 0}}] 16e-9 62.5e-12 4]] 1]
    list [figure $output thd_dbc] [figure $output vout_mvppd]
} {-40.0000 400.000}
test post-1.3 {reads thd_wave.txt from SIGNOFF_DIR} {
    write_wave thd_wave.txt [wave {{0.1 1 0} {0.001 2 0} {0.0005 3 0}}]
    set env(SIGNOFF_DIR) $scratch
    lassign [post] code output
    unset env(SIGNOFF_DIR)
    list $code [figure $output thd_dbc] [figure $output vout_mvppd]
} {0 -39.0309 200.000}
test post-1.4 {ngspice wrdata of a cubic (HD3 0.001/0.197, 394 mVppd)} {
    lassign [post [file join $cases thd_wave_cubic.txt]] code output
    list $code [near [figure $output thd_dbc] [expr {20*log10(0.001/0.197)}] 0.01] \
        [near [figure $output vout_mvppd] 394.0 0.05]
} {0 1 1}
test post-2.1 {missing file} {
    lassign [post [file join $scratch no_such_file.txt]] code output
    list $code [string match {*cannot read waveform*} $output]
} {1 1}
test post-2.2 {garbled number} {
    lassign [post [file join $cases thd_wave_garbled.txt]] code output
    list $code [string match {*not a number: "1.2e-O9"*} $output]
} {1 1}
test post-2.3 {255 points} {
    lassign [post [write_wave short.txt [lrange [wave {{0.2 1 0}}] 0 254]]] code output
    list $code [string match {*255 points, expected 256*} $output]
} {1 1}
test post-2.4 {257 points (end point kept)} {
    lassign [post [write_wave long.txt [concat [wave {{0.2 1 0}}] 0.0]]] code output
    list $code [string match {*257 points, expected 256*} $output]
} {1 1}
test post-2.5 {wrong time step} {
    lassign [post [write_wave step.txt [wave {{0.2 1 0}}] 0.0 50e-12]] code output
    list $code [string match {*time step*} $output]
} {1 1}
test post-2.6 {three columns} {
    lassign [post [file join $cases thd_wave_columns.txt]] code output
    list $code [string match {*expected 2 or 4 columns, got 3*} $output]
} {1 1}
test post-2.7 {empty file} {
    lassign [post [file join $cases empty.txt]] code output
    list $code [string match {*0 points, expected 256*} $output]
} {1 1}
test post-2.8 {no file named and no SIGNOFF_DIR} {
    unset -nocomplain env(SIGNOFF_DIR)
    lassign [post] code output
    list $code [string match {usage:*} $output]
} {1 1}

file delete -force $scratch
cleanupTests
