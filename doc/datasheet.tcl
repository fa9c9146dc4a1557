namespace eval datasheet {
    variable labels {
        gain           "Differential gain at 10 MHz"
        bw             "-3 dB bandwidth"
        gd_var         "Group-delay variation, 0.1 to 1 GHz"
        thd            "THD at 400 mVppd, 250 MHz"
        thd_swing      "Output swing of the THD test"
        rlm_tt         "PAM4 RLM at tt"
        rlm            "PAM4 RLM"
        pam4_swing     "PAM4 outer-level spread"
        offset         "Output offset, mean ± 3 sigma of 30 samples"
        power          "Supply power at 1.8 V"
        hpf            "High-pass corner"
        loop_pm        "Offset-loop phase margin"
        startup        "Bias after a supply ramp, over its DC value"
        startup_on     "Bias current after a supply ramp"
        startup_leg    "Start-up leg current after a supply ramp"
        model_bw       "Model bandwidth against the transistors"
        noise          "Input-referred noise, 1 MHz to 1.2 GHz"
        bw_stretch     "-3 dB bandwidth, stretch"
        tail1_headroom "Stage-1 tail Vds over Vdsat"
        tail2_headroom "Stage-2 tail Vds over Vdsat"
        sink_headroom  "Buffer sink Vds over Vdsat at DC"
        ota_headroom   "OTA input ceiling over the sensed output"
        core_headroom  "Bias core Vds over Vdsat, least device"
        gain_low       "Differential gain at 10 MHz, gsel low"
        bw_low         "-3 dB bandwidth, gsel low"
        gd_var_low     "Group-delay variation, 0.1 to 1 GHz, gsel low"
        hpf_low        "High-pass corner, gsel low"
        thd_low        "THD at 400 mVppd, 250 MHz, gsel low"
        thd_swing_low  "Output swing of the THD test, gsel low"
        rlm_low_tt     "PAM4 RLM at tt, gsel low"
        rlm_low        "PAM4 RLM, gsel low"
        pam4_swing_low "PAM4 outer-level spread, gsel low"
        offset_low     "Output offset, mean ± 3 sigma of 30 samples, gsel low"
        loop_pm_low    "Offset-loop phase margin, gsel low"
        model_bw_low   "Model bandwidth against the transistors, gsel low"
        pd_current     "Supply current in power-down"
        pd_current_low "Supply current in power-down, gsel low"
        wake_us        "Wake-up time after 20 us of power-down"
        wake_long_us   "Wake-up time with ota at either end of its range"
        wake_bias      "Bias 20 us after pd falls, over its DC value"
        loop_pm_boost  "Offset-loop phase margin, wake-up boost on"
        startup_pd     "Bias after a supply ramp with pd high, over its DC value"
        startup_on_pd  "Bias current after a supply ramp with pd high"
        startup_leg_pd "Start-up leg current after a supply ramp with pd high"
    }
    # Rows of the power-down, which get their own table in either gain setting
    variable power_down_rows {pd_current pd_current_low wake_us wake_long_us wake_bias
        loop_pm_boost startup_pd startup_on_pd startup_leg_pd}
    variable model_labels {
        model_gain_db    {"gain, model" dB}
        ckt_gain_db      {"gain, transistors" dB}
        model_bw_ghz     {"-3 dB bandwidth, model" GHz}
        ckt_bw_ghz       {"-3 dB bandwidth, transistors" GHz}
        blocks_bw_ghz    {"-3 dB bandwidth, product of the block runs" GHz}
        model_p1db_in_mv {"input 1 dB compression at 100 MHz, model" mV}
        ckt_p1db_in_mv   {"input 1 dB compression, transistors, forward path at DC" mV}
        bw_err_pct       {"bandwidth error, model against transistors" %}
    }
    variable operating_labels {
        out_cm_v     {"output common mode" V}
        delay100_ps  {"group delay at 100 MHz" ps}
    }
    variable wake_labels {
        vout_pd_v      {"both outputs at the end of power-down" V}
        ota_hold_mv    {"step of the held integrator node over 20 us of power-down" mV}
        gsel_settle_us {"output difference within 5 mV after a change of gsel" us}
    }
    variable table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}

    # Every deck and the model bench run at .param gsel=1 unless a row's at sets gsel.
    variable default_gsel 1
    variable mode_names {1 high 0 low}
}

