# Reads thd_wave.txt from the run folder: ngspice wrdata of the differential output after
# linearize, exactly 4 periods of 250 MHz at 64 points a period (256 rows, no end point).
# Rows are "time value", or "time outp time outn" when both sides were written.

source [file join [file dirname [info script]] thd.tcl]

namespace eval thd_post {
    variable f0 250e6
    variable periods 4
    variable points_per_period 64
}

proc thd_post::run {path} {
    variable f0
    variable periods
    variable points_per_period
    lassign [wave::read $path thd_post] times values
    set expected [expr {$periods*$points_per_period}]
    if {[llength $values] != $expected} {
        error "thd_post: $path: [llength $values] points, expected $expected"
    }
    set step [expr {([lindex $times end] - [lindex $times 0])/($expected - 1)}]
    set nominal [expr {1.0/($f0*$points_per_period)}]
    if {abs($step - $nominal) > 1e-3*$nominal} {
        error "thd_post: $path: time step $step s, expected $nominal s"
    }
    set result [thd::analyse_timed $times $values $f0]
    if {[dict get $result vpp] <= 0.0} {
        error "thd_post: $path: no fundamental"
    }
    puts [format "thd_dbc = %.4f" [dict get $result thd_dbc]]
    puts [format "vout_mvppd = %.3f" [expr {1e3*[dict get $result vpp]}]]
}

# MAIN
if {$::argc == 1} {
    set wave_path [lindex $::argv 0]
} elseif {$::argc == 0 && [info exists ::env(SIGNOFF_DIR)]} {
    set wave_path [file join $::env(SIGNOFF_DIR) thd_wave.txt]
} else {
    puts stderr "usage: tclsh measure/thd_post.tcl ?thd_wave.txt? (default \$SIGNOFF_DIR/thd_wave.txt)"
    exit 2
}
if {[catch {thd_post::run $wave_path} message]} {
    puts stderr $message
    exit 1
}
