# Command bench "model": fits the real-number model from block runs at signoff's corner and gain
# mode and takes its power-down level and wake-up time from the whole amplifier's wake deck,
# runs it in Icarus in that mode, runs the whole amplifier's ac deck on the transistors in the
# same mode and prints bw_err_pct. Figures go to stdout as "name = value". Everything else goes
# to fit.log in the run folder.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure modelfit.tcl]
source [file join $root measure response.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "fit: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set log [open [file join $dir fit.log] w]

proc note {text} {
    puts $::log $text
    flush $::log
}

# GAIN MODE
# signoff sets SIGNOFF_GSEL only for a row with at = {gsel = ...}. Without it the run is in the
# decks' own mode, .param gsel=1.
set gsel 1
if {[info exists env(SIGNOFF_GSEL)]} {
    set value $env(SIGNOFF_GSEL)
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        puts stderr "fit: SIGNOFF_GSEL is \"$value\", not 0 or 1"
        exit 1
    }
    set gsel [expr {$value == 1 ? 1 : 0}]
}
set mode [expr {$gsel ? "high" : "low"}]
note "corner $corner, gsel $gsel ($mode gain)"

# SPICE RUNS
# A block deck keeps its title, gets signoff's header and netlist, and has its project
# includes made absolute. Every parameter in params replaces the deck's own .param line, which
# must be there. Every "name = value" line of its log comes back as a dict.
proc spice_run {deck {params {}}} {
    global root dir env
    set name [file rootname [file tail $deck]]
    set source_dir [file dirname [file normalize $deck]]
    set lines [split [wave::read_text $deck deck fit] \n]

    set out [open [file join $dir $name.sp] w]
    puts $out [lindex $lines 0]
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join $source_dir $path]]"
        }
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> param] && [dict exists $params $param]} {
            set line ".param $param=[dict get $params $param]"
            dict unset params $param
        }
        puts $out $line
    }
    close $out
    if {[dict size $params]} {
        error "fit: $name has no .param line for [join [dict keys $params] {, }]"
    }

    set status [catch {
        exec env SPICE_USERINIT_DIR=$dir ngspice -b [file join $dir $name.sp] \
            > [file join $dir $name.log] 2>@1
    } message]
    set text [wave::read_text [file join $dir $name.log] "ngspice log" fit]
    if {$status} {
        error "fit: ngspice failed on $name: $message"
    }
    # A gmin stepping that fails hands the operating point to source stepping, whose own
    # failure is still caught.
    set checked [regsub -all -line {^Warning: (Dynamic|True) gmin stepping failed$} $text ""]
    foreach pattern {{(?n)^Error} {(?n)^\s*Error:} {(?n)failed} {(?n)no convergence}} {
        if {[regexp -nocase $pattern $checked match]} {
            error "fit: $name.log has \"[string trim $match]\""
        }
    }
    set figures [modelfit::log_figures $text]
    note "$name: $figures"
    return $figures
}

proc figure {figures key deck} {
    if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
        error "fit: $deck printed no number for $key"
    }
    dict get $figures $key
}

# MODEL RUN
# Tones of 1 mV at 10 MHz, 100 MHz and 60 a decade from 0.5 to 8 GHz for the gain and the
# bandwidth, then rising amplitudes at 100 MHz for the compression, up to 0.5 V because low gain
# compresses near 0.3 V. Returns gain_db, bw_hz and p1db_v (input amplitude, differential).
proc model_response {parameter_file gsel} {
    global root dir
    set tones [open [file join $dir tones.txt] w]
    puts $tones "10e6 0.001\n100e6 0.001"
    for {set k 0} {$k <= 72} {incr k} {
        puts $tones [format "%.6g 0.001" [expr {0.5e9*10**($k/60.0)}]]
    }
    foreach amplitude {0.02 0.04 0.06 0.07 0.08 0.09 0.1 0.11 0.12 0.13 0.14 0.15 0.16 0.18 0.2
                       0.23 0.25 0.27 0.29 0.31 0.33 0.35 0.4 0.45 0.5} {
        puts $tones "100e6 $amplitude"
    }
    close $tones

    set binary [file join $dir tones.vvp]
    exec iverilog -g2012 -o $binary [file join $root model oveline.sv] \
        [file join $root model oveline_tones.sv] 2>@1
    set status [catch {
        exec vvp -n $binary +[expr {$gsel ? "oveline_params" : "oveline_params_low"}]=$parameter_file \
            +gsel=$gsel +tones=[file join $dir tones.txt] > [file join $dir tones.log] 2>@1
    } message]
    set text [wave::read_text [file join $dir tones.log] "model log" fit]
    if {$status || [regexp -nocase {fatal|error} $text]} {
        error "fit: the model's tone run failed: $message"
    }
    set lines [join [regexp -all -inline -line {^tone .*$} $text] \n]
    set response [response::parse $lines tones.log]
    dict create gain_db [response::db [response::low_gain $response]] \
        bw_hz [response::bandwidth $response] \
        p1db_v [response::compression $response 100e6]
}

set init [open [file join $dir .spiceinit] w]
puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $init

set blocks [file join $root model blocks]
cd $dir

