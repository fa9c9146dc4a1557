package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure response.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] oveline_model_[pid]]
file mkdir $scratch
set used {}

# Exit status and merged output. A missing tool raises an error, so its tests fail.
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run [lindex $args 0]: $output"
        }
        set status [lindex $code 2]
    }
    list $status $output
}

# Compiled bench (oveline_check or oveline_tones) at a step, built once for each simulator.
# Returns the command that runs it.
proc image {top {step 1.0} {simulator icarus}} {
    global images scratch root
    set key $top,$step,$simulator
    if {![info exists images($key)]} {
        set sources [list [file join $root model oveline.sv] [file join $root model $top.sv]]
        switch $simulator {
            icarus {
                set path [file join $scratch $top-$step.vvp]
                lassign [run iverilog -g2012 -P $top.STEP_PS=$step -o $path {*}$sources] status output
                set command [list vvp -n $path]
            }
            verilator {
                set folder [file join $scratch $top-$step-verilator]
                set path [file join $folder $top]
                lassign [run verilator --binary --timing --quiet -j 2 --top-module $top \
                             -GSTEP_PS=$step -Mdir $folder -o $top {*}$sources] status output
                set command [list $path +verilator+quiet]
            }
            default {
                error "no simulator $simulator"
            }
        }
        if {$status != 0 || ![file exists $path]} {
            error "$simulator failed on $top: $output"
        }
        set images($key) [list $command $output]
    }
    lindex $images($key) 0
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

proc case {name} {
    lappend ::used $name
    file join $::cases $name
}

# Parameter sets by case name, high and low, where an empty name gives no file
proc sets {high low} {
    set arguments {}
    if {$high ne ""} {
        lappend arguments +oveline_params=[case model_$high.par]
    }
    if {$low ne ""} {
        lappend arguments +oveline_params_low=[case model_$low.par]
    }
    return $arguments
}

proc check {simulator parameters expectations {step 1.0} {low ""} args} {
    run {*}[image oveline_check $step $simulator] {*}[sets $parameters $low] \
        +oveline_expect=[case model_$expectations.expect] {*}$args
}

proc tones {parameters list {step 1.0} {low ""} args} {
    run {*}[image oveline_tones $step] {*}[sets $parameters $low] +tones=$list {*}$args
}

# Status of each check, the final verdict and whether the exit status agrees with it
proc verdict {result} {
    lassign $result status output
    set checks {}
    foreach line [split $output \n] {
        if {[regexp {^check (\S+) (PASS|FAIL) (\S+) (\S+)$} $line -> name outcome measured expected]} {
            if {![string is double -strict $measured] || ![string is double -strict $expected]} {
                error "unparsed check line: $line"
            }
            lappend checks $name $outcome
        }
    }
    if {![regexp -line {^oveline_check: (PASS|FAIL)$} $output -> final]} {
        error "no verdict in: $output"
    }
    set agrees [expr {($final eq "PASS") == ($status == 0)}]
    list $checks $final $agrees
}

proc measured {output name} {
    if {![regexp -line "^check $name \\S+ (\\S+) \\S+$" $output -> value]} {
        error "no check $name in: $output"
    }
    return $value
}

# SMALL-SIGNAL REFERENCE
# Magnitude of the chain a1 H1 a2 H2 ab Hb from the parameter file. The offset loop is left
# out, because from 100 MHz up it moves the magnitude by less than 1e-4.
proc parameters {name} {
    set channel [open [file join $::cases model_$name.par] r]
    set values {}
    foreach line [split [read $channel] \n] {
        set line [lindex [split $line #] 0]
        if {[llength $line] == 2} {
            dict set values {*}$line
        }
    }
    close $channel
    return $values
}

proc section {f fz fp q} {
    set x [expr {$f/$fp}]
    expr {hypot(1.0, $f/$fz)/hypot(1.0 - $x*$x, $x/$q)}
}

proc linear_gain {p f} {
    dict with p {
        expr {$a1*$a2*$ab*[section $f $fz1_hz $fp1_hz $q1]*[section $f $fz2_hz $fp2_hz $q2]
              /hypot(1.0, $f/$fb_hz)}
    }
}

# Fundamental out of the chain for a sine of amplitude in: H1 ahead of the tanh, H2 and
# the buffer behind it, the tanh's fundamental by its Fourier integral over 400 points
proc large_gain {p f amplitude} {
    dict with p {
        set peak [expr {$a1*[section $f $fz1_hz $fp1_hz $q1]*$amplitude}]
        set sum 0.0
        for {set k 0} {$k < 400} {incr k} {
            set phase [expr {2.0*acos(-1.0)*($k + 0.5)/400}]
            set sum [expr {$sum + $lim_v*tanh($a2*$peak*sin($phase)/$lim_v)*sin($phase)}]
        }
        expr {$ab*[section $f $fz2_hz $fp2_hz $q2]/hypot(1.0, $f/$fb_hz)*2.0*$sum/400/$amplitude}
    }
}

proc tone_lines {output} {
    set lines [split [string trim $output] \n]
    foreach line $lines {
        if {![regexp {^tone \S+ \S+ \S+$} $line]} {
            error "not a tone line: $line"
        }
    }
    return $lines
}

# TOOLS
test tools-1.1 {iverilog and vvp are Icarus Verilog 13} {
    list [regexp {^Icarus Verilog version 13\.} [lindex [run iverilog -V] 1]] \
        [regexp {^Icarus Verilog runtime version 13\.} [lindex [run vvp -V] 1]]
} {1 1}
test tools-1.2 {verilator is Verilator 5} {
    regexp {^Verilator 5\.} [lindex [run verilator --version] 1]
} 1
test tools-1.3 {model and benches compile without a message} {
    image oveline_check
    image oveline_tones
    image oveline_check 1.0 verilator
    list $images(oveline_check,1.0,icarus) $images(oveline_tones,1.0,icarus) \
        [lindex $images(oveline_check,1.0,verilator) 1]
} [list [list [list vvp -n [file join $scratch oveline_check-1.0.vvp]] {}] \
       [list [list vvp -n [file join $scratch oveline_tones-1.0.vvp]] {}] {}]

# The self-checking bench runs in both simulators with the same answers.
foreach simulator {icarus verilator} {

    # CHECKS THAT PASS
    test check-1.1-$simulator {typical: mid-band gain and compression at 50 mV} {
        verdict [check $simulator typical typical]
    } {{gain PASS compression PASS finite PASS} PASS 1}
    test check-1.2-$simulator {typical: 1 V in reaches ab lim_v} {
        verdict [check $simulator typical limit]
    } {{compression PASS finite PASS} PASS 1}
    test check-1.3-$simulator {settled offset through a fast loop} {
        verdict [check $simulator offset offset]
    } {{offset PASS finite PASS} PASS 1}
    test check-1.4-$simulator {1% settling of the buffer pole alone} {
        verdict [check $simulator step_buffer step_buffer]
    } {{settle PASS finite PASS} PASS 1}
    test check-1.5-$simulator {overshoot of stage 1's pole pair, q1 = 2} {
        verdict [check $simulator step_stage1 step_stage1]
    } {{overshoot PASS finite PASS} PASS 1}
    test check-1.6-$simulator {falling step: same overshoot of stage 1's pole pair} {
        verdict [check $simulator step_stage1 step_stage1_falling]
    } {{overshoot PASS finite PASS} PASS 1}
    test check-1.7-$simulator {1% settling and overshoot of stage 2's ringing pole pair, q2 = 1} {
        verdict [check $simulator step_stage2 step_stage2]
    } {{settle PASS overshoot PASS finite PASS} PASS 1}
    test check-1.8-$simulator {tabs and CRLF line ends in the parameter file} {
        verdict [check $simulator crlf run]
    } {{finite PASS} PASS 1}
    test check-1.9-$simulator {steps of 0.5 and 2 ps keep the step answers} {
        set result {}
        foreach step {0.5 2.0} {
            foreach name {step_buffer step_stage1 step_stage2 offset} {
                lappend result [lindex [verdict [check $simulator $name $name $step]] 1]
            }
        }
        set result
    } {PASS PASS PASS PASS PASS PASS PASS PASS}
    test check-1.10-$simulator {positive loop feedback is warned of} {
        lassign [check $simulator positive_loop run] status output
        list $status [regexp {ga\*ai > 0 makes the offset loop positive feedback} $output]
    } {0 1}
    test check-1.11-$simulator {gsel toggle: the low set's gain after the fall, the high set's after the rise} {
        set result [check $simulator typical toggle 1.0 typical_low]
        list {*}[verdict $result] [expr {[measured [lindex $result 1] toggle_jump] > 0.0}]
    } {{toggle_low PASS toggle_high PASS toggle_jump PASS finite PASS} PASS 1 1}
    test check-1.12-$simulator {gsel low from the start runs on the low set alone} {
        verdict [check $simulator "" typical 1.0 typical +gsel=0]
    } {{gain PASS compression PASS finite PASS} PASS 1}
    test check-1.13-$simulator {power-down: vpd_v on both sides through pd and wake_s, then the settled offset on the held correction} {
        verdict [check $simulator offset power_down]
    } {{offset PASS pd_level PASS wake_hold PASS wake_time PASS wake_offset PASS finite PASS} PASS 1}
    test check-1.14-$simulator {power-down: a wake-up of zero returns at the first grid point that sees pd low, a negative level is taken} {
        verdict [check $simulator wake_zero wake_zero]
    } {{pd_level PASS wake_hold PASS wake_time PASS wake_offset PASS finite PASS} PASS 1}
    test check-1.15-$simulator {steps of 0.5 and 2 ps keep the power-down answers} {
        set result {}
        foreach step {0.5 2.0} {
            lappend result [lindex [verdict [check $simulator offset power_down $step]] 1] \
                [lindex [verdict [check $simulator wake_zero wake_zero $step]] 1]
        }
        set result
    } {PASS PASS PASS PASS}

    # CHECKS THAT MUST FAIL
    test check-2.1-$simulator {twice the gain expected} {
        verdict [check $simulator typical gain_wrong]
    } {{gain FAIL compression PASS finite PASS} FAIL 1}
    test check-2.2-$simulator {no compression expected} {
        verdict [check $simulator typical compression_wrong]
    } {{gain PASS compression FAIL finite PASS} FAIL 1}
    test check-2.3-$simulator {offset of the wrong sign expected} {
        verdict [check $simulator offset offset_wrong]
    } {{offset FAIL finite PASS} FAIL 1}
    test check-2.4-$simulator {settling of a pole at half fb_hz expected} {
        verdict [check $simulator step_buffer step_buffer_wrong]
    } {{settle FAIL finite PASS} FAIL 1}
    test check-2.5-$simulator {stage 2's overshoot expected of stage 1} {
        verdict [check $simulator step_stage1 step_stage1_wrong]
    } {{overshoot FAIL finite PASS} FAIL 1}
    test check-2.6-$simulator {NaN input at 1 ns: every output from there on is flagged} {
        set result [check $simulator typical nan_input]
        list {*}[verdict $result] [measured [lindex $result 1] finite]
    } {{finite FAIL} FAIL 1 1001}
    test check-2.7-$simulator {infinite input at 1 ns is flagged} {
        set result [check $simulator typical inf_input]
        list {*}[verdict $result] [expr {[measured [lindex $result 1] finite] > 0}]
    } {{finite FAIL} FAIL 1 1}
    test check-2.8-$simulator {gsel toggle: the high set's gain expected after the fall} {
        verdict [check $simulator typical toggle_wrong 1.0 typical_low]
    } {{toggle_low FAIL toggle_high PASS toggle_jump PASS finite PASS} FAIL 1}
    test check-2.9-$simulator {gsel toggle: a low set equal to the high set gives no gain step} {
        verdict [check $simulator typical toggle 1.0 typical]
    } {{toggle_low FAIL toggle_high PASS toggle_jump PASS finite PASS} FAIL 1}
    test check-2.10-$simulator {power-down: the wake-up expected at half wake_s} {
        verdict [check $simulator offset power_down_wrong]
    } {{offset PASS pd_level PASS wake_hold PASS wake_time FAIL wake_offset FAIL finite PASS} FAIL 1}
    test check-2.11-$simulator {power-down: the common mode expected in power-down, as if pd did nothing} {
        verdict [check $simulator offset power_down_level_wrong]
    } {{offset PASS pd_level FAIL wake_hold FAIL wake_time FAIL wake_offset PASS finite PASS} FAIL 1}

    # PARAMETER FILE ERRORS
    foreach {number name message} {
        1  garbled       {model_garbled.par:6: value of fp1_hz is not a number: "3.6e9GHz"}
        2  missing       {model_missing.par:19: end of file without q2}
        3  unknown       {model_unknown.par:12: unknown name q3}
        4  repeated      {model_repeated.par:9: a1 repeated, first given on line 4}
        5  extra_word    {model_extra_word.par:13: expected a name and a value, found 3 words}
        6  overflow      {model_overflow.par:14: value of fb_hz is not a finite number: "9e999"}
        7  negative      {model_negative.par:17: fi_hz = -400, must be above zero}
        8  nan           {model_nan.par:7: value of q1 is not a number: "nan"}
        9  missing_wake  {model_missing_wake.par:19: end of file without wake_s}
        10 missing_vpd   {model_missing_vpd.par:19: end of file without vpd_v}
        11 negative_wake {model_negative_wake.par:20: wake_s = -1e-09, must be at least zero}
    } {
        test parameters-1.$number-$simulator "$name parameter file stops the model" {
            lassign [check $simulator $name step_buffer] status output
            list $status [string match "*oveline: *$message*" $output] [regexp -line {^check } $output]
        } {1 1 0}
    }
    test parameters-2.1-$simulator {missing parameter file} {
        lassign [run {*}[image oveline_check 1.0 $simulator] \
                     +oveline_params=[file join $cases model_no_such.par] \
                     +oveline_expect=[case model_step_buffer.expect]] status output
        list $status [string match "*oveline: cannot open parameter file *model_no_such.par*" $output]
    } {1 1}
    test parameters-2.2-$simulator {no parameter file named} {
        lassign [run {*}[image oveline_check 1.0 $simulator] \
                     +oveline_expect=[case model_step_buffer.expect]] status output
        list $status [string match "*oveline: no parameter file, give +oveline_params=PATH*" $output]
    } {1 1}
    test parameters-3.1-$simulator {gsel falls with no low-gain parameter file} {
        lassign [check $simulator typical toggle] status output
        list $status [regexp -line {^check } $output] [string match \
            "*oveline: gsel is 0 at * ps and no low-gain parameter file was given, give +oveline_params_low=PATH*" \
            $output]
    } {1 0 1}
    test parameters-3.2-$simulator {gsel low from the start with the high set alone} {
        lassign [check $simulator typical typical 1.0 "" +gsel=0] status output
        list $status [string match "*oveline: gsel is 0 at 1 ps and no low-gain parameter file*" $output]
    } {1 1}
    test parameters-3.3-$simulator {a garbled low-gain parameter file stops the model} {
        lassign [check $simulator typical toggle 1.0 garbled] status output
        list $status [regexp -line {^check } $output] \
            [string match {*oveline: *model_garbled.par:6: value of fp1_hz is not a number*} $output]
    } {1 0 1}
    test parameters-3.4-$simulator {gsel given as neither 0 nor 1} {
        lassign [check $simulator typical typical 1.0 typical_low +gsel=high] status output
        list $status [string match {*oveline_check: gsel = "high", must be 0 or 1*} $output]
    } {1 1}

    # EXPECTATION FILE ERRORS
    foreach {number name message} {
        1  garbled       {model_garbled.expect:1: expected a name and a value, found 3 words}
        2  incomplete    {model_incomplete.expect:3: end of file without gain_tolerance_db}
        3  unknown       {model_unknown.expect:1: unknown name gain_frequency_hz}
        4  empty         {model_empty.expect: no check and no run_ns}
        5  negative_wake {model_negative_wake.expect: expect_wake_ps must not be below zero}
    } {
        test expectations-1.$number-$simulator "$name expectation file stops the bench" {
            lassign [check $simulator typical $name] status output
            list $status [string match "*oveline_check: *$message*" $output]
        } {1 1}
    }
    test expectations-2.1-$simulator {missing expectation file} {
        lassign [run {*}[image oveline_check 1.0 $simulator] +oveline_params=[case model_typical.par] \
                     +oveline_expect=[file join $cases model_no_such.expect]] status output
        list $status [string match "*oveline_check: cannot open expectation file*" $output]
    } {1 1}
}

# UNKNOWN GAIN MODE AND POWER-DOWN
# Verilator has two states only, so an unknown gsel or pd is seen in Icarus alone.
test gsel-1.1 {gsel unknown at 1 ns stops the model} {
    lassign [check icarus typical unknown_gsel 1.0 typical_low] status output
    list $status [string match {*oveline: gsel is x at 1000 ps*} $output]
} {1 1}
test pd-1.1 {pd unknown at 1 ns stops the model} {
    lassign [check icarus typical unknown_pd] status output
    list $status [regexp -line {^check } $output] [string match {*oveline: pd is x at 1000 ps*} $output]
} {1 0 1}
test pd-1.2 {pd floating at 1 ns stops the model} {
    lassign [check icarus typical floating_pd] status output
    list $status [regexp -line {^check } $output] [string match {*oveline: pd is z at 1000 ps*} $output]
} {1 0 1}

# TONE BENCH
test tones-1.1 {small-signal gain at 0.1 to 5 GHz within 0.1% of the chain's magnitude} {
    lassign [tones typical [case model_tones_points.txt]] status output
    set p [parameters typical]
    set result [list $status]
    foreach line [tone_lines $output] {
        lassign $line word f amplitude gain
        lappend result [format %g $f] [near $gain [linear_gain $p $f] 1e-3]
    }
    set result
} {0 1e+08 1 1e+09 1 2e+09 1 3e+09 1 5e+09 1}
test tones-1.2 {gain at 0.05 to 0.2 V within 0.1% of the tanh's fundamental} {
    lassign [tones typical [case model_tones_amplitudes.txt]] status output
    set p [parameters typical]
    set result [list $status]
    foreach line [tone_lines $output] {
        lassign $line word f amplitude gain
        lappend result [format %g $amplitude] [near $gain [large_gain $p $f $amplitude] 1e-3]
    }
    set result
} {0 0.001 1 0.05 1 0.1 1 0.2 1}
test tones-1.3 {measured -3 dB frequency within 0.5% of the chain's own} {
    set path [file join $scratch corner.txt]
    set channel [open $path w]
    puts $channel "100e6 1e-3"
    for {set k 0} {$k <= 24} {incr k} {
        puts $channel "[expr {6e9*(9.5/6.0)**($k/24.0)}] 1e-3"
    }
    close $channel
    lassign [tones typical $path] status output
    set output_path [file join $scratch corner_out.txt]
    set channel [open $output_path w]
    puts -nonewline $channel $output
    close $channel

    # Search above the peak near 3 GHz
    set p [parameters typical]
    set target [expr {[linear_gain $p 100e6]*10**(-3/20.0)}]
    set low 6e9
    set high 9.5e9
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($low*$high)}]
        if {[linear_gain $p $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set measured [response::bandwidth [response::read $output_path]]
    list $status [format %.3g $low] [near $measured $low 0.005]
} {0 7.86e+09 1}
test tones-1.4 {gsel low: small-signal gain at 0.1 to 5 GHz within 0.1% of the low set's chain} {
    lassign [tones "" [case model_tones_points.txt] 1.0 typical_low +gsel=0] status output
    set p [parameters typical_low]
    set result [list $status]
    foreach line [tone_lines $output] {
        lassign $line word f amplitude gain
        lappend result [format %g $f] [near $gain [linear_gain $p $f] 1e-3]
    }
    set result
} {0 1e+08 1 1e+09 1 2e+09 1 3e+09 1 5e+09 1}
test tones-2.1 {garbled tone list} {
    lassign [tones typical [case model_tones_garbled.txt]] status output
    set message {model_tones_garbled.txt:3: expected a frequency and an amplitude, found 3 words}
    list $status [string match "*$message*" $output] [regexp -line {^tone } $output]
} {1 1 0}
test tones-2.2 {zero amplitude} {
    lassign [tones typical [case model_tones_zero.txt]] status output
    set message {model_tones_zero.txt:2: amplitude is not a positive number: "0"}
    list $status [string match "*$message*" $output]
} {1 1}
test tones-2.3 {empty tone list} {
    lassign [tones typical [case response_empty.txt]] status output
    list $status [string match {*response_empty.txt: no tones*} $output]
} {1 1}
test tones-2.4 {missing tone list} {
    lassign [tones typical [file join $cases model_no_such.txt]] status output
    list $status [string match {*cannot open tone list*model_no_such.txt*} $output]
} {1 1}
test tones-2.5 {no tone list named} {
    lassign [run {*}[image oveline_tones] +oveline_params=[case model_typical.par]] status output
    list $status [string match {*no tone list, give +tones=PATH*} $output]
} {1 1}

# Every model case file is run by a test above.
test cases-1.1 {no model case is left unused} {
    set unused {}
    foreach path [lsort [glob -directory $cases model_*]] {
        if {[file tail $path] ni $used} {
            lappend unused [file tail $path]
        }
    }
    set unused
} {}

file delete -force $scratch
cleanupTests
