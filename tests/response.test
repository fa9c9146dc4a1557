package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure response.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# One pole of gain and corner at 1 mV, ten tones a decade from 10 MHz to 10 GHz
proc one_pole {gain corner} {
    set tones {}
    for {set k 0} {$k <= 30} {incr k} {
        set f [expr {1e7*10**($k/10.0)}]
        lappend tones [list $f 1e-3 [expr {$gain/sqrt(1.0 + ($f/$corner)**2)}]]
    }
    return $tones
}

# Gains in dB relative to 4.0 at the given frequencies, 1 mV
proc relative {points} {
    lmap {f db} $points {list $f 1e-3 [expr {4.0*10**($db/20.0)}]}
}

# Hard clip at 0.1 V in: flat gain below, constant output above
proc clipped {frequency amplitudes} {
    lmap a $amplitudes {list $frequency $a [expr {4.0*min($a, 0.1)/$a}]}
}

# Fundamental of tanh(4 a sin x), by its Fourier integral over 400 points
proc tanh_fundamental {amplitude} {
    set sum 0.0
    for {set k 0} {$k < 400} {incr k} {
        set phase [expr {2.0*acos(-1.0)*($k + 0.5)/400}]
        set sum [expr {$sum + tanh(4.0*$amplitude*sin($phase))*sin($phase)}]
    }
    expr {2.0*$sum/400}
}

proc text {tones} {
    join [lmap tone $tones {format "tone %.9g %.9g %.9g" {*}$tone}] \n
}

# The -3 dB point of one pole lies where 1 + (f/fc)^2 = 10^0.3.
set three_db [expr {sqrt(10**0.3 - 1.0)}]

# LOW-FREQUENCY GAIN AND BANDWIDTH
test bandwidth-1.1 {one pole at 2.5 GHz: corner within 1%, gain 4.88} {
    set tones [one_pole 4.88 2.5e9]
    list [near [response::bandwidth $tones] [expr {2.5e9*$three_db}] 0.01] \
        [near [response::low_gain $tones] 4.88 1e-4]
} {1 1}
test bandwidth-1.2 {corner at 1.25 GHz reads half, not the same} {
    set tones [one_pole 4.88 1.25e9]
    near [response::bandwidth $tones] [expr {1.25e9*$three_db}] 0.01
} 1
test bandwidth-1.3 {doubled gain reads doubled, corner unchanged} {
    set tones [one_pole 9.76 2.5e9]
    list [near [response::low_gain $tones] 9.76 1e-4] \
        [near [response::bandwidth $tones] [expr {2.5e9*$three_db}] 0.01]
} {1 1}
test bandwidth-1.4 {crossing between 1 and 2 GHz, 0 dB to -6 dB, interpolated in log f} {
    set tones [relative {1e8 0.0 1e9 0.0 2e9 -6.0}]
    near [response::bandwidth $tones] [expr {1e9*2**0.5}] 1e-9
} 1
test bandwidth-1.5 {crossing at a third of the way, 0 dB to -9 dB} {
    set tones [relative {1e8 0.0 1e9 0.0 8e9 -9.0}]
    near [response::bandwidth $tones] 2e9 1e-9
} 1
test bandwidth-1.6 {the first fall is taken, dip first} {
    set tones [relative {1e8 0.0 1e9 -4.0 2e9 -1.0 4e9 -5.0}]
    near [response::bandwidth $tones] [expr {1e8*10**0.75}] 1e-9
} 1
test bandwidth-1.7 {the first fall is taken, dip last} {
    set tones [relative {1e8 0.0 1e9 -1.0 2e9 -4.0 4e9 -5.0}]
    near [response::bandwidth $tones] [expr {1e9*2**(2.0/3.0)}] 1e-9
} 1
test bandwidth-1.8 {peaking above the low gain does not move the reference} {
    set tones [relative {1e7 0.0 1e9 2.0 2e9 -2.0 4e9 -4.0}]
    list [near [response::low_gain $tones] 4.0 1e-12] \
        [near [response::bandwidth $tones] [expr {2e9*2**0.5}] 1e-9]
} {1 1}
test bandwidth-1.9 {tones out of order are sorted: reversed and shuffled} {
    set tones [one_pole 4.88 2.5e9]
    set expected [response::bandwidth $tones]
    set shuffled {}
    foreach k {7 22 0 30 15 3 28 11 19 25 1 9 5 13 17 24 29 2 8 21 26 4 12 16 10 27 6 14 18 20 23} {
        lappend shuffled [lindex $tones $k]
    }
    list [expr {[response::bandwidth [lreverse $tones]] == $expected}] \
        [expr {[response::bandwidth $shuffled] == $expected}] \
        [expr {[response::low_gain $shuffled] == [lindex $tones 0 2]}]
} {1 1 1}
test bandwidth-1.10 {larger amplitudes are left out of the sweep} {
    set tones [concat [one_pole 4.88 2.5e9] [clipped 1e8 {0.01 0.05 0.2 0.5}]]
    list [near [response::low_gain $tones] 4.88 1e-4] \
        [near [response::bandwidth $tones] [expr {2.5e9*$three_db}] 0.01]
} {1 1}
test bandwidth-2.1 {never falls 3 dB} -body {
    response::bandwidth [relative {1e8 0.0 1e9 -1.0 2e9 -2.9}]
} -returnCodes error -match glob -result {response: gain never falls 3 dB below 4 up to 2e+09 Hz}
test bandwidth-2.2 {two tones at one frequency and amplitude} -body {
    response::bandwidth [relative {1e8 0.0 1e9 -1.0 1e9 -2.0 2e9 -5.0}]
} -returnCodes error -result {response: two tones at 1e+09 Hz and 0.001 V}

