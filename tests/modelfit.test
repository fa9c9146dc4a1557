package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure modelfit.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] oveline_modelfit_[pid]]
file mkdir $scratch

proc relative {value expected} {
    expr {abs($value - $expected)/abs($expected)}
}

# Every named value of a fitted section within share of its known value.
proc matches {section known share} {
    dict for {name value} $known {
        if {[relative [dict get $section $name] $value] > $share} {
            return 0
        }
    }
    return 1
}

# A section's response from 10 MHz, 40 points a decade, times gain scale.
proc response {section high {scale 1.0}} {
    set result {{} {} {}}
    for {set k 0} {1e7*10**($k/40.0) <= $high} {incr k} {
        set f [expr {1e7*10**($k/40.0)}]
        lassign [modelfit::evaluate $section $f] re im
        lset result 0 end+1 $f
        lset result 1 end+1 [expr {$scale*$re}]
        lset result 2 end+1 [expr {$scale*$im}]
    }
    return $result
}

# The same response as an ngspice wrdata file of one complex vector.
proc write_ac {name response} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    foreach f [lindex $response 0] re [lindex $response 1] im [lindex $response 2] {
        puts $channel [format " %.8e  %.8e  %.8e" $f $re $im]
    }
    close $channel
    return $path
}

# DC transfer rows from -span to span in steps of step, out = f(in).
proc transfer {function span step} {
    set rows {}
    set count [expr {int(round($span/$step))}]
    for {set k -$count} {$k <= $count} {incr k} {
        set x [expr {$k*$step}]
        lappend rows [list $x [apply $function $x]]
    }
    return $rows
}

set stage_a [dict create gain 2.4 fz_hz 2.9e9 fp_hz 3.2e9 q 0.75]
set stage_b [dict create gain 2.2 fz_hz 7.0e9 fp_hz 6.3e9 q 0.35]
set buffer [dict create gain 0.97 fp_hz 3.3e9]
set wake [dict create vpd_v 1.41 wake_s 3.2e-6]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SECTION FITS
test modelfit-1.1 {a peaked stage with known zero and poles is fitted back within 0.2%} -body {
    set fit [modelfit::stage [response $stage_a 4e9]]
    matches $fit $stage_a 0.002
} -result 1

test modelfit-1.2 {a stage with real poles is fitted back within 0.5%} -body {
    set fit [modelfit::stage [response $stage_b 8e9]]
    matches $fit $stage_b 0.005
} -result 1

test modelfit-1.3 {the fit of one stage does not match the other's pole pair} -body {
    set fit [modelfit::stage [response $stage_a 4e9]]
    list [matches $fit [dict create fp_hz 6.3e9 q 0.35] 0.02] \
        [matches $fit [dict create fp_hz 3.2e9 q 0.75] 0.002]
} -result {0 1}

test modelfit-1.4 {a factor of 2 in the response shows in the gain and nowhere else} -body {
    set fit [modelfit::stage [response $stage_a 4e9 2.0]]
    list [matches $fit $stage_a 0.002] [relative [dict get $fit gain] 4.8] \
        [matches $fit [dict create fz_hz 2.9e9 fp_hz 3.2e9 q 0.75] 0.002]
} -match regexp -result {^0 [0-9.e-]+ 1$}

test modelfit-1.5 {the doubled gain is within 0.2% of twice the known gain} -body {
    set fit [modelfit::stage [response $stage_a 4e9 2.0]]
    expr {[relative [dict get $fit gain] 4.8] < 0.002}
} -result 1

test modelfit-1.6 {a one-pole buffer is fitted back within 0.2%} -body {
    matches [modelfit::pole [response $buffer 5e9]] $buffer 0.002
} -result 1

test modelfit-1.7 {an excess delay beside a section is fitted as delay, not as a pole} -body {
    set delayed [response $stage_a 4e9]
    set reals {}
    set imaginaries {}
    foreach f [lindex $delayed 0] re [lindex $delayed 1] im [lindex $delayed 2] {
        set angle [expr {-2.0*3.141592653589793*$f*10e-12}]
        lappend reals [expr {$re*cos($angle) - $im*sin($angle)}]
        lappend imaginaries [expr {$re*sin($angle) + $im*cos($angle)}]
    }
    set fit [modelfit::stage [list [lindex $delayed 0] $reals $imaginaries]]
    list [matches $fit $stage_a 0.005] [expr {abs([dict get $fit delay_ps] - 10.0) < 0.1}]
} -result {1 1}

test modelfit-1.8 {the integrator's gain and 200 Hz pole are fitted back within 0.2%} -body {
    set known [dict create gain 250.0 fp_hz 200.0]
    set points {{} {} {}}
    for {set k 0} {$k <= 100} {incr k} {
        set f [expr {10**($k/20.0)}]
        lassign [modelfit::evaluate $known $f] re im
        lset points 0 end+1 $f
        lset points 1 end+1 $re
        lset points 2 end+1 $im
    }
    matches [modelfit::integrator $points] $known 0.002
} -result 1

