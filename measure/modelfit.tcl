# Fits of the real-number model's parameters from block runs: its sections by a simplex search
# on their complex responses, the tanh limit of the forward path, and its 1 dB compression.

source [file join [file dirname [info script]] wave.tcl]

namespace eval modelfit {
    variable pi 3.141592653589793
}

# RUN FILES
# ngspice wrdata: one row a point, the sweep variable then columns per vector. Returns the
# rows as lists of numbers. The first column must rise strictly.
proc modelfit::read_rows {path columns} {
    set text [wave::read_text $path "run file" modelfit]
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "modelfit: $path:$line_number: [llength $fields] columns, expected $columns"
        }
        foreach field $fields {
            if {![wave::finite $field]} {
                error "modelfit: $path:$line_number: not a number: \"$field\""
            }
        }
        if {[llength $rows] && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "modelfit: $path:$line_number: sweep does not rise"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 4} {
        error "modelfit: $path: [llength $rows] points"
    }
    return $rows
}

# Complex vector number VECTOR (from 0) of an ac wrdata file with COUNT complex vectors.
# Returns {frequencies reals imaginaries}.
proc modelfit::read_ac {path count vector} {
    set rows [read_rows $path [expr {3*$count}]]
    set frequencies {}
    set reals {}
    set imaginaries {}
    foreach row $rows {
        lappend frequencies [lindex $row 0]
        lappend reals [lindex $row [expr {3*$vector + 1}]]
        lappend imaginaries [lindex $row [expr {3*$vector + 2}]]
    }
    list $frequencies $reals $imaginaries
}

# Points of an ac response between two frequencies.
proc modelfit::band {response low high} {
    lassign $response frequencies reals imaginaries
    set result {{} {} {}}
    foreach f $frequencies re $reals im $imaginaries {
        if {$f >= $low && $f <= $high} {
            lset result 0 end+1 $f
            lset result 1 end+1 $re
            lset result 2 end+1 $im
        }
    }
    if {[llength [lindex $result 0]] < 4} {
        error "modelfit: fewer than 4 points from $low to $high Hz"
    }
    return $result
}

# SIMPLEX SEARCH
# Nelder-Mead minimum of cost (a command taking a list of numbers) from start, with initial
# steps step. Runs a fixed number of iterations so that the result never depends on timing.
proc modelfit::simplex {cost start step {iterations 600}} {
    set n [llength $start]
    set points [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set point $start
        lset point $i [expr {[lindex $point $i] + $step}]
        lappend points $point
    }
    set values {}
    foreach point $points {
        lappend values [{*}$cost $point]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set points [lmap i $order {lindex $points $i}]
        set values [lmap i $order {lindex $values $i}]

        # centroid of all but the worst
        set centroid [lrepeat $n 0.0]
        foreach point [lrange $points 0 end-1] {
            for {set i 0} {$i < $n} {incr i} {
                lset centroid $i [expr {[lindex $centroid $i] + [lindex $point $i]/$n}]
            }
        }
        set worst [lindex $points end]
        set reflected [lmap c $centroid w $worst {expr {2.0*$c - $w}}]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worst {expr {3.0*$c - 2.0*$w}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centroid w $worst {expr {0.5*($c + $w)}}]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $points 0]
                for {set k 1} {$k <= $n} {incr k} {
                    set shrunk [lmap b $best p [lindex $points $k] {expr {0.5*($b + $p)}}]
                    lset points $k $shrunk
                    lset values $k [{*}$cost $shrunk]
                }
            }
        }
    }
    lindex $points [lindex [lsort -real -indices $values] 0]
}

# SECTIONS
# Parasitic poles far beyond the band add phase long before they take magnitude, so each
# section is fitted with an excess delay beside it: the cost is the complex error of
# section times exp(-s delay) against the response, relative to the response. The delay is
# not part of the model. The gain is the response at its lowest frequency; the search runs on
# the logarithms of the frequencies and Q, so every result is positive.
proc modelfit::complex_cost {kind gain response values} {
    variable bounds
    foreach value $values range [dict get $bounds $kind] {
        if {$value < [lindex $range 0] || $value > [lindex $range 1]} {
            return 1e300
        }
    }
    lassign $response frequencies reals imaginaries
    set section [section_from $kind $gain [lrange $values 0 end-1]]
    set delay [expr {[lindex $values end]*1e-12}]
    variable pi
    set sum 0.0
    foreach f $frequencies hr $reals hi $imaginaries {
        lassign [evaluate $section $f] mr mi
        set angle [expr {-2.0*$pi*$f*$delay}]
        set dr [expr {$mr*cos($angle) - $mi*sin($angle) - $hr}]
        set di [expr {$mr*sin($angle) + $mi*cos($angle) - $hi}]
        set sum [expr {$sum + ($dr*$dr + $di*$di)/($hr*$hr + $hi*$hi)}]
    }
    return $sum
}

