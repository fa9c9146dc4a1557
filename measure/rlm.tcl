source [file join [file dirname [info script]] wave.tcl]

# Ratio of level mismatch after IEEE 802.3 Annex 120D, 120D.3.1.2.

namespace eval rlm {}

# Groups samples by transmitted symbol (0..3, lowest level first).
# Returns a dict: means, sigmas (population), counts, each a list for symbols 0..3, and mean.
proc rlm::levels {symbols samples} {
    if {[llength $symbols] != [llength $samples]} {
        error "rlm: [llength $symbols] symbols against [llength $samples] samples"
    }
    set groups {{} {} {} {}}
    foreach symbol $symbols sample $samples {
        if {$symbol ni {0 1 2 3}} {
            error "rlm: symbol \"$symbol\" is not 0..3"
        }
        if {![wave::finite $sample]} {
            error "rlm: sample is not a finite number: \"$sample\""
        }
        lset groups $symbol [concat [lindex $groups $symbol] [list $sample]]
    }

    set means {}
    set sigmas {}
    set counts {}
    set total 0.0
    foreach group $groups symbol {0 1 2 3} {
        set n [llength $group]
        if {$n == 0} {
            error "rlm: no sample of symbol $symbol"
        }
        set sum 0.0
        foreach x $group {
            set sum [expr {$sum + $x}]
        }
        set mean [expr {$sum/$n}]
        set square 0.0
        foreach x $group {
            set square [expr {$square + ($x - $mean)**2}]
        }
        lappend means $mean
        lappend sigmas [expr {sqrt($square/$n)}]
        lappend counts $n
        set total [expr {$total + $sum}]
    }
    dict create means $means sigmas $sigmas counts $counts \
        mean [expr {$total/[llength $samples]}]
}

# RLM from the levels of symbols 0..3. The levels are used in symbol order, never sorted,
# so a swapped pair shows as a low or negative ratio.
proc rlm::ratio {means} {
    if {[llength $means] != 4} {
        error "rlm: expected 4 levels, got [llength $means]"
    }
    foreach v $means {
        if {![wave::finite $v]} {
            error "rlm: level is not a finite number: \"$v\""
        }
    }
    lassign $means v0 v1 v2 v3
    set mid [expr {($v0 + $v3)/2.0}]
    if {$v0 == $mid} {
        error "rlm: outer levels are equal ($v0)"
    }
    set es1 [expr {($v1 - $mid)/($v0 - $mid)}]
    set es2 [expr {($v2 - $mid)/($v3 - $mid)}]
    expr {min(3.0*$es1, 3.0*$es2, 2.0 - 3.0*$es1, 2.0 - 3.0*$es2)}
}

# Everything a bench reports: rlm, spread (V3 - V0), mean of all samples,
# level_spread (largest sigma of the four levels).
proc rlm::summary {symbols samples} {
    set levels [levels $symbols $samples]
    set means [dict get $levels means]
    dict create \
        rlm [ratio $means] \
        spread [expr {[lindex $means 3] - [lindex $means 0]}] \
        mean [dict get $levels mean] \
        level_spread [tcl::mathfunc::max {*}[dict get $levels sigmas]] \
        means $means
}

# Smallest vertical eye opening: lowest sample of each level minus highest of the one below.
proc rlm::eye {symbols samples} {
    set low {Inf Inf Inf Inf}
    set high {-Inf -Inf -Inf -Inf}
    foreach symbol $symbols sample $samples {
        lset low $symbol [expr {min([lindex $low $symbol], $sample)}]
        lset high $symbol [expr {max([lindex $high $symbol], $sample)}]
    }
    set opening Inf
    foreach i {0 1 2} {
        set opening [expr {min($opening, [lindex $low [expr {$i + 1}]] - [lindex $high $i])}]
    }
    return $opening
}

# Linear interpolation at the given times. Returns {} if a time falls outside the waveform.
proc rlm::sample_at {times values instants} {
    set last [expr {[llength $times] - 1}]
    set result {}
    foreach t $instants {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            return {}
        }
        set low 0
        set high $last
        while {$high - $low > 1} {
            set middle [expr {($low + $high)/2}]
            if {[lindex $times $middle] <= $t} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set t_a [lindex $times $low]
        set t_b [lindex $times $high]
        set v_a [lindex $values $low]
        set v_b [lindex $values $high]
        if {$t_b > $t_a} {
            lappend result [expr {$v_a + ($v_b - $v_a)*($t - $t_a)/($t_b - $t_a)}]
        } else {
            lappend result $v_b
        }
    }
    return $result
}