# READERS
proc datasheet::read_text {path what} {
    if {[catch {open $path r} channel]} {
        error "datasheet: cannot read $what: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# The [[spec]], [[corner]] and [[bench]] entries of a configuration and of the files it
# includes. Only single-line keys are written in these files, so any other line is an error.
proc datasheet::read_config {path {origin project}} {
    set config [dict create corners {} rows {} benches {}]
    set table ""
    set section ""
    set entry {}
    set line_number 0
    foreach line [split [read_text $path configuration] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            set config [store_entry $config $section $entry $origin $path]
            set table $name
            set section [expr {[string index $line 1] eq "\[" ? $name : ""}]
            set entry [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "datasheet: $path:$line_number: not a key and value: \"$line\""
        }
        set value [string trim [regsub {\s+#[^"]*$} $value ""]]
        if {[regexp {^"((?:[^"\\]|\\.)*)"$} $value -> text]} {
            set value [string map {\\" \" \\\\ \\} $text]
        }
        if {$table eq "" && $key eq "include"} {
            set included [read_config $value specification]
            dict lappend config corners {*}[dict get $included corners]
            dict lappend config rows {*}[dict get $included rows]
            dict lappend config benches {*}[dict get $included benches]
            continue
        }
        if {$section ne ""} {
            dict set entry $key $value
        }
    }
    store_entry $config $section $entry $origin $path
}

proc datasheet::store_entry {config section entry origin path} {
    variable default_gsel
    if {$section ni {spec corner bench}} {
        return $config
    }
    if {![dict exists $entry name]} {
        error "datasheet: $path: a \[\[$section\]\] entry has no name"
    }
    switch -- $section {
        spec {
            set name [dict get $entry name]
            foreach key {about figure} {
                if {![dict exists $entry $key]} {
                    error "datasheet: $path: row $name has no $key"
                }
            }
            foreach key {min max} {
                if {[dict exists $entry $key] && ![is_number [dict get $entry $key]]} {
                    error "datasheet: $path: row $name: $key is not a number: \"[dict get $entry $key]\""
                }
            }
            if {![dict exists $entry min] && ![dict exists $entry max]} {
                error "datasheet: $path: row $name has no min or max"
            }
            set gsel $default_gsel
            if {[dict exists $entry at]} {
                set at [parse_inline_table [dict get $entry at] "$path: row $name: at"]
                if {[dict exists $at gsel]} {
                    set gsel [dict get $at gsel]
                }
            }
            dict set entry gsel [mode_value $gsel "$path: row $name"]
            if {[dict exists $entry corners]} {
                if {![regexp {^\[(.*)\]$} [dict get $entry corners] -> items]} {
                    error "datasheet: $path: row $name: corners is not a list: \"[dict get $entry corners]\""
                }
                dict set entry corners [lmap item [split $items ,] {string trim [string trim $item] \"}]
            }
            dict set entry origin $origin
            dict lappend config rows $entry
        }
        corner {
            dict lappend config corners [dict get $entry name]
        }
        bench {
            dict lappend config benches $entry
        }
    }
    return $config
}

# An inline table such as {gsel = 0} or {tramp = [1e-6, 1e-3]}, as a dict of words or lists
proc datasheet::parse_inline_table {text context} {
    if {![regexp {^\{(.*)\}$} [string trim $text] -> inner]} {
        error "datasheet: $context: not an inline table: \"$text\""
    }
    set parts {}
    set part ""
    set depth 0
    foreach c [split $inner ""] {
        if {$c eq "\["} {
            incr depth
        } elseif {$c eq "\]"} {
            incr depth -1
        }
        if {$c eq "," && $depth == 0} {
            lappend parts $part
            set part ""
        } else {
            append part $c
        }
    }
    if {$depth != 0} {
        error "datasheet: $context: unbalanced brackets in \"$text\""
    }
    if {[string trim $part] ne ""} {
        lappend parts $part
    }
    set table [dict create]
    foreach part $parts {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $part -> key value] || $value eq ""} {
            error "datasheet: $context: not a key and value: \"[string trim $part]\""
        }
        if {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] {string trim [string trim $item] \"}]
        } else {
            set value [string trim $value \"]
        }
        dict set table $key $value
    }
    return $table
}

# A gain setting as the datasheet keys it: 0 or 1, from a row's at or a run's "gsel=0.0"
proc datasheet::mode_value {value context} {
    if {[llength $value] != 1 || ![is_number $value] || ($value != 0 && $value != 1)} {
        error "datasheet: $context: gsel is \"$value\", not 0 or 1"
    }
    expr {$value == 0 ? 0 : 1}
}

proc datasheet::mode_name {gsel} {
    variable mode_names
    dict get $mode_names $gsel
}

# signoff's spec/table.md, a record a line in file order. Two rows may share an about text
# (rlm_low_tt and rlm_low), so the lines are matched to rows later, by about text and limit.
proc datasheet::read_table {path} {
    variable table_header
    set rows {}
    set line_number 0
    set seen_header 0
    foreach line [split [read_text $path "signoff table"] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {!$seen_header} {
            if {$line ne $table_header} {
                error "datasheet: $path:$line_number: expected the header \"$table_header\""
            }
            set seen_header 1
            continue
        }
        if {[regexp {^\|(\s*-+\s*\|)+$} $line]} {
            continue
        }
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            error "datasheet: $path:$line_number: not a table row: \"$line\""
        }
        set cells [lmap cell [split $inner |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "datasheet: $path:$line_number: [llength $cells] cells, expected 8"
        }
        lassign $cells about limit worst unit where least greatest status
        if {$worst ne "" && ![is_number $worst]} {
            error "datasheet: $path:$line_number: worst value is not a number: \"$worst\""
        }
        lappend rows [dict create about $about limit $limit worst $worst unit $unit \
            status $status line $line_number]
    }
    if {!$seen_header} {
        error "datasheet: $path: no table"
    }
    return $rows
}

proc datasheet::split_csv {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field \"
                incr i
            } elseif {$c eq "\""} {
                set quoted 0
            } else {
                append field $c
            }
        } elseif {$c eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} {
        error "datasheet: $where: unbalanced quotes"
    }
    lappend fields $field
}

# signoff's "where" field: a corner, the settings of the row's at ("tramp=1e-06", "gsel=0",
# "gsel=0.0" under --at) and after a comma a statistic ("3sigma of 30 samples"). The gain
# setting is taken out, because every table already gives the mode, and the rest qualifies
# the corner.
proc datasheet::split_where {where corners context} {
    variable default_gsel
    if {![regexp {^([A-Za-z0-9_]+)((?: +[A-Za-z_][A-Za-z0-9_]*=[^ ,]+)*)(?:, *(.*))?$} $where \
            -> corner settings statistic] || $corner ni $corners} {
        error "datasheet: $context: \"$where\" does not start with a corner of the configuration"
    }
    set gsel $default_gsel
    set kept {}
    foreach setting [regexp -all -inline {\S+} $settings] {
        regexp {^([^=]+)=(.*)$} $setting -> key value
        if {$key eq "gsel"} {
            set gsel [mode_value $value $context]
        } else {
            lappend kept $setting
        }
    }
    set parts {}
    if {[llength $kept] > 0} {
        lappend parts [join $kept " "]
    }
    if {$statistic ne ""} {
        lappend parts $statistic
    }
    set shown [join [concat [list $corner] $kept] " "]
    if {$statistic ne ""} {
        append shown ", $statistic"
    }
    dict create corner $corner qualifier [join $parts ", "] shown $shown gsel $gsel
}

# Row name -> list of {corner qualifier value where gsel line}, in file order. where is the
# field without its gain setting.
proc datasheet::read_values {path corners} {
    set values [dict create]
    set seen_header 0
    set line_number 0
    foreach line [split [read_text $path "signoff values"] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split_csv $line $path:$line_number]
        if {!$seen_header} {
            if {$fields ne {row where value unit netlist}} {
                error "datasheet: $path:$line_number: expected the header row,where,value,unit,netlist"
            }
            set seen_header 1
            continue
        }
        if {[llength $fields] != 5} {
            error "datasheet: $path:$line_number: [llength $fields] fields, expected 5"
        }
        lassign $fields name where value
        if {![is_number $value]} {
            error "datasheet: $path:$line_number: value is not a number: \"$value\""
        }
        set place [split_where $where $corners $path:$line_number]
        dict lappend values $name [list [dict get $place corner] [dict get $place qualifier] \
            $value [dict get $place shown] [dict get $place gsel] $line_number]
    }
    if {!$seen_header} {
        error "datasheet: $path: empty"
    }
    return $values
}

# The folder of one corner and gain setting under spec/BENCH, or "" when there is none:
# CORNER in the decks' own setting, CORNER_gsel_0 from a row's at, CORNER_gsel_0.0 from --at.
proc datasheet::mode_folder {run bench corner gsel} {
    variable default_gsel
    set found {}
    foreach folder [lsort [glob -nocomplain -type d -directory [file join $run spec $bench] *]] {
        set name [file tail $folder]
        if {$name eq $corner} {
            set value $default_gsel
        } elseif {![regexp {^(.+)_gsel_([^_]+)$} $name -> head value] || $head ne $corner
                  || ![is_number $value]} {
            continue
        }
        if {$value == $gsel} {
            lappend found $folder
        }
    }
    if {[llength $found] > 1} {
        error "datasheet: [file join $run spec $bench]: more than one folder of $corner at gsel\
            $gsel: [join [lmap folder $found {file tail $folder}] {, }]"
    }
    lindex $found 0
}

# Corner -> name -> value, from the command.log of each corner's model folder at one gain
# setting that exists
proc datasheet::read_model {run corners gsel} {
    set model [dict create]
    foreach corner $corners {
        set folder [mode_folder $run model $corner $gsel]
        if {$folder eq "" || ![file exists [file join $folder command.log]]} {
            continue
        }
        dict set model $corner [read_log [file join $folder command.log] "model log"]
    }
    return $model
}

# Name -> value of every "name = number" line that a bench printed into a log. ngspice's own
# measure lines carry more than one word after "=" and are not figures.
proc datasheet::read_log {path what} {
    set figures [dict create]
    set line_number 0
    foreach line [split [read_text $path $what] \n] {
        incr line_number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![is_number $value]} {
            error "datasheet: $path:$line_number: $name is not a number: \"$value\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc datasheet::read_report {run} {
    set path [file join $run report.json]
    set text [read_text $path "signoff report"]
    if {![regexp {\n "verdict": "([A-Z]+)"} $text -> verdict]} {
        error "datasheet: $path: no verdict"
    }
    if {![regexp {\n "release": (true|false)} $text -> release]} {
        error "datasheet: $path: no release flag"
    }
    set date [clock format [file mtime $path] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
    dict create verdict $verdict release $release date $date
}

# Netlists of a bench from the cells.spice that signoff wrote into its first run folder:
# each cell is a ".subckt" line under "* NAME" or "* NAME, extracted by TOOL". A command
# bench may have none, and then gives "".
proc datasheet::bench_source {run bench {required 1}} {
    set folders [lsort [glob -nocomplain -type d [file join $run spec $bench *]]]
    if {[llength $folders] == 0} {
        return ""
    }
    set path [file join [lindex $folders 0] cells.spice]
    if {!$required && ![file exists $path]} {
        return ""
    }
    set extracted {}
    set schematic {}
    set previous ""
    foreach line [split [read_text $path "cell netlist"] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]
            && [regexp {^\* (\S+?)(, extracted by \S+)?$} $previous -> named drawn] && $named eq $cell} {
            if {$drawn ne ""} {
                lappend extracted $cell
            } else {
                lappend schematic $cell
            }
        }
        set previous [string trim $line]
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "datasheet: $path: no cell found"
    }
    if {[llength $schematic] == 0} {
        return "[join $extracted {, }] extracted"
    }
    if {[llength $extracted] == 0} {
        return "[join $schematic {, }] schematic"
    }
    return "[join $extracted {, }] extracted, other cells schematic"
}

# FIGURES
proc datasheet::parse_limit {text context} {
    set low ""
    set high ""
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> low] && [is_number $low]} {
            continue
        }
        if {[regexp {^at most (\S+)$} $part -> high] && [is_number $high]} {
            continue
        }
        error "datasheet: $context: limit not understood: \"$text\""
    }
    if {$low eq "" && $high eq ""} {
        error "datasheet: $context: no limit"
    }
    list $low $high
}

proc datasheet::limit_text {low high} {
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    if {$low ne ""} {
        return "at least $low"
    }
    return "at most $high"
}

# Index of the worst value: the least against a lower limit, the greatest against an upper
# one, and the one nearest its limit where there are both. The first of equals wins.
proc datasheet::worst {values low high} {
    set best -1
    set best_margin ""
    set index 0
    foreach value $values {
        set margins {}
        if {$low ne ""} {
            lappend margins [expr {$value - $low}]
        }
        if {$high ne ""} {
            lappend margins [expr {$high - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best < 0 || $margin < $best_margin} {
            set best $index
            set best_margin $margin
        }
        incr index
    }
    return $best
}

proc datasheet::number {value} {
    format %.4g $value
}

proc datasheet::label {name about} {
    variable labels
    if {[dict exists $labels $name]} {
        return [dict get $labels $name]
    }
    return $about
}

proc datasheet::status_text {status} {
    string trim [string map {" on the schematic" "" " on the extracted layout" ""} $status]
}

# Corners that a row is specified at: its own list, else the typical corner for a mismatch
# row, else every corner
proc datasheet::row_corners {row corners} {
    if {[dict exists $row corners]} {
        return [dict get $row corners]
    }
    if {[dict exists $row samples]} {
        return [lrange $corners 0 0]
    }
    return $corners
}

proc datasheet::same_limit {table_low table_high row} {
    foreach limit [list $table_low $table_high] key {min max} {
        set configured [expr {[dict exists $row $key] ? [dict get $row $key] : ""}]
        if {($limit eq "") != ($configured eq "")} {
            return 0
        }
        if {$limit ne "" && abs($limit - $configured) > 1e-9*abs($configured)} {
            return 0
        }
    }
    return 1
}

# One record a row: the configuration's entry, signoff's table line, its values and source.
# A whole run must hold every row. A signoff sim folder (sim = 1) holds the rows of the
# benches that it ran, and its --at may have set gsel for every row: a row that it did not
# run, or ran in the other gain setting only, is marked "not run".
proc datasheet::collect {run config_path {sim 0}} {
    set config [read_config $config_path]
    set corners [dict get $config corners]
    if {[llength $corners] == 0} {
        error "datasheet: $config_path: no corners"
    }
    set table_path [file join $run spec table.md]
    set values_path [file join $run spec values.csv]
    set table [read_table $table_path]
    set values [read_values $values_path $corners]

    set records {}
    set sources [dict create]
    set taken {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set about [dict get $row about]
        set gsel [dict get $row gsel]
        set bench [lindex [split [dict get $row figure] .] 0]
        set record [dict create name $name about $about origin [dict get $row origin] gsel $gsel \
            bench $bench statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : ""}] \
            unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}] \
            low [expr {[dict exists $row min] ? [dict get $row min] : ""}] \
            high [expr {[dict exists $row max] ? [dict get $row max] : ""}] \
            status "not run" missing "not run" source "" values {} \
            corners [row_corners $row $corners]]

        # signoff's line: the first one not yet taken with this about text and limit
        set candidates {}
        set index 0
        foreach entry $table {
            if {[dict get $entry about] eq $about && $index ni $taken} {
                lappend candidates $index
            }
            incr index
        }
        if {[llength $candidates] == 0} {
            if {!$sim} {
                error "datasheet: $table_path: no row for $name (\"$about\")"
            }
            lappend records $record
            continue
        }
        set chosen ""
        foreach index $candidates {
            set entry [lindex $table $index]
            set context "$table_path:[dict get $entry line]"
            lassign [parse_limit [dict get $entry limit] $context] low high
            if {[same_limit $low $high $row]} {
                set chosen $index
                break
            }
        }
        if {$chosen eq ""} {
            error "datasheet: $context: row $name has the limit \"[dict get $entry limit]\" here and\
                another in $config_path"
        }
        lappend taken $chosen
        set entry [lindex $table $chosen]
        set context "$table_path:[dict get $entry line]"
        lassign [parse_limit [dict get $entry limit] $context] low high
        dict set record low $low
        dict set record high $high
        dict set record unit [dict get $entry unit]
        dict set record status [dict get $entry status]
        dict set record missing "not measured"

        if {![dict exists $sources $bench]} {
            set source [bench_source $run $bench [expr {$bench ne "model"}]]
            if {$bench eq "model"} {
                set source [expr {$source eq "" ? "model against transistors" : "model against $source"}]
            }
            dict set sources $bench $source
        }
        dict set record source [dict get $sources $bench]

        set row_values [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set other [lsearch -all -inline -not -exact -index 4 $row_values $gsel]
        if {[llength $other] > 0} {
            set ran [mode_name [lindex $other 0 4]]
            if {!$sim} {
                error "datasheet: $values_path:[lindex $other 0 5]: row $name is at gsel [mode_name $gsel]\
                    in $config_path, and this value at gsel $ran"
            }
            set row_values {}
            dict set record status "not run at gsel [mode_name $gsel] (the run has gsel $ran)"
            dict set record missing "not run"
        }
        if {[llength $row_values] > 0 && [dict get $entry worst] ne ""} {
            set index [worst [lmap item $row_values {lindex $item 2}] $low $high]
            set computed [lindex $row_values $index 2]
            set printed [dict get $entry worst]
            if {abs($computed - $printed) > 1e-4*abs($printed) + 1e-12} {
                error "datasheet: $context: worst of $name is $computed here and $printed in signoff's table"
            }
        }
        dict set record values $row_values
        lappend records $record
    }
    set index 0
    foreach entry $table {
        if {$index ni $taken} {
            error "datasheet: $table_path:[dict get $entry line]: row \"[dict get $entry about]\" is not in $config_path"
        }
        incr index
    }
    foreach name [dict keys $values] {
        if {$name ni [lmap record $records {dict get $record name}]} {
            error "datasheet: $values_path: row $name is not in $config_path"
        }
    }
    dict create corners $corners records $records config $config
}

