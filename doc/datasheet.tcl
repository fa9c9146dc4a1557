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
    }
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
    variable table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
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
    if {$section ni {spec corner bench}} {
        return $config
    }
    if {![dict exists $entry name]} {
        error "datasheet: $path: a \[\[$section\]\] entry has no name"
    }
    switch -- $section {
        spec {
            foreach key {about figure} {
                if {![dict exists $entry $key]} {
                    error "datasheet: $path: row [dict get $entry name] has no $key"
                }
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

# signoff's spec/table.md, keyed by the row's about text
proc datasheet::read_table {path} {
    variable table_header
    set rows [dict create]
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
        if {[dict exists $rows $about]} {
            error "datasheet: $path:$line_number: row \"$about\" appears twice"
        }
        if {$worst ne "" && ![is_number $worst]} {
            error "datasheet: $path:$line_number: worst value is not a number: \"$worst\""
        }
        dict set rows $about [dict create limit $limit worst $worst unit $unit status $status \
            line $line_number]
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

# The corner is the first word of signoff's "where" field, and the rest qualifies it
# ("tramp=1e-06", "3sigma of 30 samples").
proc datasheet::split_where {where corners context} {
    if {![regexp {^([A-Za-z0-9_]+)[ ,]*(.*)$} $where -> corner qualifier] || $corner ni $corners} {
        error "datasheet: $context: \"$where\" does not start with a corner of the configuration"
    }
    list $corner $qualifier
}

# Row name -> list of {corner qualifier value where}, in file order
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
        lassign [split_where $where $corners $path:$line_number] corner qualifier
        dict lappend values $name [list $corner $qualifier $value $where]
    }
    if {!$seen_header} {
        error "datasheet: $path: empty"
    }
    return $values
}

# Corner -> name -> value, from each spec/model/CORNER/command.log that exists
proc datasheet::read_model {run corners} {
    set model [dict create]
    foreach corner $corners {
        set path [file join $run spec model $corner command.log]
        if {![file exists $path]} {
            continue
        }
        dict set model $corner [read_log $path "model log"]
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

# One record a row: the configuration's entry, signoff's table row, its values and source
proc datasheet::collect {run config_path} {
    set config [read_config $config_path]
    set corners [dict get $config corners]
    if {[llength $corners] == 0} {
        error "datasheet: $config_path: no corners"
    }
    set table_path [file join $run spec table.md]
    set table [read_table $table_path]
    set values [read_values [file join $run spec values.csv] $corners]

    set records {}
    set sources [dict create]
    set abouts {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set about [dict get $row about]
        if {![dict exists $table $about]} {
            error "datasheet: $table_path: no row for $name (\"$about\")"
        }
        lappend abouts $about
        set entry [dict get $table $about]
        set context "$table_path:[dict get $entry line]"
        lassign [parse_limit [dict get $entry limit] $context] low high

        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $sources $bench]} {
            set source [bench_source $run $bench [expr {$bench ne "model"}]]
            if {$bench eq "model"} {
                set source [expr {$source eq "" ? "model against transistors" : "model against $source"}]
            }
            dict set sources $bench $source
        }

        set row_values [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        if {[llength $row_values] > 0 && [dict get $entry worst] ne ""} {
            set index [worst [lmap item $row_values {lindex $item 2}] $low $high]
            set computed [lindex $row_values $index 2]
            set printed [dict get $entry worst]
            if {abs($computed - $printed) > 1e-4*abs($printed) + 1e-12} {
                error "datasheet: $context: worst of $name is $computed here and $printed in signoff's table"
            }
        }
        lappend records [dict create name $name about $about origin [dict get $row origin] \
            statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : ""}] \
            unit [dict get $entry unit] low $low high $high status [dict get $entry status] \
            source [dict get $sources $bench] values $row_values]
    }
    dict for {about entry} $table {
        if {$about ni $abouts} {
            error "datasheet: $table_path:[dict get $entry line]: row \"$about\" is not in $config_path"
        }
    }
    foreach name [dict keys $values] {
        if {$name ni [lmap record $records {dict get $record name}]} {
            error "datasheet: [file join $run spec values.csv]: row $name is not in $config_path"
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
        return [lrepeat 4 "not measured"]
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

proc datasheet::characteristics_table {records origin typical_corner} {
    set lines [list \
        [row_line {parameter unit limit minimum "typical (tt)" maximum "worst at" source status}] \
        [row_line [lrepeat 9 ---]]]
    foreach record $records {
        if {[dict get $record origin] ne $origin} {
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

# Every row at every corner. A row with qualifiers ("tramp=1e-06") gets a line for each,
# except a statistic row, whose label already says what its values are.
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
                if {[llength $numbers] == 0} {
                    lappend cells [expr {[llength $values] == 0 ? "not measured" : ""}]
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

proc datasheet::model_block {run config config_path corners} {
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
    } else {
        lappend lines "The model bench runs `$command` at each corner."
    }
    set model [read_model $run $corners]
    if {[dict size $model] == 0} {
        lappend lines "" [wrap "The run has no model logs (spec/model/CORNER/command.log), so every\
            model figure is not measured."]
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
    join $lines \n
}

# Operating-point figures that the ac bench prints beside its rows, at every corner
proc datasheet::operating_table {run corners} {
    variable operating_labels
    set lines [list [row_line [list figure unit {*}$corners]] \
        [row_line [lrepeat [expr {[llength $corners] + 2}] ---]]]
    set logs [dict create]
    foreach corner $corners {
        dict set logs $corner [read_log [file join $run spec ac $corner run.log] "ac log"]
    }
    dict for {name text} $operating_labels {
        set cells $text
        foreach corner $corners {
            if {![dict exists $logs $corner $name]} {
                error "datasheet: [file join $run spec ac $corner run.log]: no $name"
            }
            lappend cells [number [dict get $logs $corner $name]]
        }
        lappend lines [row_line $cells]
    }
    join $lines \n
}

proc datasheet::run_block {run config_path} {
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

proc datasheet::generate {run config_path datasheet_path} {
    if {![file isdirectory $run]} {
        error "datasheet: no run folder $run"
    }
    set collected [collect $run $config_path]
    set corners [dict get $collected corners]
    set records [dict get $collected records]
    set typical_corner [lindex $corners 0]

    set blocks [dict create \
        run [run_block $run $config_path] \
        electrical [characteristics_table $records specification $typical_corner] \
        project [characteristics_table $records project $typical_corner] \
        corners [corner_table $records $corners] \
        operating [operating_table $run $corners] \
        model [model_block $run [dict get $collected config] $config_path $corners]]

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
    if {$::argc < 1 || $::argc > 3} {
        puts stderr "usage: tclsh doc/datasheet.tcl RUN_FOLDER ?CONFIG? ?DATASHEET?\
            (defaults signoff/oveline.toml, doc/datasheet.md)"
        exit 2
    }
    set run [lindex $::argv 0]
    set config signoff/oveline.toml
    set datasheet doc/datasheet.md
    if {$::argc >= 2} {
        set config [lindex $::argv 1]
    }
    if {$::argc == 3} {
        set datasheet [lindex $::argv 2]
    }
    if {[catch {datasheet::generate $run $config $datasheet} message]} {
        puts stderr $message
        exit 1
    }
}