# Search ranges: ln fz, ln fp, ln q and the delay in ps for a stage, ln fp and the delay for
# a pole. A stage whose poles are real has Q under 0.5; the floor of 0.3 keeps them within a
# factor of 9 of each other, so no pole lies so far out that the model's time step aliases it.
variable modelfit::bounds [dict create \
    stage [list [list [expr {log(0.3e9)}] [expr {log(100e9)}]] \
               [list [expr {log(0.3e9)}] [expr {log(30e9)}]] \
               [list [expr {log(0.3)}] [expr {log(3.0)}]] {-50 100}] \
    pole [list [list [expr {log(0.3e9)}] [expr {log(100e9)}]] {-50 100}] \
    integrator [list [list [expr {log(0.1)}] [expr {log(100e3)}]] {-50 100}]]

proc modelfit::section_from {kind gain logs} {
    if {$kind eq "stage"} {
        lassign $logs fz fp q
        dict create gain $gain fz_hz [expr {exp($fz)}] fp_hz [expr {exp($fp)}] q [expr {exp($q)}]
    } else {
        dict create gain $gain fp_hz [expr {exp([lindex $logs 0])}]
    }
}

# Frequency where the response first falls 3 dB under its gain, or the last frequency.
proc modelfit::corner {response} {
    lassign $response frequencies reals imaginaries
    set floor [expr {hypot([lindex $reals 0], [lindex $imaginaries 0])/sqrt(2.0)}]
    foreach f $frequencies hr $reals hi $imaginaries {
        if {hypot($hr, $hi) < $floor} {
            return $f
        }
    }
    lindex $frequencies end
}

# gain (1 + s/wz)/(1 + s/(q wp) + s^2/wp^2). Returns the section with its excess delay.
# The search starts from a few zero positions and Q values and keeps the best, because a
# zero can settle beside a pole as a doublet, a local minimum that fits worse.
proc modelfit::stage {response} {
    set gain [expr {hypot([lindex $response 1 0], [lindex $response 2 0])}]
    set cost [list modelfit::complex_cost stage $gain $response]
    set pole [expr {log(1.5*[corner $response])}]
    set best {}
    foreach zero {1.0 3.0} {
        foreach q {0.4 0.8} {
            set start [list [expr {$pole + log($zero)}] $pole [expr {log($q)}] 0.0]
            set values [simplex $cost $start 0.5 800]
            set value [{*}$cost $values]
            if {$best eq "" || $value < $best_value} {
                set best $values
                set best_value $value
            }
        }
    }
    set values $best
    dict set section_values delay_ps [lindex $values end]
    dict merge [section_from stage $gain [lrange $values 0 end-1]] $section_values
}

# gain/(1 + s/wp), searched within the bounds of kind. Returns the section with its excess
# delay.
proc modelfit::pole {response {kind pole}} {
    set gain [expr {hypot([lindex $response 1 0], [lindex $response 2 0])}]
    set values [simplex [list modelfit::complex_cost $kind $gain $response] \
                    [list [expr {log([corner $response])}] 0.0] 0.5 400]
    dict set section_values delay_ps [lindex $values end]
    dict merge [section_from pole $gain [lrange $values 0 end-1]] $section_values
}

# gain/(1 + s/wi) of the offset integrator, whose pole lies near a hundred hertz.
proc modelfit::integrator {response} {
    dict remove [pole $response integrator] delay_ps
}

# Complex value of a stage or pole dict at frequency f, as {real imaginary}.
proc modelfit::evaluate {section f} {
    set gain [dict get $section gain]
    if {[dict exists $section fz_hz]} {
        set nr 1.0
        set ni [expr {$f/[dict get $section fz_hz]}]
        set x [expr {$f/[dict get $section fp_hz]}]
        set dr [expr {1.0 - $x*$x}]
        set di [expr {$x/[dict get $section q]}]
    } else {
        set nr 1.0
        set ni 0.0
        set dr 1.0
        set di [expr {$f/[dict get $section fp_hz]}]
    }
    set d2 [expr {$dr*$dr + $di*$di}]
    list [expr {$gain*($nr*$dr + $ni*$di)/$d2}] [expr {$gain*($ni*$dr - $nr*$di)/$d2}]
}

