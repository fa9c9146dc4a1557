package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rlm.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc rounded {values} {
    lmap v $values {format %.4f $v}
}

# Grid record of 32 points a UI from t0 = 1 ns, plus two spare symbols. Point j of symbol k
# is its level plus or minus (by the parity of k) the ISI of phase j, given as a dict of
# phase to {isi_0 isi_1 isi_2 isi_3}, one a level. Unlisted phases carry 0.6 on every level.
proc grid {symbols isi {levels {-3 -1 1 3}}} {
    set times {}
    set values {}
    set i 0
    foreach symbol [concat $symbols 0 0] {
        set sign [expr {$i % 2 ? 1.0 : -1.0}]
        for {set j 0} {$j < 32} {incr j} {
            set spread [expr {[dict exists $isi $j] ? [lindex [dict get $isi $j] $symbol]
                                                     : 0.6}]
            lappend times [expr {1e-9 + (32*$i + $j)*500e-12/32}]
            lappend values [expr {[lindex $levels $symbol] + $sign*$spread}]
        }
        incr i
    }
    list $times $values
}

# PWL output with 75 ps edges centred at t0 + k UI + delay, sampled on the grid from t0
proc edges {symbols levels delay} {
    set times {}
    set values {}
    set count [expr {32*([llength $symbols] + 3)}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i*500e-12/32}]
        set k [expr {int(floor(($t - $delay)/500e-12 + 0.5))}]
        set edge [expr {$k*500e-12 + $delay}]
        set before [expr {$k <= 0 ? 0.0 : [lindex $levels [lindex $symbols [expr {min($k, [llength $symbols]) - 1}]]]}]
        set after [expr {$k < 0 ? 0.0 : [lindex $levels [lindex $symbols [expr {min($k, [llength $symbols] - 1)}]]]}]
        if {$k >= [llength $symbols]} {
            set after $before
        }
        if {abs($t - $edge) < 37.5e-12} {
            set value [expr {$before + ($after - $before)*(0.5 + ($t - $edge)/75e-12)}]
        } elseif {$t < $edge} {
            set value $before
        } else {
            set value $after
        }
        lappend times [expr {2e-9 + $t}]
        lappend values $value
    }
    list $times $values
}

set symbols {0 3 1 2 2 0 3 1 1 3 0 2 3 2 1 0}

# EYES
test eyes-1.1 {three different eyes come back in order lower, middle, upper} {
    rounded [rlm::eyes {0 1 2 3 0 1 2 3} {-3.0 -1.0 1.5 3.0 -3.0 -1.0 1.5 3.0}]
} {2.0000 2.5000 1.5000}
test eyes-1.2 {lowest of the level above minus highest of the level below} {
    rounded [rlm::eyes {0 0 1 1 2 2 3 3} {-3.1 -2.8 -1.2 -0.7 0.6 1.3 2.9 3.2}]
} {1.6000 1.3000 1.6000}
test eyes-1.3 {same samples in the other order} {
    rounded [rlm::eyes {3 3 2 2 1 1 0 0} {3.2 2.9 1.3 0.6 -0.7 -1.2 -2.8 -3.1}]
} {1.6000 1.3000 1.6000}
test eyes-1.4 {overlapping levels give a negative eye} {
    rounded [rlm::eyes {0 1 1 2 3} {-3.0 -1.0 1.2 1.0 3.0}]
} {2.0000 -0.2000 2.0000}
test eyes-1.5 {swapped inner levels close the middle eye, not open it} {
    rounded [rlm::eyes {0 1 2 3} {-3.0 1.0 -1.0 3.0}]
} {4.0000 -2.0000 4.0000}
test eyes-2.1 {lengths differ} -body {
    rlm::eyes {0 1 2 3} {-3 -1 1}
} -returnCodes error -result {rlm: 4 symbols against 3 samples}
test eyes-2.2 {symbol out of range} -body {
    rlm::eyes {0 1 2 4} {-3 -1 1 3}
} -returnCodes error -result {rlm: symbol "4" is not 0..3}
test eyes-2.3 {garbled sample} -body {
    rlm::eyes {0 1 2 3} {-3 -1 1.O 3}
} -returnCodes error -result {rlm: sample is not a finite number: "1.O"}
test eyes-2.4 {a level with no sample} -body {
    rlm::eyes {0 1 1 3} {-3 -1 -1 3}
} -returnCodes error -result {rlm: no sample of symbol 2}

