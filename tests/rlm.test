package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rlm.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] oveline_rlm_[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc post {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root measure rlm_post.tcl] {*}$args 2>@1} output]
    list $code $output
}

proc figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc write_symbols {name symbols {t0 1e-9} {ui 500e-12}} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "# ui $ui\n# t0 $t0\n# preamble 0\n# count [llength $symbols]"
    puts $channel [join $symbols \n]
    close $channel
    return $path
}

# Output with linear 75 ps edges, delayed by `delay`. Each flat top is its level
# plus the next entry of `wobble`, repeated.
proc write_output {name symbols levels delay {wobble 0.0} {columns 2} {t0 1e-9} {ui 500e-12}} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    set points [list [list 0.0 0.0]]
    set previous 0.0
    set k 0
    foreach symbol $symbols {
        set value [expr {[lindex $levels $symbol] + [lindex $wobble [expr {$k % [llength $wobble]}]]}]
        set edge [expr {$t0 + $k*$ui + $delay}]
        lappend points [list [expr {$edge - 37.5e-12}] $previous] [list [expr {$edge + 37.5e-12}] $value]
        set previous $value
        incr k
    }
    lappend points [list [expr {$t0 + ($k + 3)*$ui}] $previous]
    foreach point $points {
        lassign $point t v
        if {$columns == 4} {
            puts $channel [format " %.8e  %.8e  %.8e  %.8e " $t [expr {0.7 + $v/2}] $t [expr {0.7 - $v/2}]]
        } else {
            puts $channel [format " %.8e  %.8e " $t $v]
        }
    }
    close $channel
    return $path
}

set short_symbols {0 3 1 2 2 0 3 1 1 3 0 2 3 2 1 0}

# RATIO
test ratio-1.1 {equal levels} {
    rlm::ratio {-3 -1 1 3}
} 1.0
test ratio-1.2 {top level compressed: -3 -1 1 2.7 gives 2.25/2.85} {
    near [rlm::ratio {-3 -1 1 2.7}] [expr {2.25/2.85}] 1e-12
} 1
test ratio-1.3 {bottom level compressed gives the same by symmetry} {
    near [rlm::ratio {-2.7 -1 1 3}] [expr {2.25/2.85}] 1e-12
} 1
test ratio-1.4 {offset and scale do not matter} {
    near [rlm::ratio {0.4 0.6 0.8 0.97}] [expr {2.25/2.85}] 1e-12
} 1
test ratio-1.5 {each term of the minimum in turn} {
    lmap levels {{-3 -0.5 1.2 3} {-3 -1.2 0.6 3} {-3 -1.7 1 3} {-3 -1 1.8 3}} {
        format %.4f [rlm::ratio $levels]
    }
} {0.5000 0.6000 0.3000 0.2000}
test ratio-1.6 {swapped inner levels are not sorted away} {
    rlm::ratio {-3 1 -1 3}
} -1.0
test ratio-1.7 {inverted output keeps the ratio, the spread turns negative} {
    set result [rlm::summary {0 1 2 3} {3 1 -1 -3}]
    list [dict get $result rlm] [dict get $result spread]
} {1.0 -6.0}
test ratio-2.1 {three levels} -body {
    rlm::ratio {-3 -1 1}
} -returnCodes error -result {rlm: expected 4 levels, got 3}
test ratio-2.2 {equal outer levels} -body {
    rlm::ratio {1 1 1 1}
} -returnCodes error -match glob -result {rlm: outer levels are equal*}
test ratio-2.3 {non-numeric level} -body {
    rlm::ratio {-3 -1 x 3}
} -returnCodes error -match glob -result {*not a finite number: "x"}

# LEVELS
test levels-1.1 {means, population sigma, mean of all samples} {
    set result [rlm::levels {0 0 1 1 2 2 3 3} {-0.31 -0.29 -0.1 -0.1 0.1 0.1 0.3 0.32}]
    list [lmap v [dict get $result means] {format %.3f $v}] \
        [lmap v [dict get $result sigmas] {format %.3f $v}] \
        [dict get $result counts] [format %.4f [dict get $result mean]]
} {{-0.300 -0.100 0.100 0.310} {0.010 0.000 0.000 0.010} {2 2 2 2} 0.0025}
test levels-2.1 {a symbol with no sample} -body {
    rlm::levels {0 1 2 2} {-3 -1 1 1}
} -returnCodes error -result {rlm: no sample of symbol 3}
test levels-2.2 {symbol out of range} -body {
    rlm::levels {0 1 2 4} {-3 -1 1 3}
} -returnCodes error -match glob -result {*symbol "4" is not 0..3}
test levels-2.3 {lengths differ} -body {
    rlm::levels {0 1 2 3} {-3 -1 1}
} -returnCodes error -result {rlm: 4 symbols against 3 samples}

# SAMPLING
test sample-1.1 {linear interpolation, nothing outside the waveform} {
    list [rlm::sample_at {0 1 2 3} {0 10 20 30} {0.5 2.25}] [rlm::sample_at {0 1 2 3} {0 10 20 30} {3.5}]
} {{5.0 22.5} {}}