# Largest magnitude error of a fitted section against its response, as a share of the
# response's magnitude.
proc modelfit::worst_error {section response} {
    lassign $response frequencies reals imaginaries
    set worst 0.0
    foreach f $frequencies hr $reals hi $imaginaries {
        lassign [evaluate $section $f] mr mi
        set error [expr {abs(hypot($mr, $mi) - hypot($hr, $hi))/hypot($hr, $hi)}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# FORWARD-PATH COMPRESSION
# Odd part of a DC transfer curve sampled on a grid symmetric about zero input: returns
# {inputs outputs} for the positive inputs, with the small-signal slope first.
proc modelfit::odd_part {rows} {
    set count [llength $rows]
    if {$count % 2 == 0} {
        error "modelfit: the DC sweep needs an odd number of points about zero"
    }
    set middle [expr {$count/2}]
    if {abs([lindex $rows $middle 0]) > 1e-12} {
        error "modelfit: the DC sweep is not centred on zero input"
    }
    set inputs {}
    set outputs {}
    for {set k 1} {$k <= $middle} {incr k} {
        set up [lindex $rows [expr {$middle + $k}]]
        set down [lindex $rows [expr {$middle - $k}]]
        if {abs([lindex $up 0] + [lindex $down 0]) > 1e-9} {
            error "modelfit: the DC sweep is not symmetric about zero"
        }
        lappend inputs [lindex $up 0]
        lappend outputs [expr {([lindex $up 1] - [lindex $down 1])/2.0}]
    }
    set slope [expr {[lindex $outputs 0]/[lindex $inputs 0]}]
    list $slope $inputs $outputs
}

# Input-referred limit L of out = slope L tanh(in/L), by golden-section search over the points
# whose output stays under ceiling.
proc modelfit::tanh_limit {slope inputs outputs ceiling} {
    set points {}
    foreach x $inputs y $outputs {
        if {abs($y) <= $ceiling} {
            lappend points $x $y
        }
    }
    if {[llength $points] < 6} {
        error "modelfit: fewer than 3 points under $ceiling V for the tanh fit"
    }
    set cost {{slope points limit} {
        set sum 0.0
        foreach {x y} $points {
            set sum [expr {$sum + ($y - $slope*$limit*tanh($x/$limit))**2}]
        }
        return $sum
    }}
    set low [expr {[lindex $inputs 0]/4.0}]
    set high [expr {100.0*[lindex $inputs end]}]
    set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
    for {set k 0} {$k < 200} {incr k} {
        set a [expr {$high - $ratio*($high - $low)}]
        set b [expr {$low + $ratio*($high - $low)}]
        if {[apply $cost $slope $points $a] < [apply $cost $slope $points $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    expr {($low + $high)/2.0}
}

# Fundamental of out(a sin t) over slope a, from the odd curve by linear interpolation.
proc modelfit::fundamental_ratio {slope inputs outputs amplitude {steps 256}} {
    variable pi
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set theta [expr {2.0*$pi*($k + 0.5)/$steps}]
        set x [expr {$amplitude*sin($theta)}]
        set y [interpolate_odd $slope $inputs $outputs $x]
        set sum [expr {$sum + $y*sin($theta)}]
    }
    expr {2.0*$sum/$steps/($slope*$amplitude)}
}

proc modelfit::interpolate_odd {slope inputs outputs x} {
    set sign [expr {$x < 0 ? -1.0 : 1.0}]
    set x [expr {abs($x)}]
    if {$x <= [lindex $inputs 0]} {
        return [expr {$sign*$slope*$x}]
    }
    if {$x > [lindex $inputs end]} {
        error "modelfit: amplitude $x V lies beyond the DC sweep"
    }
    set previous_x [lindex $inputs 0]
    set previous_y [lindex $outputs 0]
    foreach xi [lrange $inputs 1 end] yi [lrange $outputs 1 end] {
        if {$x <= $xi} {
            return [expr {$sign*($previous_y + ($yi - $previous_y)*($x - $previous_x)/($xi - $previous_x))}]
        }
        set previous_x $xi
        set previous_y $yi
    }
}

# Input amplitude at which the quasi-static fundamental falls 1 dB, by bisection.
proc modelfit::compression_point {slope inputs outputs} {
    set target [expr {10.0**(-1.0/20.0)}]
    set low [lindex $inputs 0]
    set high [lindex $inputs end]
    if {[fundamental_ratio $slope $inputs $outputs $high] > $target} {
        error "modelfit: no 1 dB compression within the DC sweep"
    }
    for {set k 0} {$k < 50} {incr k} {
        set middle [expr {($low + $high)/2.0}]
        if {[fundamental_ratio $slope $inputs $outputs $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high)/2.0}
}

# RESPONSES
# -3 dB frequency of a complex response against its first point, interpolated in dB against
# log frequency.
proc modelfit::corner_3db {response} {
    lassign $response frequencies reals imaginaries
    set floor [expr {20.0*log10(hypot([lindex $reals 0], [lindex $imaginaries 0])) - 3.0}]
    set previous {}
    foreach f $frequencies re $reals im $imaginaries {
        set db [expr {20.0*log10(hypot($re, $im))}]
        if {$db < $floor && $previous ne ""} {
            lassign $previous f0 db0
            return [expr {exp(log($f0) + (log($f) - log($f0))*($floor - $db0)/($db - $db0))}]
        }
        set previous [list $f $db]
    }
    error "modelfit: the response never falls 3 dB"
}

# Product of complex responses sampled at the same frequencies.
proc modelfit::product {responses} {
    lassign [lindex $responses 0] frequencies reals imaginaries
    foreach response [lrange $responses 1 end] {
        lassign $response other other_reals other_imaginaries
        if {$other ne $frequencies} {
            error "modelfit: responses differ in their frequencies"
        }
        set reals_out {}
        set imaginaries_out {}
        foreach a $reals b $imaginaries c $other_reals d $other_imaginaries {
            lappend reals_out [expr {$a*$c - $b*$d}]
            lappend imaginaries_out [expr {$a*$d + $b*$c}]
        }
        set reals $reals_out
        set imaginaries $imaginaries_out
    }
    list $frequencies $reals $imaginaries
}

# RUN LOGS
# Every "name = value" line of a run's log as a dict, the last value of a name kept
proc modelfit::log_figures {text} {
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# Power-down level and wake-up time of the model from the wake bench's figures, vout_pd_v in
# volts and wake_us in microseconds. Returns vpd_v and wake_s.
proc modelfit::wake {figures} {
    foreach name {vout_pd_v wake_us} {
        if {![dict exists $figures $name]} {
            error "modelfit: the wake bench printed no $name"
        }
        if {![wave::finite [dict get $figures $name]]} {
            error "modelfit: the wake bench's $name is not a number: \"[dict get $figures $name]\""
        }
    }
    set wake_us [dict get $figures wake_us]
    if {$wake_us < 0} {
        error "modelfit: the wake bench's wake_us = $wake_us, must be at least zero"
    }
    dict create vpd_v [expr {double([dict get $figures vout_pd_v])}] wake_s [expr {$wake_us*1e-6}]
}

# PARAMETER FILE
# The model's parameters from its fitted sections and the wake bench, in the order of the
# parameter file.
proc modelfit::parameters {stage1 stage2 buffer limit aux_gain integrator_gain integrator_hz common_mode wake} {
    dict create \
        vos_v 0.0 \
        a1 [dict get $stage1 gain] fz1_hz [dict get $stage1 fz_hz] \
        fp1_hz [dict get $stage1 fp_hz] q1 [dict get $stage1 q] \
        a2 [dict get $stage2 gain] fz2_hz [dict get $stage2 fz_hz] \
        fp2_hz [dict get $stage2 fp_hz] q2 [dict get $stage2 q] \
        lim_v $limit \
        ab [dict get $buffer gain] fb_hz [dict get $buffer fp_hz] \
        ga $aux_gain ai $integrator_gain fi_hz $integrator_hz \
        vcm_out_v $common_mode \
        vpd_v [dict get $wake vpd_v] wake_s [dict get $wake wake_s]
}

# The setting names the corner and the gain mode in the file's first line.
proc modelfit::write_parameters {path setting parameters} {
    set names {vos_v a1 fz1_hz fp1_hz q1 a2 fz2_hz fp2_hz q2 lim_v ab fb_hz ga ai fi_hz vcm_out_v vpd_v
               wake_s}
    set out [open $path w]
    puts $out "# Oveline model parameters at $setting. Generated by model/fit.tcl from block runs and the wake bench; do not edit."
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $out
            error "modelfit: no value for $name"
        }
        puts $out [format "%-10s %.6g" $name [dict get $parameters $name]]
    }
    close $out
}