# GRID SAMPLING
test grid-1.1 {best phase 5 ahead of a worse one at 20} {
    lassign [grid $symbols {5 {0.1 0.1 0.1 0.1} 20 {0.2 0.2 0.2 0.2}}] times values
    set result [rlm::grid_sample $times $values $symbols 1e-9 500e-12]
    list [dict get $result phase] [rounded [dict get $result eyes]] \
        [near [dict get $result delay] [expr {5*500e-12/32}] 1e-18]
} {5 {1.8000 1.8000 1.8000} 1}
test grid-1.2 {best phase 20 behind a worse one at 5} {
    lassign [grid $symbols {5 {0.2 0.2 0.2 0.2} 20 {0.1 0.1 0.1 0.1}}] times values
    set result [rlm::grid_sample $times $values $symbols 1e-9 500e-12]
    list [dict get $result phase] [rounded [dict get $result eyes]]
} {20 {1.8000 1.8000 1.8000}}
test grid-1.3 {equal phases: the earlier one is kept} {
    lassign [grid $symbols {9 {0.1 0.1 0.1 0.1} 14 {0.1 0.1 0.1 0.1}}] times values
    dict get [rlm::grid_sample $times $values $symbols 1e-9 500e-12] phase
} 9
test grid-1.4 {the widest smallest eye wins over the widest sum, upper eye small first} {
    # Phase 3: eyes 1.9, 1.9, 1.0 (sum 4.8). Phase 7: eyes 1.4, 1.4, 1.4 (sum 4.2).
    lassign [grid $symbols {3 {0.05 0.05 0.05 0.95} 7 {0.3 0.3 0.3 0.3}}] times values
    set result [rlm::grid_sample $times $values $symbols 1e-9 500e-12]
    list [dict get $result phase] [rounded [dict get $result eyes]]
} {7 {1.4000 1.4000 1.4000}}
test grid-1.5 {same with the lower eye small and the balanced phase first} {
    lassign [grid $symbols {3 {0.3 0.3 0.3 0.3} 7 {0.95 0.05 0.05 0.05}}] times values
    set result [rlm::grid_sample $times $values $symbols 1e-9 500e-12]
    list [dict get $result phase] [rounded [dict get $result eyes]]
} {3 {1.4000 1.4000 1.4000}}
test grid-1.6 {samples are symbol k at phase j, in symbol order} {
    lassign [grid $symbols {11 {0.0 0.0 0.0 0.0}}] times values
    set result [rlm::grid_sample $times $values $symbols 1e-9 500e-12]
    list [dict get $result phase] [lmap v [dict get $result samples] {format %.1f $v}]
} [list 11 [lmap s $symbols {format %.1f [lindex {-3 -1 1 3} $s]}]]
test grid-1.7 {PWL edges 120 ps late: first flat phase after the edge, 171.875 ps} {
    lassign [edges $symbols {-0.2 -0.06 0.07 0.2} 120e-12] times values
    set result [rlm::grid_sample $times $values $symbols 2e-9 500e-12]
    list [dict get $result phase] [format %.3f [expr {[dict get $result delay]*1e12}]] \
        [rounded [dict get $result eyes]] \
        [format %.4f [dict get [rlm::summary $symbols [dict get $result samples]] spread]]
} {11 171.875 {0.1400 0.1300 0.1300} 0.4000}
test grid-1.8 {PWL edges 300 ps late: 343.75 ps} {
    lassign [edges $symbols {-0.2 -0.06 0.07 0.2} 300e-12] times values
    dict get [rlm::grid_sample $times $values $symbols 2e-9 500e-12] phase
} 22
test grid-2.1 {record starts off t0} -body {
    lassign [edges $symbols {-0.2 -0.06 0.07 0.2} 120e-12] times values
    rlm::grid_sample $times $values $symbols 2.005e-9 500e-12
} -returnCodes error -result {rlm: point 0 at 2e-9 s is off the grid of 15.625 ps from t0 = 2.005e-9 s}
test grid-2.2 {one point off the grid} -body {
    lassign [edges $symbols {-0.2 -0.06 0.07 0.2} 120e-12] times values
    lset times 40 [expr {[lindex $times 40] + 1e-12}]
    rlm::grid_sample $times $values $symbols 2e-9 500e-12
} -returnCodes error -match glob -result {rlm: point 40 at * is off the grid*}
test grid-2.3 {record too short for the last symbol's phases} -body {
    lassign [edges $symbols {-0.2 -0.06 0.07 0.2} 120e-12] times values
    rlm::grid_sample [lrange $times 0 539] [lrange $values 0 539] $symbols 2e-9 500e-12
} -returnCodes error -result {rlm: 540 grid points do not cover 16 symbols and 64 phases (544 needed)}
test grid-2.4 {times and values differ in length} -body {
    lassign [edges $symbols {-0.2 -0.06 0.07 0.2} 120e-12] times values
    rlm::grid_sample $times [lrange $values 1 end] $symbols 2e-9 500e-12
} -returnCodes error -result {rlm: 608 times against 607 values}
test grid-2.5 {garbled grid size} -body {
    rlm::grid_sample {} {} $symbols 2e-9 500e-12 3x
} -returnCodes error -result {rlm: per_ui must be a positive integer, got "3x"}
test grid-2.6 {garbled value in the record} -body {
    lassign [edges $symbols {-0.2 -0.06 0.07 0.2} 120e-12] times values
    lset values 50 0.1x
    rlm::grid_sample $times $values $symbols 2e-9 500e-12
} -returnCodes error -result {rlm: sample is not a finite number: "0.1x"}
test grid-2.7 {no symbols} -body {
    rlm::grid_sample {0 1} {0 1} {} 0 500e-12
} -returnCodes error -result {rlm: no symbols}

cleanupTests
