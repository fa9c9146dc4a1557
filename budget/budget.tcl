# Shunt-peaking relations after "A Technique for Band Widening: Inductive Peaking", section 3.8.4,
# and "Shunt-Peaked Amplifier", lecture 24 notes: Z(s) = R (1 + s L/R) / (1 + s R C + s^2 L C),
# with m = R^2 C / L.

namespace eval budget {
    variable pi [expr {acos(-1.0)}]
    variable global_keys {stage_db buffer_db buffer_ghz buffer_hd3_dbc coil_nh hpf_khz
                          swing_mvppd ota_sigma_mv ota_mean_mv}
    variable corner_keys {scale rl_ohm c_ff v_r}
}

# COMPLEX ARITHMETIC
proc budget::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc budget::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc budget::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# SINGLE STAGE, NORMALISED TO 1/(R C)
proc budget::shape {m u} {
    set m [expr {double($m)}]
    if {!($m > 0)} {
        error "budget: m must be positive, got $m"
    }
    cdiv [list 1.0 [expr {$u/$m}]] [list [expr {1.0 - $u*$u/$m}] $u]
}

# First x above start where {*}magnitude x falls below target: a scan in 2% steps, then
# bisection on a log scale. Fails with "no -3 dB point below <limit>" when nothing falls
# below target up to stop.
proc budget::first_below {magnitude target start stop limit} {
    set low $start
    set high 0.0
    for {set x [expr {$start*1.02}]} {$x < $stop} {set x [expr {$x*1.02}]} {
        if {[{*}$magnitude $x] < $target} {
            set high $x
            break
        }
        set low $x
    }
    if {$high == 0.0} {
        error "budget: no -3 dB point below $limit"
    }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {sqrt($low*$high)}]
        if {[{*}$magnitude $mid] < $target} {
            set high $mid
        } else {
            set low $mid
        }
    }
    expr {sqrt($low*$high)}
}

proc budget::shape_gain {m u} {
    cabs [shape $m $u]
}

# Bandwidth extension over 1/(2 pi R C). m = Inf gives the plain RC load.
proc budget::extension {m} {
    first_below [list budget::shape_gain $m] [expr {sqrt(0.5)}] 0.01 100.0 \
        "100 x 1/(R C) for m = $m"
}

# CHAINS
# A chain is a list of parts: {shunt R C L}, {pole F} or {highpass F}, in ohm, F, H and Hz.
proc budget::response {chain f} {
    variable pi
    set w [expr {2.0*$pi*$f}]
    set h {1.0 0.0}
    foreach part $chain {
        switch -- [lindex $part 0] {
            shunt {
                lassign $part - r c l
                set factor [cdiv [list 1.0 [expr {$w*$l/$r}]] \
                                 [list [expr {1.0 - $w*$w*$l*$c}] [expr {$w*$r*$c}]]]
            }
            pole {
                set factor [cdiv {1.0 0.0} [list 1.0 [expr {$f/[lindex $part 1]}]]]
            }
            highpass {
                set ratio [expr {$f/[lindex $part 1]}]
                set factor [cdiv [list 0.0 $ratio] [list 1.0 $ratio]]
            }
            default {
                error "budget: unknown chain part \"$part\""
            }
        }
        set h [cmul $h $factor]
    }
    return $h
}

# Group delay by the phase derivative, central difference.
proc budget::delay {chain f} {
    variable pi
    set df [expr {$f*1e-5}]
    set ratio [cdiv [response $chain [expr {$f + $df}]] [response $chain [expr {$f - $df}]]]
    lassign $ratio re im
    expr {-atan2($im, $re)/(2.0*$pi*2.0*$df)}
}

proc budget::chain_gain {chain f} {
    cabs [response $chain $f]
}

# -3 dB frequency against the gain at f_ref, first crossing going up.
proc budget::bandwidth {chain {f_ref 1e7}} {
    set target [expr {sqrt(0.5)*[chain_gain $chain $f_ref]}]
    first_below [list budget::chain_gain $chain] $target $f_ref 1e12 "1 THz"
}