# COMPRESSION
test compression-1.1 {hard clip at 0.1 V: 1 dB point at 0.1 x 10^(1/20)} {
    set tones [clipped 1e8 {0.01 0.02 0.05 0.1 0.2 0.5 1.0}]
    near [response::compression $tones 1e8] [expr {0.1*10**(1/20.0)}] 1e-9
} 1
test compression-1.2 {clip at 0.05 V reads half} {
    set tones [lmap a {0.01 0.02 0.05 0.1 0.2 0.5 1.0} {list 1e8 $a [expr {4.0*min($a, 0.05)/$a}]}]
    near [response::compression $tones 1e8] [expr {0.05*10**(1/20.0)}] 1e-9
} 1
test compression-1.3 {amplitudes reversed, and tones at other frequencies left out} {
    set tones [concat [lreverse [clipped 1e8 {0.01 0.02 0.05 0.1 0.2 0.5}]] \
                   [clipped 2e8 {0.01 0.02 0.03}] [relative {1e9 0.0 2e9 -6.0}]]
    near [response::compression $tones 1e8] [expr {0.1*10**(1/20.0)}] 1e-9
} 1
test compression-1.4 {tanh limiter: interpolated point within 1% of the solved one} {
    set tones [lmap a {0.01 0.05 0.1 0.12 0.14 0.16 0.17 0.18 0.19 0.2 0.3} {
        list 1e8 $a [expr {[tanh_fundamental $a]/$a}]
    }]
    set target [expr {[tanh_fundamental 0.01]/0.01*10**(-1/20.0)}]
    set low 0.01
    set high 0.3
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {($low + $high)/2.0}]
        if {[tanh_fundamental $middle]/$middle > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list [format %.4f $low] [near [response::compression $tones 1e8] $low 0.01]
} {0.1785 1}
test compression-2.1 {never compresses 1 dB} -body {
    response::compression [clipped 1e8 {0.01 0.02 0.05 0.1}] 1e8
} -returnCodes error -result {response: gain at 1e+08 Hz never falls 1 dB up to 0.1 V}
test compression-2.2 {one amplitude only} -body {
    response::compression [concat [clipped 1e8 {0.5}] [clipped 2e8 {0.01 0.5}]] 1e8
} -returnCodes error -result {response: 1 tones at 1e+08 Hz, need two amplitudes or more}
test compression-2.3 {no tone at that frequency} -body {
    response::compression [clipped 1e8 {0.01 0.5}] 3e8
} -returnCodes error -result {response: 0 tones at 3e+08 Hz, need two amplitudes or more}
test compression-2.4 {two tones at one amplitude} -body {
    response::compression [clipped 1e8 {0.01 0.05 0.05 0.5}] 1e8
} -returnCodes error -result {response: two tones at 1e+08 Hz and 0.05 V}

# READING
test read-1.1 {bench lines round trip} {
    set tones [one_pole 4.88 2.5e9]
    set read [response::parse [text $tones] bench]
    list [llength $read] [near [response::bandwidth $read] [response::bandwidth $tones] 1e-6]
} {31 1}
test read-1.2 {blank lines are skipped} {
    llength [response::parse "\ntone 1e8 0.001 4.88\n\n  tone 2e8 0.001 4.8  \n" bench]
} 2
test read-2.1 {garbled number} -body {
    response::read [file join $cases response_garbled.txt]
} -returnCodes error -match glob \
    -result {response: *response_garbled.txt:3: not a positive number: "4.88O34107"}
test read-2.2 {foreign line} -body {
    response::read [file join $cases response_foreign.txt]
} -returnCodes error -match glob \
    -result {response: *response_foreign.txt:2: not a tone line: "WARNING: *"}
test read-2.3 {empty file} -body {
    response::read [file join $cases response_empty.txt]
} -returnCodes error -match glob -result {response: *response_empty.txt: no tones}
test read-2.4 {missing file} -body {
    response::read [file join $cases response_no_such_file.txt]
} -returnCodes error -match glob -result {response: cannot read tone list: *}
test read-2.5 {NaN gain} -body {
    response::parse "tone 1e8 0.001 4.88\ntone 2e8 0.001 nan\n" bench
} -returnCodes error -result {response: bench:2: not a positive number: "nan"}
test read-2.6 {zero gain} -body {
    response::parse "tone 1e8 0.001 0\n" bench
} -returnCodes error -result {response: bench:1: not a positive number: "0"}
test read-2.7 {overflowing frequency} -body {
    response::parse "tone 1e999 0.001 4.88\n" bench
} -returnCodes error -result {response: bench:1: not a positive number: "1e999"}
test read-2.8 {missing field} -body {
    response::parse "tone 1e8 4.88\n" bench
} -returnCodes error -result {response: bench:1: not a tone line: "tone 1e8 4.88"}

cleanupTests