# BANDWIDTH OF A PRODUCT
test modelfit-2.1 {the 3 dB corner of a single pole, fp sqrt(10^0.3 - 1), is found within 0.05%} -body {
    set fine {{} {} {}}
    for {set k 0} {$k <= 600} {incr k} {
        set f [expr {1e7*10**($k/200.0)}]
        lassign [modelfit::evaluate $buffer $f] re im
        lset fine 0 end+1 $f
        lset fine 1 end+1 $re
        lset fine 2 end+1 $im
    }
    expr {[relative [modelfit::corner_3db $fine] [expr {3.3e9*sqrt(10**0.3 - 1.0)}]] < 0.0005}
} -result 1

test modelfit-2.2 {the product of two sections is the product of their responses} -body {
    set product [modelfit::product [list [response $stage_a 4e9] [response $buffer 4e9]]]
    set f [lindex $product 0 40]
    lassign [modelfit::evaluate $stage_a $f] ar ai
    lassign [modelfit::evaluate $buffer $f] br bi
    list [expr {abs([lindex $product 1 40] - ($ar*$br - $ai*$bi)) < 1e-12}] \
        [expr {abs([lindex $product 2 40] - ($ar*$bi + $ai*$br)) < 1e-12}]
} -result {1 1}

test modelfit-2.3 {responses on different frequencies are refused} -body {
    modelfit::product [list [response $stage_a 4e9] [response $buffer 5e9]]
} -returnCodes error -match glob -result {*differ in their frequencies*}

test modelfit-2.4 {a response that never falls 3 dB is refused} -body {
    modelfit::corner_3db [response $buffer 1e9]
} -returnCodes error -match glob -result {*never falls 3 dB*}

# COMPRESSION
test modelfit-3.1 {the tanh limit of a tanh curve is found within 0.2%} -body {
    set rows [transfer {x {expr {5.0*0.18*tanh($x/0.18)}}} 0.25 0.0025]
    lassign [modelfit::odd_part $rows] slope inputs outputs
    expr {[relative [modelfit::tanh_limit $slope $inputs $outputs 0.6] 0.18] < 0.002}
} -result 1

test modelfit-3.2 {a tanh compresses 1 dB at 0.7127 of its input limit} -body {
    set rows [transfer {x {expr {5.0*0.18*tanh($x/0.18)}}} 0.25 0.0005]
    lassign [modelfit::odd_part $rows] slope inputs outputs
    expr {[relative [modelfit::compression_point $slope $inputs $outputs] [expr {0.7127*0.18}]] < 0.003}
} -result 1

test modelfit-3.3 {a hard clipper compresses 1 dB at 1.2595 of its clip level} -body {
    set rows [transfer {x {expr {5.0*max(-0.1, min(0.1, $x))}}} 0.25 0.0005]
    lassign [modelfit::odd_part $rows] slope inputs outputs
    expr {[relative [modelfit::compression_point $slope $inputs $outputs] 0.12595] < 0.003}
} -result 1

test modelfit-3.4 {an offset curve is taken by its odd part} -body {
    set rows [transfer {x {expr {0.05 + 5.0*0.18*tanh($x/0.18)}}} 0.25 0.0025]
    lassign [modelfit::odd_part $rows] slope inputs outputs
    expr {[relative $slope 5.0] < 0.01}
} -result 1

test modelfit-3.5 {a sweep that is not centred on zero is refused} -body {
    modelfit::odd_part [lrange [transfer {x {expr {$x}}} 0.25 0.0025] 1 end-2]
} -returnCodes error -match glob -result {*zero*}

test modelfit-3.6 {a curve that never compresses 1 dB is refused} -body {
    set rows [transfer {x {expr {5.0*$x}}} 0.25 0.0025]
    lassign [modelfit::odd_part $rows] slope inputs outputs
    modelfit::compression_point $slope $inputs $outputs
} -returnCodes error -match glob -result {*no 1 dB compression*}

# RUN FILES
test modelfit-4.1 {an ac run file is read back as written} -body {
    set path [write_ac stage.txt [response $stage_a 4e9]]
    set read [modelfit::read_ac $path 1 0]
    matches [modelfit::stage $read] $stage_a 0.002
} -result 1

test modelfit-4.2 {a missing run file fails} -body {
    modelfit::read_ac [file join $scratch none.txt] 1 0
} -returnCodes error -match glob -result {*cannot read*}

test modelfit-4.3 {an empty run file fails} -body {
    modelfit::read_ac [file join $cases empty.txt] 1 0
} -returnCodes error -match glob -result {*0 points*}

test modelfit-4.4 {a garbled line fails with its line number} -body {
    modelfit::read_ac [file join $cases modelfit_garbled.txt] 1 0
} -returnCodes error -match glob -result {*modelfit_garbled.txt:3: not a number*}

test modelfit-4.5 {a line with a missing column fails} -body {
    modelfit::read_ac [file join $cases modelfit_columns.txt] 1 0
} -returnCodes error -match glob -result {*modelfit_columns.txt:4: 2 columns, expected 3*}