# Samples every symbol at t0 + (k + 0.5) UI + delay, for delays from 0 to 2 UI in UI/32
# steps, and keeps the delay with the widest smallest eye. Returns {delay samples opening}.
proc rlm::sample_symbols {times values symbols t0 ui {steps 64}} {
    set best_opening -Inf
    set best {}
    for {set j 0} {$j < $steps} {incr j} {
        set delay [expr {$j*$ui/32.0}]
        set instants {}
        set k 0
        foreach symbol $symbols {
            lappend instants [expr {$t0 + ($k + 0.5)*$ui + $delay}]
            incr k
        }
        set samples [sample_at $times $values $instants]
        if {[llength $samples] == 0} {
            continue
        }
        set opening [eye $symbols $samples]
        if {$opening > $best_opening} {
            set best_opening $opening
            set best [list $delay $samples $opening]
        }
    }
    if {[llength $best] == 0} {
        error "rlm: waveform from [lindex $times 0] to [lindex $times end] s does not cover the symbols"
    }
    return $best
}

# The three vertical eye openings {lower middle upper}: lowest sample of the level above
# minus highest sample of the level below.
proc rlm::eyes {symbols samples} {
    if {[llength $symbols] != [llength $samples]} {
        error "rlm: [llength $symbols] symbols against [llength $samples] samples"
    }
    set low {Inf Inf Inf Inf}
    set high {-Inf -Inf -Inf -Inf}
    foreach symbol $symbols sample $samples {
        if {$symbol ni {0 1 2 3}} {
            error "rlm: symbol \"$symbol\" is not 0..3"
        }
        if {![wave::finite $sample]} {
            error "rlm: sample is not a finite number: \"$sample\""
        }
        if {$sample < [lindex $low $symbol]} {
            lset low $symbol $sample
        }
        if {$sample > [lindex $high $symbol]} {
            lset high $symbol $sample
        }
    }
    foreach symbol {0 1 2 3} {
        if {[lindex $low $symbol] == Inf} {
            error "rlm: no sample of symbol $symbol"
        }
    }
    lmap i {0 1 2} {
        expr {[lindex $low [expr {$i + 1}]] - [lindex $high $i]}
    }
}

# Best sampling phase on a record that the bench wrote on a uniform grid of per_ui points a
# UI from t0, the start of symbol 0 at the input. Symbol k is read at point per_ui k + j for
# j from 0 to phases - 1, and the j whose smallest eye is widest is kept (the earliest on a
# tie). The search starts at the symbol's start, the earliest that the output can show it.
# Returns a dict: phase (j), delay (s after the
# symbol start), samples, eyes.
proc rlm::grid_sample {times values symbols t0 ui {per_ui 32} {phases 64}} {
    foreach {name value} [list per_ui $per_ui phases $phases] {
        if {![string is integer -strict $value] || $value < 1} {
            error "rlm: $name must be a positive integer, got \"$value\""
        }
    }
    foreach {name value} [list t0 $t0 ui $ui] {
        if {![wave::finite $value]} {
            error "rlm: $name is not a finite number: \"$value\""
        }
    }
    if {!($ui > 0.0)} {
        error "rlm: ui must be positive, got $ui"
    }
    set count [llength $times]
    if {$count != [llength $values]} {
        error "rlm: $count times against [llength $values] values"
    }
    if {[llength $symbols] == 0} {
        error "rlm: no symbols"
    }

    set step [expr {$ui/$per_ui}]
    set i 0
    foreach t $times {
        if {abs($t - $t0 - $i*$step) > 1e-3*$step} {
            error "rlm: point $i at $t s is off the grid of [format %.6g [expr {$step*1e12}]] ps from t0 = $t0 s"
        }
        incr i
    }
    set needed [expr {$per_ui*([llength $symbols] - 1) + $phases}]
    if {$count < $needed} {
        error "rlm: $count grid points do not cover [llength $symbols] symbols and $phases phases ($needed needed)"
    }

    set best {}
    set best_opening -Inf
    for {set j 0} {$j < $phases} {incr j} {
        set samples {}
        set k 0
        foreach symbol $symbols {
            lappend samples [lindex $values [expr {$j + $per_ui*$k}]]
            incr k
        }
        set eyes [eyes $symbols $samples]
        set opening [tcl::mathfunc::min {*}$eyes]
        if {$opening > $best_opening} {
            set best_opening $opening
            set best [dict create phase $j delay [expr {$j*$step}] samples $samples eyes $eyes]
        }
    }
    return $best
}
