# Reads pam4_wave.txt from the run folder (ngspice wrdata: "time value" of the differential
# output, or "time outp time outn") and the symbol list benches/pam4_symbols.txt.

source [file join [file dirname [info script]] rlm.tcl]

namespace eval rlm_post {}

# Header lines "# key value" (ui, t0, preamble, count required), then one symbol a line.
proc rlm_post::read_symbols {path} {
    set header [dict create]
    set symbols {}
    set line_number 0
    foreach line [split [wave::read_text $path "symbol list" rlm_post] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] in {# *}} {
            set fields [regexp -all -inline {\S+} [string range $line 1 end]]
            if {[llength $fields] == 2 && [lindex $fields 0] in {ui t0 preamble count}} {
                lassign $fields key value
                if {![wave::finite $value]} {
                    error "rlm_post: $path:$line_number: $key is not a number: \"$value\""
                }
                dict set header $key $value
            }
            continue
        }
        if {$line ni {0 1 2 3}} {
            error "rlm_post: $path:$line_number: symbol \"$line\" is not 0..3"
        }
        lappend symbols $line
    }
    foreach key {ui t0 preamble count} {
        if {![dict exists $header $key]} {
            error "rlm_post: $path: header has no $key"
        }
    }
    if {!([dict get $header ui] > 0.0)} {
        error "rlm_post: $path: ui must be positive"
    }
    set count [dict get $header count]
    if {![string is integer -strict $count] || $count != [llength $symbols]} {
        error "rlm_post: $path: header count $count, [llength $symbols] symbols listed"
    }
    list $header $symbols
}

proc rlm_post::run {wave_path symbol_path} {
    lassign [read_symbols $symbol_path] header symbols
    lassign [wave::read $wave_path rlm_post] times values
    if {[llength $times] < 2} {
        error "rlm_post: $wave_path: fewer than 2 points"
    }
    lassign [rlm::sample_symbols $times $values $symbols \
                 [dict get $header t0] [dict get $header ui]] delay samples opening
    set result [rlm::summary $symbols $samples]
    puts [format "rlm_post: sampled %.1f ps after symbol centre, smallest eye %.2f mV" \
              [expr {$delay*1e12}] [expr {$opening*1e3}]]
    puts [format "rlm = %.4f" [dict get $result rlm]]
    puts [format "vout_mvppd = %.3f" [expr {1e3*[dict get $result spread]}]]
    puts [format "vout_mean_mv = %.3f" [expr {1e3*[dict get $result mean]}]]
    puts [format "level_spread_mv = %.3f" [expr {1e3*[dict get $result level_spread]}]]
}

# MAIN
set symbol_path [file join [file dirname [info script]] .. benches pam4_symbols.txt]
if {$::argc == 2} {
    lassign $::argv wave_path symbol_path
} elseif {$::argc == 1} {
    set wave_path [lindex $::argv 0]
} elseif {$::argc == 0 && [info exists ::env(SIGNOFF_DIR)]} {
    set wave_path [file join $::env(SIGNOFF_DIR) pam4_wave.txt]
} else {
    puts stderr "usage: tclsh measure/rlm_post.tcl ?pam4_wave.txt? ?pam4_symbols.txt? (default \$SIGNOFF_DIR/pam4_wave.txt)"
    exit 2
}
if {[catch {rlm_post::run $wave_path $symbol_path} message]} {
    puts stderr $message
    exit 1
}