test modelfit-4.6 {a sweep that does not rise fails} -body {
    modelfit::read_ac [file join $cases modelfit_backwards.txt] 1 0
} -returnCodes error -match glob -result {*modelfit_backwards.txt:3: sweep does not rise*}

test modelfit-4.7 {a nan in a run file fails} -body {
    modelfit::read_ac [file join $cases modelfit_nan.txt] 1 0
} -returnCodes error -match glob -result {*not a number: "nan"*}

# PARAMETER FILE
test modelfit-5.1 {stage 1 and stage 2 land in their own slots of the parameter file} -body {
    set parameters [modelfit::parameters $stage_a $stage_b $buffer 0.9 -0.34 252.0 198.0 0.71 $wake]
    set path [file join $scratch stages.par]
    modelfit::write_parameters $path tt $parameters
    set text [read_file $path]
    list [regexp -line {^fp1_hz\s+3\.2e\+09$} $text] [regexp -line {^fp2_hz\s+6\.3e\+09$} $text] \
        [regexp -line {^q1\s+0\.75$} $text] [regexp -line {^a2\s+2\.2$} $text] \
        [regexp -line {^ga\s+-0\.34$} $text] [regexp -line {^fb_hz\s+3\.3e\+09$} $text] \
        [regexp -line {^vpd_v\s+1\.41$} $text] [regexp -line {^wake_s\s+3\.2e-06$} $text]
} -result {1 1 1 1 1 1 1 1}

test modelfit-5.2 {a parameter file is refused when a value is missing} -body {
    modelfit::write_parameters [file join $scratch short.par] tt [dict create vos_v 0.0 a1 2.4]
} -returnCodes error -match glob -result {*no value for fz1_hz*}

test modelfit-5.3 {the parameter file holds the model's names in the model's order, one a line} -body {
    set parameters [modelfit::parameters $stage_a $stage_b $buffer 0.9 -0.34 252.0 198.0 0.71 $wake]
    set path [file join $scratch order.par]
    modelfit::write_parameters $path tt $parameters
    set written {}
    foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
        if {![regexp {^(\w+) +(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a parameter line: $line"
        }
        lappend written $name
    }
    if {![regexp {string names\[COUNT\] = '\{([^\}]*)\}} [read_file [file join $root model oveline.sv]] \
              -> list]} {
        error "no names list in model/oveline.sv"
    }
    set model [regexp -all -inline {[a-z0-9_]+} $list]
    list [expr {$written eq $model}] [lrange $written end-1 end]
} -result {1 {vpd_v wake_s}}

test modelfit-5.4 {a parameter file is refused without the wake-up time} -body {
    set parameters [modelfit::parameters $stage_a $stage_b $buffer 0.9 -0.34 252.0 198.0 0.71 $wake]
    modelfit::write_parameters [file join $scratch no_wake.par] tt [dict remove $parameters wake_s]
} -returnCodes error -match glob -result {*no value for wake_s*}

# WAKE BENCH
test modelfit-6.1 {a log's figures are read from echo and measure lines alike, other lines skipped} -body {
    set figures [modelfit::log_figures [read_file [file join $cases modelfit_wake_log.txt]]]
    list [dict get $figures wake_us] [dict get $figures vout_pd_v] [dict get $figures ota_hold_mv] \
        [dict size $figures]
} -result {3.215 1.412380e+00 -0.21 9}

test modelfit-6.2 {the wake bench's figures give vpd_v in volts and wake_s in seconds} -body {
    set parameters [modelfit::wake [modelfit::log_figures \
        [read_file [file join $cases modelfit_wake_log.txt]]]]
    list [lsort [dict keys $parameters]] [dict get $parameters vpd_v] \
        [expr {abs([dict get $parameters wake_s] - 3.215e-6) < 1e-18}]
} -result {{vpd_v wake_s} 1.41238 1}

test modelfit-6.3 {a wake-up of zero is taken} -body {
    modelfit::wake [dict create wake_us 0 vout_pd_v 1.4]
} -result {vpd_v 1.4 wake_s 0.0}

foreach {number figures message} {
    1 {vout_pd_v 1.4}               {modelfit: the wake bench printed no wake_us}
    2 {wake_us 3.2}                 {modelfit: the wake bench printed no vout_pd_v}
    3 {wake_us nan vout_pd_v 1.4}   {modelfit: the wake bench's wake_us is not a number: "nan"}
    4 {wake_us 3.2 vout_pd_v 1.4V}  {modelfit: the wake bench's vout_pd_v is not a number: "1.4V"}
    5 {wake_us -0.5 vout_pd_v 1.4}  {modelfit: the wake bench's wake_us = -0.5, must be at least zero}
} {
    test modelfit-7.$number "wake bench figures refused: $message" -body {
        modelfit::wake $figures
    } -returnCodes error -result $message
}

file delete -force $scratch
cleanupTests