# Signed extreme of delay(f) - delay(f_low) over a log sweep, as a share of delay(f_low).
# Returns {share frequency}.
proc budget::gd_var {chain {f_low 1e8} {f_high 1e9} {points 200}} {
    set base [delay $chain $f_low]
    set worst 0.0
    set worst_f $f_low
    for {set i 1} {$i <= $points} {incr i} {
        set f [expr {$f_low*pow($f_high/$f_low, double($i)/$points)}]
        set deviation [expr {[delay $chain $f] - $base}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
            set worst_f $f
        }
    }
    list [expr {$worst/$base}] $worst_f
}

# HD3 of a square-law pair, (v_pk / V_R)^2 / 128, as an amplitude ratio.
proc budget::hd3_pair {v_pk v_r} {
    expr {pow($v_pk/$v_r, 2)/128.0}
}

proc budget::db {ratio} {
    expr {20.0*log10($ratio)}
}

# INPUT FILE
proc budget::number {value what} {
    if {![string is double -strict $value] || [catch {expr {$value*0.0 == 0.0}} finite] || !$finite} {
        error "budget: $what is not a finite number: \"$value\""
    }
    expr {double($value)}
}

proc budget::read_corners {path} {
    variable global_keys
    variable corner_keys
    if {[catch {open $path r} channel]} {
        error "budget: cannot read corners file: $channel"
    }
    set text [read $channel]
    close $channel

    set globals [dict create]
    set corners [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$line_number"
        if {![string is list $line]} {
            error "budget: $where: not a list: $line"
        }
        set key [lindex $line 0]
        if {$key eq "corner"} {
            if {[llength $line] != 3} {
                error "budget: $where: expected corner NAME {fields}"
            }
            lassign $line - name fields
            if {![string is list $fields] || [llength $fields] % 2 != 0} {
                error "budget: $where: corner $name fields are not key/value pairs"
            }
            set values [dict create]
            foreach {field value} $fields {
                if {$field ni $corner_keys} {
                    error "budget: $where: unknown corner field \"$field\""
                }
                dict set values $field [number $value "$where $field"]
            }
            foreach field $corner_keys {
                if {![dict exists $values $field]} {
                    error "budget: $where: corner $name has no $field"
                }
                if {$field ne "scale" && [dict get $values $field] <= 0} {
                    error "budget: $where: corner $name $field must be positive"
                }
            }
            dict set corners $name $values
        } elseif {$key in $global_keys} {
            if {[llength $line] != 2} {
                error "budget: $where: expected $key VALUE"
            }
            dict set globals $key [number [lindex $line 1] "$where $key"]
        } else {
            error "budget: $where: unknown key \"$key\""
        }
    }

    foreach key $global_keys {
        if {![dict exists $globals $key]} {
            error "budget: $path: missing $key"
        }
    }
    if {[dict size $corners] == 0} {
        error "budget: $path: no corner"
    }
    if {![dict exists $corners tt]} {
        error "budget: $path: no tt corner"
    }
    list $globals $corners
}

