# Reads thd_wave.txt from the run folder: ngspice wrdata of the differential output after
# linearize, exactly 4 periods of 250 MHz at 64 points a period (256 rows, no end point).
# Rows are "time value", or "time outp time outn" when both sides were written.

source [file join [file dirname [info script]] thd.tcl]

namespace eval thd_post {
    variable f0 250e6
    variable periods 4
    variable points_per_period 64
}

proc thd_post::read_wave {path} {
    if {[catch {open $path r} channel]} {
        error "thd_post: cannot read waveform: $channel"
    }
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$line_number == 1 && [string tolower [lindex $fields 0]] eq "time"} {
            continue
        }
        foreach field $fields {
            if {![thd::finite $field]} {
                error "thd_post: $path:$line_number: not a number: \"$field\""
            }
        }
        switch -- [llength $fields] {
            2 {
                lassign $fields t v
            }
            4 {
                lassign $fields t positive t_again negative
                if {$t != $t_again} {
                    error "thd_post: $path:$line_number: time columns differ"
                }
                set v [expr {$positive - $negative}]
            }
            default {
                error "thd_post: $path:$line_number: expected 2 or 4 columns, got [llength $fields]"
            }
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

proc thd_post::run {path} {
    variable f0
    variable periods
    variable points_per_period
    lassign [read_wave $path] times values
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