# TABLES
proc datasheet::row_line {cells} {
    return "| [join $cells { | }] |"
}

# Least, typical (tt) and greatest of a row, and where its worst value is. A 3 sigma row
# gives mean - 3 sigma and mean + 3 sigma, so its typical figure is their mean.
proc datasheet::summary {record typical_corner} {
    set values [dict get $record values]
    if {[llength $values] == 0} {
        return [lrepeat 4 [dict get $record missing]]
    }
    set numbers [lmap item $values {lindex $item 2}]
    set low [dict get $record low]
    set high [dict get $record high]
    set index [worst $numbers $low $high]
    set where [lindex $values $index 3]

    set typical_items [lsearch -all -inline -index 0 $values $typical_corner]
    set typical_numbers [lmap item $typical_items {lindex $item 2}]
    if {[llength $typical_numbers] == 0} {
        set typical "not run at $typical_corner"
    } elseif {[dict get $record statistic] eq "3sigma"} {
        set typical [number [expr {[tcl::mathop::+ {*}$typical_numbers]/[llength $typical_numbers]}]]
    } else {
        set typical [number [lindex $typical_numbers [worst $typical_numbers $low $high]]]
    }
    list [number [tcl::mathfunc::min {*}$numbers]] $typical \
        [number [tcl::mathfunc::max {*}$numbers]] $where
}

