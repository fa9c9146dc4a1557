# Tone lists printed by model/oveline_tones.sv: "tone FREQUENCY AMPLITUDE_IN GAIN_VV" lines.
# A tone is kept as {frequency amplitude gain}.

source [file join [file dirname [info script]] wave.tcl]

namespace eval response {
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc response::positive {text} {
    variable number
    expr {[regexp $number $text] && $text > 0.0 && $text <= 1.7976931348623157e308}
}

# Tones from the bench's output. The source is named by where in errors.
proc response::parse {text where} {
    set tones {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[lindex $fields 0] ne "tone" || [llength $fields] != 4} {
            error "response: $where:$line_number: not a tone line: \"[string trim $line]\""
        }
        foreach field [lrange $fields 1 end] {
            if {![positive $field]} {
                error "response: $where:$line_number: not a positive number: \"$field\""
            }
        }
        lappend tones [lmap field [lrange $fields 1 end] {expr {double($field)}}]
    }
    if {[llength $tones] == 0} {
        error "response: $where: no tones"
    }
    return $tones
}

proc response::read {path} {
    parse [wave::read_text $path "tone list" response] $path
}

proc response::db {gain} {
    expr {20.0*log10($gain)}
}

# Tones at the smallest amplitude in the list, in rising frequency.
proc response::sweep {tones} {
    set amplitude [tcl::mathfunc::min {*}[lmap tone $tones {lindex $tone 1}]]
    set sweep [lsort -real -index 0 [lsearch -all -inline -index 1 -real $tones $amplitude]]
    set previous {}
    foreach tone $sweep {
        if {$previous ne {} && [lindex $tone 0] == [lindex $previous 0]} {
            error "response: two tones at [format %g [lindex $tone 0]] Hz and\
                [format %g $amplitude] V"
        }
        set previous $tone
    }
    return $sweep
}

proc response::low_gain {tones} {
    lindex [sweep $tones] 0 2
}

# First fall through the low-frequency gain less 3 dB, linear in dB against log frequency.
proc response::bandwidth {tones} {
    set sweep [sweep $tones]
    set target [expr {[db [lindex $sweep 0 2]] - 3.0}]
    set previous [lindex $sweep 0]
    foreach tone [lrange $sweep 1 end] {
        lassign $previous f1 amplitude g1
        lassign $tone f2 amplitude g2
        if {[db $g2] < $target} {
            set fraction [expr {([db $g1] - $target)/([db $g1] - [db $g2])}]
            return [expr {$f1*($f2/$f1)**$fraction}]
        }
        set previous $tone
    }
    error "response: gain never falls 3 dB below [format %g [lindex $sweep 0 2]] up to\
        [format %g [lindex $sweep end 0]] Hz"
}

# Input amplitude at which the gain at frequency falls 1 dB below its value at the smallest
# amplitude, linear in dB against log amplitude.
proc response::compression {tones frequency} {
    set levels {}
    foreach tone $tones {
        if {abs([lindex $tone 0] - $frequency) <= 1e-6*$frequency} {
            lappend levels $tone
        }
    }
    set levels [lsort -real -index 1 $levels]
    if {[llength $levels] < 2} {
        error "response: [llength $levels] tones at [format %g $frequency] Hz,\
            need two amplitudes or more"
    }
    set target [expr {[db [lindex $levels 0 2]] - 1.0}]
    set previous [lindex $levels 0]
    foreach tone [lrange $levels 1 end] {
        lassign $previous unused a1 g1
        lassign $tone unused a2 g2
        if {$a2 == $a1} {
            error "response: two tones at [format %g $frequency] Hz and [format %g $a1] V"
        }
        if {[db $g2] < $target} {
            set fraction [expr {([db $g1] - $target)/([db $g1] - [db $g2])}]
            return [expr {$a1*($a2/$a1)**$fraction}]
        }
        set previous $tone
    }
    error "response: gain at [format %g $frequency] Hz never falls 1 dB up to\
        [format %g [lindex $levels end 1]] V"
}