# BLOCK RUNS
# Every deck with a gain stage runs in the mode of this run. The buffer has none.
set stage1 [spice_run [file join $blocks stage1.sp] [dict create gsel $gsel]]
set o1_cm [figure $stage1 o1_cm_v stage1]
set stage2 [spice_run [file join $blocks stage2.sp] [dict create o1_cm $o1_cm gsel $gsel]]
set o2_cm [figure $stage2 o2_cm_v stage2]
set buffer [spice_run [file join $blocks buffer.sp] [dict create o2_cm $o2_cm]]
set out_cm [figure $buffer out_cm_v buffer]
spice_run [file join $blocks loop.sp] [dict create out_cm $out_cm gsel $gsel]
spice_run [file join $blocks chain_dc.sp] [dict create gsel $gsel]

# SECTION FITS
# Each section is fitted from 10 MHz to 1.3 times the -3 dB frequency of the blocks' product,
# where the bandwidth is decided.
set responses [lmap name {stage1 stage2 buffer} {modelfit::read_ac ${name}_ac.txt 1 0}]
set blocks_bw [modelfit::corner_3db [modelfit::product $responses]]
set sections {}
foreach response $responses kind {stage stage pole} name {stage1 stage2 buffer} {
    set band [modelfit::band $response 10e6 [expr {1.3*$blocks_bw}]]
    set section [modelfit::$kind $band]
    set worst [modelfit::worst_error $section $band]
    note "$name fit: $section, worst magnitude error [format %.2f [expr {100*$worst}]]%"
    lappend sections $section
}
lassign $sections section1 section2 section_buffer

# LOOP FIT
# The integrator's DC gain and pole from its response up to 100 kHz, where the loop gain
# crosses unity; the aux gain from its lowest frequency.
set integrator [modelfit::read_ac loop_ac.txt 2 0]
set aux [modelfit::read_ac loop_ac.txt 2 1]
set integrator_sign [expr {[lindex $integrator 1 0] < 0 ? -1.0 : 1.0}]
set integrator [list [lindex $integrator 0] \
    [lmap x [lindex $integrator 1] {expr {$integrator_sign*$x}}] \
    [lmap x [lindex $integrator 2] {expr {$integrator_sign*$x}}]]
set integrator_fit [modelfit::integrator [modelfit::band $integrator 0.5 100e3]]
note "integrator fit: $integrator_fit, sign $integrator_sign"
set aux_gain [lindex $aux 1 0]

# COMPRESSION FIT
# The tanh is fitted up to the forward path's own 1 dB compression, at stage 2's output.
lassign [modelfit::odd_part [modelfit::read_rows chain_dc.txt 2]] slope inputs outputs
set ckt_p1db [modelfit::compression_point $slope $inputs $outputs]
set ceiling [expr {$slope*$ckt_p1db*10.0**(-1.0/20.0)}]
set input_limit [modelfit::tanh_limit $slope $inputs $outputs $ceiling]
note "forward path at DC: slope $slope, 1 dB compression at $ckt_p1db V, input limit $input_limit V"

# WAKE-UP ON TRANSISTORS
# Case 0 powers down from the settled state, so the integrator holds a real correction. A
# 20 us window holds the wake-up at every corner and halves the run; the end of the boost and
# the long cases are the rows' own.
set wake [modelfit::wake [spice_run [file join $root benches wake.sp] \
    [dict create gsel $gsel wake_case 0 window 20e-6]]]
note "wake parameters: $wake"

# PARAMETERS
set parameters [modelfit::parameters $section1 $section2 $section_buffer \
    [expr {$input_limit*[dict get $section1 gain]*[dict get $section2 gain]}] \
    $aux_gain [expr {$integrator_sign*[dict get $integrator_fit gain]}] \
    [dict get $integrator_fit fp_hz] $out_cm $wake]
set parameter_file [file join $dir [expr {$gsel ? "oveline_$corner.par" : "oveline_${corner}_low.par"}]]
modelfit::write_parameters $parameter_file "$corner, gsel = $gsel ($mode gain)" $parameters

# MODEL IN ICARUS
set model [model_response $parameter_file $gsel]

# WHOLE AMPLIFIER ON TRANSISTORS
set whole [spice_run [file join $root benches ac.sp] [dict create gsel $gsel]]
set ckt_gain [figure $whole gain_db ac]
set ckt_bw [expr {1e9*[figure $whole bw_ghz ac]}]

# FIGURES
set model_bw [dict get $model bw_hz]
puts [format "bw_err_pct = %.4g" [expr {100.0*abs($model_bw - $ckt_bw)/$ckt_bw}]]
puts [format "model_gain_db = %.5g" [dict get $model gain_db]]
puts [format "ckt_gain_db = %.5g" $ckt_gain]
puts [format "model_bw_ghz = %.5g" [expr {$model_bw/1e9}]]
puts [format "ckt_bw_ghz = %.5g" [expr {$ckt_bw/1e9}]]
puts [format "blocks_bw_ghz = %.5g" [expr {$blocks_bw/1e9}]]
puts [format "model_p1db_in_mv = %.5g" [expr {1e3*[dict get $model p1db_v]}]]
puts [format "ckt_p1db_in_mv = %.5g" [expr {1e3*$ckt_p1db}]]
puts [format "model_wake_us = %.5g" [expr {1e6*[dict get $parameters wake_s]}]]