# The rows of one gain setting, and of one origin unless origin is ""
proc datasheet::characteristics_table {records origin gsel typical_corner {power_down 0}} {
    variable power_down_rows
    set lines [list \
        [row_line {parameter unit limit minimum "typical (tt)" maximum "worst at" source status}] \
        [row_line [lrepeat 9 ---]]]
    foreach record $records {
        set listed [expr {[dict get $record name] in $power_down_rows}]
        if {$listed != $power_down} {
            continue
        }
        if {!$power_down && (($origin ne "" && [dict get $record origin] ne $origin) \
                || [dict get $record gsel] != $gsel)} {
            continue
        }
        lassign [summary $record $typical_corner] least typical greatest where
        lappend lines [row_line [list [label [dict get $record name] [dict get $record about]] \
            [dict get $record unit] [limit_text [dict get $record low] [dict get $record high]] \
            $least $typical $greatest $where [dict get $record source] \
            [status_text [dict get $record status]]]]
    }
    join $lines \n
}

# Every row at every corner, blank where the row is not specified. A row with qualifiers
# ("tramp=1e-06") gets a line for each, except a statistic row, whose label already says what
# its values are.
proc datasheet::corner_table {records corners} {
    set lines [list [row_line [list parameter unit limit {*}$corners]] \
        [row_line [lrepeat [expr {[llength $corners] + 3}] ---]]]
    foreach record $records {
        set values [dict get $record values]
        set qualifiers {}
        foreach item $values {
            if {[lindex $item 1] ni $qualifiers} {
                lappend qualifiers [lindex $item 1]
            }
        }
        if {[llength $qualifiers] == 0} {
            set qualifiers [list ""]
        }
        foreach qualifier $qualifiers {
            set text [label [dict get $record name] [dict get $record about]]
            if {$qualifier ne "" && [dict get $record statistic] eq ""} {
                append text ", $qualifier"
            }
            set cells [list $text [dict get $record unit] \
                [limit_text [dict get $record low] [dict get $record high]]]
            foreach corner $corners {
                set numbers {}
                foreach item $values {
                    if {[lindex $item 0] eq $corner && [lindex $item 1] eq $qualifier} {
                        lappend numbers [lindex $item 2]
                    }
                }
                if {[llength $numbers] == 0 && $corner ni [dict get $record corners]} {
                    lappend cells ""
                } elseif {[llength $numbers] == 0} {
                    lappend cells [expr {[llength $values] == 0 ? [dict get $record missing] : "not run"}]
                } elseif {[llength $numbers] == 1} {
                    lappend cells [number [lindex $numbers 0]]
                } else {
                    lappend cells "[number [tcl::mathfunc::min {*}$numbers]] to [number [tcl::mathfunc::max {*}$numbers]]"
                }
            }
            lappend lines [row_line $cells]
        }
    }
    join $lines \n
}