# ONE CORNER
proc budget::corner {globals values} {
    variable pi
    dict with globals {}
    dict with values {}

    set r $rl_ohm
    set c [expr {$c_ff*1e-15}]
    set l [expr {$coil_nh*1e-9}]
    set m [expr {$r*$r*$c/$l}]
    set f1 [expr {1.0/(2.0*$pi*$r*$c)}]
    set f_buffer [expr {$buffer_ghz*1e9}]
    set f_hpf [expr {$hpf_khz*1e3}]

    set stage [list shunt $r $c $l]
    set parts [dict create stage1 [list $stage] stage2 [list $stage] \
                   buffer [list [list pole $f_buffer]] loop [list [list highpass $f_hpf]]]
    set chain [concat {*}[dict values $parts]]

    # gain
    dict set result gain stage1 $stage_db
    dict set result gain stage2 $stage_db
    dict set result gain buffer $buffer_db
    dict set result gain whole [expr {2*$stage_db + $buffer_db}]

    # bandwidth
    set f_stage [expr {$f1*[extension $m]}]
    dict set result bw stage1 [expr {$f_stage*1e-9}]
    dict set result bw stage2 [expr {$f_stage*1e-9}]
    dict set result bw buffer $buffer_ghz
    dict set result bw whole [expr {[bandwidth $chain]*1e-9}]

    # group delay, split at the frequency of the whole chain's extreme
    lassign [gd_var $chain] share f_worst
    set base [delay $chain 1e8]
    foreach part {stage1 stage2 buffer loop} {
        set part_chain [dict get $parts $part]
        set d100 [delay $part_chain 1e8]
        dict set result gd_ps $part [expr {$d100*1e12}]
        dict set result gd_var $part [expr {100.0*([delay $part_chain $f_worst] - $d100)/$base}]
    }
    dict set result gd_ps whole [expr {$base*1e12}]
    dict set result gd_var whole [expr {100.0*$share}]
    dict set result gd_var_f_ghz [expr {$f_worst*1e-9}]

    # compression at the specified output swing, HD3 adding in amplitude
    set out_pk [expr {$swing_mvppd*1e-3/2.0}]
    set stage2_pk [expr {$out_pk/pow(10.0, $buffer_db/20.0)}]
    set stage1_pk [expr {$stage2_pk/pow(10.0, $stage_db/20.0)}]
    set hd3_1 [hd3_pair $stage1_pk $v_r]
    set hd3_2 [hd3_pair $stage2_pk $v_r]
    set hd3_b [expr {pow(10.0, $buffer_hd3_dbc/20.0)}]
    dict set result hd3 stage1 [db $hd3_1]
    dict set result hd3 stage2 [db $hd3_2]
    dict set result hd3 buffer $buffer_hd3_dbc
    dict set result hd3 whole [db [expr {$hd3_1 + $hd3_2 + $hd3_b}]]

    # offset at the output, mean + 3 sigma of the loop OTA
    dict set result offset loop [expr {$ota_mean_mv + 3.0*$ota_sigma_mv}]
    dict set result offset whole [expr {$ota_mean_mv + 3.0*$ota_sigma_mv}]

    dict set result m $m
    dict set result f1_ghz [expr {$f1*1e-9}]
    return $result
}

# TABLE
proc budget::table {globals corners} {
    set rows {
        gain   "gain, dB"                      %.2f
        bw     "bandwidth, GHz"                %.2f
        gd_ps  "delay at 100 MHz, ps"          %.2f
        gd_var "delay variation 0.1-1 GHz, %"  %+.2f
        hd3    "HD3, dBc"                      %.1f
        offset "offset mean + 3 sigma, mV"     %.1f
    }
    set columns {stage1 stage2 buffer loop whole}
    set lines {}
    dict for {name values} $corners {
        set result [corner $globals $values]
        lappend lines [format "corner %s: I*R scale %.2f, RL %.1f ohm, C %.1f fF, m %.2f, f1 %.2f GHz, V_R %.2f V" \
                           $name [dict get $values scale] [dict get $values rl_ohm] \
                           [dict get $values c_ff] [dict get $result m] \
                           [dict get $result f1_ghz] [dict get $values v_r]]
        lappend lines [format "%-30s %9s %9s %9s %9s %9s" "" "stage 1" "stage 2" "buffer" "loop" "whole"]
        foreach {key label form} $rows {
            set line [format "%-30s" $label]
            foreach column $columns {
                if {[dict exists $result $key $column]} {
                    append line [format " %9s" [format $form [dict get $result $key $column]]]
                } else {
                    append line [format " %9s" -]
                }
            }
            lappend lines $line
        }
        lappend lines [format "%-30s %s" "" \
                           [format "delay extreme at %.2f GHz, HD3 at %g mVppd out" \
                                [dict get $result gd_var_f_ghz] [dict get $globals swing_mvppd]]]
        lappend lines ""
    }
    join $lines \n
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$::argc > 1} {
        puts stderr "usage: tclsh budget/budget.tcl ?corners file?"
        exit 2
    }
    if {$::argc == 1} {
        set path [lindex $::argv 0]
    } else {
        set path [file join [file dirname [info script]] corners.tcl]
    }
    if {[catch {
        lassign [budget::read_corners $path] globals corners
        puts [budget::table $globals $corners]
    } message]} {
        puts stderr $message
        exit 1
    }
}
