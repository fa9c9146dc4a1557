source [file join [file dirname [info script]] wave.tcl]

namespace eval thd {
    variable pi [expr {acos(-1.0)}]
    variable harmonics {2 3 4 5 6 7 8 9}
}

# Amplitude and cosine phase of DFT bin k, scaled so that a cos(k x + p) gives {a p}.
proc thd::bin {samples k} {
    variable pi
    set count [llength $samples]
    set re 0.0
    set im 0.0
    set step [expr {2.0*$pi*$k/$count}]
    set n 0
    foreach x $samples {
        set angle [expr {$step*$n}]
        set re [expr {$re + $x*cos($angle)}]
        set im [expr {$im - $x*sin($angle)}]
        incr n
    }
    list [expr {2.0*hypot($re, $im)/$count}] [expr {atan2($im, $re)}]
}

# Samples cover exactly `periods` periods of f0, the last sample one step before the end.
# Returns a dict: thd_dbc, vpp (2 x fundamental amplitude), fundamental {amplitude phase},
# harmonics {k signed ...} with each harmonic's component in phase with the fundamental
# (negative for a compressive odd harmonic), raw_pp (sample max - min).
proc thd::analyse {samples periods} {
    variable harmonics
    variable pi
    set count [llength $samples]
    if {![string is integer -strict $periods] || $periods < 1} {
        error "thd: periods must be a positive integer, got \"$periods\""
    }
    set top [tcl::mathfunc::max {*}$harmonics]
    if {$count < 2*$top*$periods + 1} {
        error "thd: $count samples over $periods periods cannot resolve harmonic $top"
    }
    foreach x $samples {
        if {![wave::finite $x]} {
            error "thd: sample is not a finite number: \"$x\""
        }
    }

    lassign [bin $samples $periods] amplitude phase
    set largest [tcl::mathfunc::max {*}[lmap x $samples {expr {abs($x)}}]]
    if {!($amplitude > 1e-9*$largest)} {
        error "thd: no fundamental in the waveform"
    }

    set power 0.0
    set signed {}
    foreach k $harmonics {
        lassign [bin $samples [expr {$k*$periods}]] a p
        set power [expr {$power + $a*$a}]
        lappend signed $k [expr {$a/$amplitude*cos($p - $k*$phase)}]
    }

    # Clamp at -300 dBc so an exact sine still gives a number.
    set ratio [expr {max(sqrt($power)/$amplitude, 1e-15)}]
    dict create \
        thd_dbc [expr {20.0*log10($ratio)}] \
        vpp [expr {2.0*$amplitude}] \
        fundamental [list $amplitude $phase] \
        harmonics $signed \
        raw_pp [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
}

# Same from times and values: checks uniform steps and a whole number of periods of f0.
proc thd::analyse_timed {times values f0 {tolerance 1e-3}} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "thd: [llength $times] times against [llength $values] values"
    }
    if {$count < 2} {
        error "thd: too few samples ($count)"
    }
    set t_first [lindex $times 0]
    set step [expr {([lindex $times end] - $t_first)/($count - 1)}]
    if {!($step > 0.0)} {
        error "thd: time does not increase"
    }
    set n 0
    foreach t $times {
        if {abs($t - $t_first - $n*$step) > $tolerance*$step} {
            error "thd: sample $n at $t is off the uniform grid of step $step"
        }
        incr n
    }
    set span_periods [expr {$count*$step*$f0}]
    set periods [expr {round($span_periods)}]
    if {$periods < 1 || abs($span_periods - $periods) > $tolerance} {
        error "thd: $count samples of $step s span $span_periods periods of $f0 Hz, not a whole number"
    }
    analyse $values $periods
}