# Gain settings that rows of a bench are run at, the decks' own first
proc datasheet::bench_modes {records bench} {
    variable default_gsel
    set modes [list $default_gsel]
    foreach record $records {
        if {[dict get $record bench] eq $bench && [dict get $record gsel] ni $modes} {
            lappend modes [dict get $record gsel]
        }
    }
    return $modes
}

proc datasheet::model_block {run config config_path corners modes} {
    variable model_labels
    set lines {}
    set command ""
    foreach bench [dict get $config benches] {
        if {[dict get $bench name] eq "model" && [dict exists $bench command]} {
            set command [dict get $bench command]
        }
    }
    if {$command eq ""} {
        lappend lines "`$config_path` has no model bench yet."
    } elseif {[llength $modes] > 1} {
        lappend lines "The model bench runs `$command` at each corner, at gsel high and low."
    } else {
        lappend lines "The model bench runs `$command` at each corner."
    }
    foreach gsel $modes {
        set model [read_model $run $corners $gsel]
        if {[llength $modes] > 1} {
            lappend lines "" "With gsel [mode_name $gsel]:"
        }
        if {[dict size $model] == 0} {
            lappend lines "" [wrap "The run has no model logs at gsel [mode_name $gsel]\
                (command.log in spec/model), so every model figure there is not measured."]
        }
        set names [dict keys $model_labels]
        dict for {corner figures} $model {
            foreach name [dict keys $figures] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
        lappend lines "" [row_line [list figure unit {*}$corners]] \
            [row_line [lrepeat [expr {[llength $corners] + 2}] ---]]
        foreach name $names {
            if {[dict exists $model_labels $name]} {
                set cells [dict get $model_labels $name]
            } else {
                set cells [list $name ""]
            }
            foreach corner $corners {
                if {[dict exists $model $corner $name]} {
                    lappend cells [number [dict get $model $corner $name]]
                } else {
                    lappend cells "not measured"
                }
            }
            lappend lines [row_line $cells]
        }
    }
    join $lines \n
}

# Operating-point figures that the ac bench prints beside its rows, at every corner and in
# each gain setting that its rows run
proc datasheet::operating_table {run corners modes sim} {
    variable operating_labels
    log_table $run $corners $modes $sim ac $operating_labels
}

# The wake bench's own figures from its short case, in the gain setting of row wake_us. A
# configuration without that row has no wake table.
proc datasheet::wake_table {run corners records sim} {
    variable wake_labels
    if {"wake_us" ni [lmap record $records {dict get $record name}]} {
        return "No row of this configuration runs the wake bench."
    }
    log_table $run $corners {1} $sim wake $wake_labels
}

# Figures that a bench prints in its log, a line for each label and gain setting
proc datasheet::log_table {run corners modes sim bench labels} {
    set lines [list [row_line [list figure unit {*}$corners]] \
        [row_line [lrepeat [expr {[llength $corners] + 2}] ---]]]
    foreach gsel $modes {
        set logs [dict create]
        foreach corner $corners {
            set folder [mode_folder $run $bench $corner $gsel]
            if {$folder eq "" && $sim} {
                continue
            }
            if {$folder eq ""} {
                error "datasheet: [file join $run spec $bench]: no folder of $corner at gsel [mode_name $gsel]"
            }
            dict set logs $corner [read_log [file join $folder run.log] "$bench log"]
        }
        dict for {name text} $labels {
            lassign $text cells unit
            if {[llength $modes] > 1 && $gsel != [lindex $modes 0]} {
                append cells ", gsel [mode_name $gsel]"
            }
            set cells [list $cells $unit]
            foreach corner $corners {
                if {![dict exists $logs $corner]} {
                    lappend cells "not run"
                    continue
                }
                if {![dict exists $logs $corner $name]} {
                    error "datasheet: [file join [mode_folder $run $bench $corner $gsel] run.log]: no $name"
                }
                lappend cells [number [dict get $logs $corner $name]]
            }
            lappend lines [row_line $cells]
        }
    }
    join $lines \n
}

# A SPICE number with its scale suffix ("7.95n")
proc datasheet::spice_number {text context} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number suffix]
        || ![is_number $number]} {
        error "datasheet: $context: not a number: \"$text\""
    }
    if {$suffix eq ""} {
        return $number
    }
    expr {$number*[dict get $scales [string tolower $suffix]]}
}

