# Waveform files that the benches write with ngspice wrdata: "time value" rows, or
# "time outp time outn" rows when both sides were written (value = outp - outn).

namespace eval wave {}

proc wave::finite {value} {
    expr {[string is double -strict $value]
          && ![catch {expr {$value*0.0 == 0.0}} ok] && $ok}
}

# Whole text of a file; the error names the caller, who, and the file's role, what.
proc wave::read_text {path what who} {
    if {[catch {open $path r} channel]} {
        error "$who: cannot read $what: $channel"
    }
    set text [::read $channel]
    close $channel
    return $text
}

# Returns {times values}. Errors start with the caller's name, who.
proc wave::read {path who} {
    set text [read_text $path waveform $who]
    set times {}
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$line_number == 1 && [string tolower [lindex $fields 0]] eq "time"} {
            continue
        }
        foreach field $fields {
            if {![finite $field]} {
                error "$who: $path:$line_number: not a number: \"$field\""
            }
        }
        switch -- [llength $fields] {
            2 {
                lassign $fields t v
            }
            4 {
                lassign $fields t positive t_again negative
                if {$t != $t_again} {
                    error "$who: $path:$line_number: time columns differ"
                }
                set v [expr {$positive - $negative}]
            }
            default {
                error "$who: $path:$line_number: expected 2 or 4 columns, got [llength $fields]"
            }
        }
        if {[llength $times] > 0 && $t < [lindex $times end]} {
            error "$who: $path:$line_number: time goes backwards"
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}