# POST SCRIPT
test post-1.1 {compressed top level, 120 ps amplifier delay} {
    set symbols [write_symbols short.txt $short_symbols]
    set wave [write_output short_wave.txt $short_symbols {-0.2 -0.067 0.067 0.18} 120e-12]
    lassign [post $wave $symbols] code output
    set mid -0.01
    set expected [expr {min(3*(-0.067 - $mid)/(-0.2 - $mid), 3*(0.067 - $mid)/(0.18 - $mid),
                            2 - 3*(-0.067 - $mid)/(-0.2 - $mid), 2 - 3*(0.067 - $mid)/(0.18 - $mid))}]
    list $code [near [figure $output rlm] $expected 1e-4] [figure $output vout_mvppd] \
        [figure $output vout_mean_mv] [figure $output level_spread_mv]
} {0 1 380.000 -5.000 0.000}
test post-1.2 {delay beyond one UI, level wobble of +-3 mV} {
    # The wobble follows symbol parity, so levels 1 and 2 each move in by 1.5 mV: RLM = 3 x 65.2/200.
    set symbols [write_symbols short.txt $short_symbols]
    set wave [write_output late_wave.txt $short_symbols {-0.2 -0.0667 0.0667 0.2} 640e-12 {0.003 -0.003}]
    lassign [post $wave $symbols] code output
    list $code [figure $output rlm] [figure $output vout_mvppd] [figure $output level_spread_mv]
} {0 0.9780 400.000 3.000}
test post-1.3 {project pattern, outp and outn columns, read from SIGNOFF_DIR} {
    set channel [open [file join $root benches pam4_symbols.txt]]
    set pattern {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^# t0 (\S+)$} $line -> t0]} {
            continue
        }
        if {[regexp {^[0-3]$} $line]} {
            lappend pattern $line
        }
    }
    close $channel
    write_output pam4_wave.txt $pattern {-0.2 -0.06 0.06 0.2} 90e-12 0.0 4 $t0
    set env(SIGNOFF_DIR) $scratch
    lassign [post] code output
    unset env(SIGNOFF_DIR)
    list $code [figure $output rlm] [figure $output vout_mvppd] [near [figure $output vout_mean_mv] 0.0 1e-3]
} {0 0.9000 400.000 1}
test post-2.1 {missing waveform} {
    set symbols [write_symbols short.txt $short_symbols]
    lassign [post [file join $scratch no_such_file.txt] $symbols] code output
    list $code [string match {*cannot read waveform*} $output]
} {1 1}
test post-2.2 {garbled waveform} {
    set symbols [write_symbols short.txt $short_symbols]
    lassign [post [file join $cases pam4_wave_garbled.txt] $symbols] code output
    list $code [string match {*not a number: "-0.2OO"*} $output]
} {1 1}
test post-2.3 {time goes backwards} {
    set symbols [write_symbols short.txt $short_symbols]
    lassign [post [file join $cases pam4_wave_backwards.txt] $symbols] code output
    list $code [string match {*time goes backwards*} $output]
} {1 1}
test post-2.4 {waveform too short for the symbols} {
    set symbols [write_symbols short.txt $short_symbols]
    set wave [write_output short_wave.txt [lrange $short_symbols 0 7] {-0.2 -0.067 0.067 0.2} 120e-12]
    lassign [post $wave $symbols] code output
    list $code [string match {*does not cover the symbols*} $output]
} {1 1}
test post-2.5 {symbol list: header without t0} {
    set wave [write_output short_wave.txt $short_symbols {-0.2 -0.067 0.067 0.2} 120e-12]
    lassign [post $wave [file join $cases pam4_symbols_no_t0.txt]] code output
    list $code [string match {*header has no t0*} $output]
} {1 1}
test post-2.6 {symbol list: count does not match} {
    set wave [write_output short_wave.txt $short_symbols {-0.2 -0.067 0.067 0.2} 120e-12]
    lassign [post $wave [file join $cases pam4_symbols_count.txt]] code output
    list $code [string match {*header count 16, 15 symbols listed*} $output]
} {1 1}
test post-2.7 {symbol list: symbol out of range} {
    set wave [write_output short_wave.txt $short_symbols {-0.2 -0.067 0.067 0.2} 120e-12]
    lassign [post $wave [file join $cases pam4_symbols_range.txt]] code output
    list $code [string match {*symbol "4" is not 0..3*} $output]
} {1 1}
test post-2.8 {symbol list missing} {
    set wave [write_output short_wave.txt $short_symbols {-0.2 -0.067 0.067 0.2} 120e-12]
    lassign [post $wave [file join $scratch no_such_file.txt]] code output
    list $code [string match {*cannot read symbol list*} $output]
} {1 1}
test post-2.9 {no file named and no SIGNOFF_DIR} {
    unset -nocomplain env(SIGNOFF_DIR)
    lassign [post] code output
    list $code [string match {usage:*} $output]
} {1 1}

file delete -force $scratch
cleanupTests