# The coils as the ac deck of the typical corner at gsel high ran them: each instance of coil
# with its inductance parameter, and the series R of the coil subcircuit's formula
proc datasheet::coil_table {run corner sim} {
    set folder [mode_folder $run ac $corner 1]
    if {$folder eq "" && $sim} {
        return "The run has no ac deck of $corner at gsel high, so the coils are not listed."
    }
    if {$folder eq ""} {
        error "datasheet: [file join $run spec ac]: no folder of $corner at gsel high"
    }
    set path [file join $folder run.sp]
    set parameters [dict create]
    set instances {}
    set frequency ""
    set line_number 0
    foreach line [split [read_text $path "ac deck"] \n] {
        incr line_number
        set line [string trim $line]
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
                dict set parameters $name $value
            }
        } elseif {[regexp {^r\S*\s+\S+\s+\S+\s+\{2\*3\.14159265\*(\S+)\*l/(\S+)\}$} $line -> frequency quality]} {
            set frequency [spice_number $frequency $path:$line_number]
            set quality [spice_number $quality $path:$line_number]
        } elseif {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+coil\s+l=\{(\w+)\}$} $line -> instance a b name]} {
            lappend instances [list $instance $a $b $name $line_number]
        }
    }
    if {$frequency eq ""} {
        error "datasheet: $path: no coil subcircuit with r = {2*3.14159265*F*l/Q}"
    }
    if {[llength $instances] == 0} {
        error "datasheet: $path: no instance of coil"
    }
    set lines [list [row_line {instance node to inductance "series R" stage}] [row_line [lrepeat 6 ---]]]
    foreach item $instances {
        lassign $item instance a b name line_number
        if {![dict exists $parameters $name]} {
            error "datasheet: $path:$line_number: no .param $name"
        }
        set henry [spice_number [dict get $parameters $name] $path:$line_number]
        set stage [expr {[regexp {(\d+)$} $name -> digits] ? $digits : ""}]
        set ohm [expr {2*3.14159265*$frequency*$henry/$quality}]
        lappend lines [row_line [list $instance $b $a "[number [expr {$henry*1e9}]] nH" \
            "[format %.3g $ohm] ohm" $stage]]
    }
    join $lines \n
}

proc datasheet::run_block {run config_path sim} {
    if {$sim} {
        set values [file join $run spec values.csv]
        if {![file isfile $values]} {
            error "datasheet: cannot read signoff values: no file $values"
        }
        set date [clock format [file mtime $values] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
        set benches [lmap folder [lsort [glob -nocomplain -type d [file join $run spec *]]] {file tail $folder}]
        set text "The tables of this datasheet were written by `doc/datasheet.tcl` from `$run`, a\
            folder of `signoff sim $config_path` that ran the benches [join $benches {, }] and\
            finished $date (the time of its values.csv). A row that it did not run, or ran at the\
            other gsel only, reads \"not run\". `signoff sim` is not a sign-off."
        return [wrap [regsub -all {\s+} $text " "]]
    }
    set report [read_report $run]
    set command "signoff run $config_path"
    if {[dict get $report release]} {
        append command " --release"
    }
    set verdict "SIGNOFF [dict get $report verdict]"
    set text "The tables of this datasheet were written by `doc/datasheet.tcl` from the run in\
        `$run`, made by `$command` and finished [dict get $report date] (the time of its\
        report.json). Its last line was `$verdict`."
    if {[dict get $report verdict] ne "PASS"} {
        append text " `$verdict` is not a sign-off."
    }
    wrap [regsub -all {\s+} $text " "]
}

proc datasheet::wrap {text {width 95}} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    join $lines \n
}

# REWRITE
proc datasheet::replace_block {text name body path} {
    set begin "<!-- generated by doc/datasheet.tcl: $name -->"
    set end "<!-- end $name -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < 0 || $last < $first} {
        error "datasheet: $path: no block \"$name\" between \"$begin\" and \"$end\""
    }
    if {[string first $begin $text [expr {$first + 1}]] >= 0} {
        error "datasheet: $path: block \"$name\" appears twice"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    return "$head\n$body\n$tail"
}

proc datasheet::generate {run config_path datasheet_path {sim 0}} {
    if {![file isdirectory $run]} {
        error "datasheet: no run folder $run"
    }
    set run_text [run_block $run $config_path $sim]
    set collected [collect $run $config_path $sim]
    set corners [dict get $collected corners]
    set records [dict get $collected records]
    set typical_corner [lindex $corners 0]

    set low_rows "`$config_path` has no row at gsel low."
    if {0 in [lmap record $records {dict get $record gsel}]} {
        set low_rows [characteristics_table $records "" 0 $typical_corner]
    }
    set blocks [dict create \
        run $run_text \
        electrical [characteristics_table $records specification 1 $typical_corner] \
        electrical_low $low_rows \
        project [characteristics_table $records project 1 $typical_corner] \
        power_down [characteristics_table $records "" "" $typical_corner 1] \
        corners [corner_table $records $corners] \
        operating [operating_table $run $corners [bench_modes $records ac] $sim] \
        wake [wake_table $run $corners $records $sim] \
        coils [coil_table $run $typical_corner $sim] \
        model [model_block $run [dict get $collected config] $config_path $corners \
            [bench_modes $records model]]]

    set text [read_text $datasheet_path datasheet]
    dict for {name body} $blocks {
        set text [replace_block $text $name $body $datasheet_path]
    }
    set scratch "$datasheet_path.new"
    set channel [open $scratch w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $scratch $datasheet_path
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set arguments $::argv
    set sim 0
    if {[lindex $arguments 0] eq "--sim"} {
        set sim 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        puts stderr "usage: tclsh doc/datasheet.tcl ?--sim? RUN_FOLDER ?CONFIG? ?DATASHEET?\
            (defaults signoff/oveline.toml, doc/datasheet.md; --sim for a folder of signoff sim)"
        exit 2
    }
    lassign $arguments run config datasheet
    if {$config eq ""} {
        set config signoff/oveline.toml
    }
    if {$datasheet eq ""} {
        set datasheet doc/datasheet.md
    }
    if {[catch {datasheet::generate $run $config $datasheet $sim} message]} {
        puts stderr $message
        exit 1
    }
}
