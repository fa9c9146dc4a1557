# SIZES
set pair_w 42.0      ;# per quad unit
set pair_l 0.18
set pair_nf 4
set tail_w 500.0     ;# per side
set tail_l 0.5
set tail_nf 40
set tail_rows 2
set res_w 2.85
set res_l 1.73

set out_dir build/layout

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via areas are centred on (x, y), and Magic cuts them into arrays on GDS output.
# The m1 is carried past the via ends because a 0.23 um strip is narrower than the
# via and leaves via.5a without its overlap.
proc via1 {x y {w 0.26} {h 0.26}} {
    rect m1 [expr {$x - $w / 2}] [expr {$y - $h / 2 - 0.06}] [expr {$x + $w / 2}] [expr {$y + $h / 2 + 0.06}]
    rect via1 [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc via2 {x y {w 0.4} {h 0.4}} {
    rect via2 [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    rect m3 [expr {$x - $w / 2 - 0.05}] [expr {$y - $h / 2 - 0.05}] [expr {$x + $w / 2 + 0.05}] [expr {$y + $h / 2 + 0.05}]
}

# Stack from m1 to m3
proc via12 {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via1 $x $y 0.4 0.4
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via2 $x $y
}

proc hline {layer x1 x2 y h} {
    rect $layer $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}]
}

proc vline {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Finger pitch of the kit's nfet generator (contact to contact, snapped to 5 nm)
proc finger_pitch {l} {
    set half [expr {max($l, 0.185) / 2 + 0.145 + 0.145}]
    set half [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
    return [expr {2 * $half - 0.29}]
}

# The generators draw at the origin, so each device is a cell of its own, placed by
# its centre and flattened at the end
proc nfet_cell {name w l nf} {
    load $name
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w $w l $l nf $nf guard 0]]
    sky130::sky130_fd_pr__nfet_01v8_draw $params
}

proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}

# DERIVED GEOMETRY
set pair_fw [expr {$pair_w / $pair_nf}]
set tail_fw [expr {$tail_w / $tail_nf}]
set pair_pitch [finger_pitch $pair_l]
set tail_pitch [finger_pitch $tail_l]
set tail_real [expr {2 * $tail_nf / $tail_rows}]   ;# active fingers in one row
set tail_fingers [expr {$tail_real + 2}]           ;# with one dummy finger at each end
if {$tail_real % 8 != 0} {
    error "tail fingers per row must be a multiple of 8 for the A B B A drain order"
}
set res_pitch [expr {$res_w + 0.48}]
set pad_reach 0.39                                 ;# gate pad edge beyond the diffusion

# Quad: dummy, A, B, B, A, dummy (A is inp, M1 and M2; B is inn, M3 and M4)
set unit_gap 0.6
set pair_unit [expr {$pair_nf * $pair_pitch + 0.29}]
set dummy_nf 2
set dummy_unit [expr {$dummy_nf * $pair_pitch + 0.29}]
set b_x [expr {($pair_unit + $unit_gap) / 2}]
set a_x [expr {$b_x + $pair_unit + $unit_gap}]
set d_x [expr {$a_x + ($pair_unit + $dummy_unit) / 2 + $unit_gap}]
set pair_half [expr {$d_x + $dummy_unit / 2}]

set tail_half [expr {$tail_fingers * $tail_pitch / 2 + 0.145}]
set vbn_x [expr {$tail_half + 0.8}]
set ring_x [expr {$vbn_x + 1.6}]

# DEVICE CELLS
nfet_cell gain_stage_pair $pair_fw $pair_l $pair_nf
nfet_cell gain_stage_pair_dummy $pair_fw $pair_l $dummy_nf
nfet_cell gain_stage_tail $tail_fw $tail_l $tail_fingers
load gain_stage_loads
set params [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] \
    [dict create w $res_w l $res_l nx 7 guard 0]]
sky130::sky130_fd_pr__res_high_po_2p85_draw $params
load gain_stage_draw

set sp_x -1.0
set sn_x 1.0
set out_x [expr {2 * $res_pitch - 0.8}]
set inn_x [expr {$pair_half + 0.8}]
set inp_x [expr {$inn_x + 1.0}]

# Rows from the bottom up
set row_pitch [expr {$tail_fw + 2 * 1.05 + 0.6}]
set tail_y {}
for {set row 0} {$row < $tail_rows} {incr row} {
    lappend tail_y [expr {$row * $row_pitch}]
}
set tail_top [expr {[lindex $tail_y end] + $tail_fw / 2 + 1.05}]
set pair_y [expr {$tail_top + 0.6 + 1.85 + $pair_fw / 2}]
set pair_top [expr {$pair_y + $pair_fw / 2 + 1.85}]
set res_pad [expr {$res_l / 2 + 0.9975}]            ;# terminal pad centre from the body centre
set res_y [expr {$pair_top + 1.0 + $res_pad + 1.0}]
set res_top [expr {$res_y + $res_l / 2 + 2.02}]    ;# outer edge of the top pads

# TAILS
# One diffusion a row. Strips at odd positions and the two outer strips are vss; the
# drain strips between them go to sp and sn in the order A B B A, mirrored on the next row.
set tail_track_h [expr {($tail_fw - 0.4 - 0.6) / 3}]
for {set row 0} {$row < $tail_rows} {incr row} {
    set y [lindex $tail_y $row]
    place gain_stage_tail 0 $y
    set bottom [expr {$y - $tail_fw / 2}]
    set top [expr {$y + $tail_fw / 2}]
    set sp_track [expr {$top - 0.2 - $tail_track_h / 2}]
    set vss_track $y
    set sn_track [expr {$bottom + 0.2 + $tail_track_h / 2}]
    hline m2 [expr {-$tail_half}] $tail_half $sp_track $tail_track_h
    hline m2 [expr {-$ring_x - 0.4}] [expr {$ring_x + 0.4}] $vss_track $tail_track_h
    hline m2 [expr {-$tail_half}] $tail_half $sn_track $tail_track_h

    for {set strip 0} {$strip <= $tail_fingers} {incr strip} {
        set x [expr {($strip - $tail_fingers / 2.0) * $tail_pitch}]
        if {$strip == 0 || $strip == $tail_fingers || $strip % 2 == 1} {
            via1 $x $vss_track 0.26 [expr {$tail_track_h - 0.1}]
            continue
        }
        set drain [expr {$strip / 2 - 1}]
        set a_side [expr {($drain % 4 == 0 || $drain % 4 == 3) ^ ($row % 2)}]
        via1 $x [expr {$a_side ? $sp_track : $sn_track}] 0.26 [expr {$tail_track_h - 0.1}]
    }

    # Gate bars over the poly contacts at both ends, then m2 lines out to the vbn risers
    set first [expr {(1.5 - $tail_fingers / 2.0) * $tail_pitch}]
    set last [expr {-$first}]
    foreach side {1 -1} edge [list $top $bottom] {
        set pad_in [expr {$edge + $side * 0.16}]
        set line_y [expr {$edge + $side * 0.8}]
        rect m1 [expr {$first - 0.3}] [expr {min($pad_in, $edge + $side * 1.05)}] \
            [expr {$last + 0.3}] [expr {max($pad_in, $edge + $side * 1.05)}]
        hline m2 [expr {-$vbn_x - 0.35}] [expr {$vbn_x + 0.35}] $line_y 0.5
        for {set finger 1} {$finger <= $tail_real} {incr finger 4} {
            via1 [expr {($finger + 0.5 - $tail_fingers / 2.0) * $tail_pitch}] $line_y 0.26 0.4
        }
        via1 $last $line_y 0.26 0.4
        via2 [expr {-$vbn_x}] $line_y
        via2 $vbn_x $line_y

        # Dummy fingers: gate pad tied to the outer vss strip
        set pad_half [expr {max($tail_l - 0.16, 0.17) / 2 + 0.06}]
        foreach finger [list 0 [expr {$tail_fingers - 1}]] dir {-1 1} {
            set fx [expr {($finger + 0.5 - $tail_fingers / 2.0) * $tail_pitch}]
            set sx [expr {$fx + $dir * $tail_pitch / 2}]
            set y1 [expr {$edge - $side * 0.3}]
            set y2 [expr {$edge + $side * $pad_reach}]
            rect m1 [expr {$sx - 0.115}] [expr {min($y1, $y2)}] [expr {$sx + 0.115}] [expr {max($y1, $y2)}]
            set y1 [expr {$edge + $side * 0.16}]
            rect m1 [expr {min($sx - 0.115, $fx - $pad_half)}] [expr {min($y1, $y2)}] \
                [expr {max($sx + 0.115, $fx + $pad_half)}] [expr {max($y1, $y2)}]
        }
    }
}

set vbn_bottom [expr {[lindex $tail_y 0] - $tail_fw / 2 - 1.15}]
set vbn_top [expr {$tail_top + 0.05}]
foreach x [list [expr {-$vbn_x}] $vbn_x] {
    vline m3 $x $vbn_bottom $vbn_top 0.5
}

# PAIR
# Strips alternate source and drain with sources at the unit ends. Poly contacts of
# the kit's generator alternate top and bottom at this length, so each gate net has
# an m2 line on both sides of the row, joined by m3 risers beyond the dummies.
set pair_bottom [expr {$pair_y - $pair_fw / 2}]
set pair_top_edge [expr {$pair_y + $pair_fw / 2}]
set pair_track_h [expr {($pair_fw - 0.4 - 0.9) / 4}]
set track_top [expr {$pair_top_edge - 0.2 - $pair_track_h / 2}]
foreach net {outn outp sp sn} index {0 1 2 3} {
    set track($net) [expr {$track_top - $index * ($pair_track_h + 0.3)}]
    hline m2 [expr {-$out_x - 0.4}] [expr {$out_x + 0.4}] $track($net) $pair_track_h
}

set inner_top [expr {$pair_top_edge + 0.8}]
set outer_top [expr {$pair_top_edge + 1.6}]
set inner_bottom [expr {$pair_bottom - 0.8}]
set outer_bottom [expr {$pair_bottom - 1.6}]
hline m2 [expr {-$inn_x - 0.35}] [expr {$inn_x + 0.35}] $inner_top 0.5
hline m2 [expr {-$inp_x - 0.35}] [expr {$inp_x + 0.35}] $outer_top 0.5
hline m2 [expr {-$inp_x - 0.35}] [expr {$inp_x + 0.35}] $inner_bottom 0.5
hline m2 [expr {-$inn_x - 0.35}] [expr {$inn_x + 0.35}] $outer_bottom 0.5
set gate_line(inp,1) $outer_top
set gate_line(inp,-1) $inner_bottom
set gate_line(inn,1) $inner_top
set gate_line(inn,-1) $outer_bottom

foreach x [list [expr {-$a_x}] [expr {-$b_x}] $b_x $a_x] \
        gate {inp inn inn inp} source {sp sn sn sp} drain {outn outp outp outn} {
    place gain_stage_pair $x $pair_y
    for {set strip 0} {$strip <= $pair_nf} {incr strip} {
        set sx [expr {$x + ($strip - $pair_nf / 2.0) * $pair_pitch}]
        set net [expr {$strip % 2 ? $drain : $source}]
        via1 $sx $track($net) 0.26 [expr {$pair_track_h - 0.1}]
    }

    # Gate bars: odd fingers have their contact on top, even ones at the bottom
    set left [expr {$x - ($pair_nf / 2.0 - 0.5) * $pair_pitch}]
    set right [expr {$x + ($pair_nf / 2.0 - 0.5) * $pair_pitch}]
    foreach side {1 -1} edge [list $pair_top_edge $pair_bottom] {
        set line_y $gate_line($gate,$side)
        set pad_in [expr {$edge + $side * 0.16}]
        set reach [expr {$line_y + $side * 0.25}]
        rect m1 [expr {$left - 0.2}] [expr {min($pad_in, $reach)}] [expr {$right + 0.2}] [expr {max($pad_in, $reach)}]
        via1 $x $line_y 0.6 0.4
    }
}

foreach x [list [expr {-$d_x}] $d_x] dir {-1 1} {
    place gain_stage_pair_dummy $x $pair_y
    set half [expr {$dummy_nf * $pair_pitch / 2 + 0.115}]
    rect m1 [expr {$x - $half}] [expr {$pair_bottom - $pad_reach}] [expr {$x + $half}] [expr {$pair_top_edge + $pad_reach}]
    set outer [expr {$x + $dir * $half}]
    rect m1 [expr {min($outer, $dir * $ring_x)}] [expr {$pair_y - 0.5}] [expr {max($outer, $dir * $ring_x)}] [expr {$pair_y + 0.5}]
}

foreach dir {-1 1} {
    set x [expr {$dir * $inp_x}]
    vline m3 $x [expr {$inner_bottom - 0.35}] [expr {$outer_top + 0.35}] 0.5
    via2 $x $outer_top
    via2 $x $inner_bottom
    set x [expr {$dir * $inn_x}]
    vline m3 $x [expr {$outer_bottom - 0.35}] [expr {$inner_top + 0.35}] 0.5
    via2 $x $inner_top
    via2 $x $outer_bottom
}

# RESISTORS
# Dummy, R1 (outn to ln), R3 to R5 (sp to sn), R2 (outp to lp), dummy
place gain_stage_loads 0 $res_y
set pad_half [expr {$res_w / 2 - 0.02}]
set res_low [expr {$res_y - $res_pad}]
set res_high [expr {$res_y + $res_pad}]

foreach index {0 6} dir {-1 1} {
    set x [expr {($index - 3) * $res_pitch}]
    rect m1 [expr {$x - $pad_half}] [expr {$res_low - 0.5}] [expr {$x + $pad_half}] [expr {$res_high + 0.5}]
    set outer [expr {$x + $dir * $pad_half}]
    rect m1 [expr {min($outer, $dir * $ring_x)}] [expr {$res_y - 0.5}] [expr {max($outer, $dir * $ring_x)}] [expr {$res_y + 0.5}]
}

# Degeneration units share their pads: sp at the bottom, sn on top
set x1 [expr {-$res_pitch - $pad_half}]
set x2 [expr {$res_pitch + $pad_half}]
rect m1 $x1 [expr {$res_low - 0.5}] $x2 [expr {$res_low + 0.5}]
rect m1 $x1 [expr {$res_high - 0.5}] $x2 [expr {$res_high + 0.5}]

# RISERS
# sp and sn run from the lowest tail row to the degeneration pads, the outputs from
# the pair to the load pads.
set riser_bottom [expr {[lindex $tail_y 0] - $tail_fw / 2 + 0.1}]
foreach net {sp sn} x [list $sp_x $sn_x] end [list $res_low $res_high] {
    vline m3 $x $riser_bottom [expr {$end + 0.3}] 0.6
    via2 $x $track($net) 0.4 [expr {$pair_track_h - 0.2}]
    via12 $x $end
}
foreach y $tail_y {
    set sp_track [expr {$y + $tail_fw / 2 - 0.2 - $tail_track_h / 2}]
    set sn_track [expr {$y - $tail_fw / 2 + 0.2 + $tail_track_h / 2}]
    via2 $sp_x $sp_track 0.4 [expr {$tail_track_h - 0.2}]
    via2 $sn_x $sn_track 0.4 [expr {$tail_track_h - 0.2}]
}

foreach net {outn outp} x [list [expr {-$out_x}] $out_x] {
    vline m3 $x [expr {$track($net) - 0.5}] [expr {$res_low + 0.3}] 0.6
    via2 $x $track($net) 0.4 [expr {$pair_track_h - 0.2}]
    via12 $x $res_low
}

# Load tops, ln and lp
foreach x [list [expr {-2 * $res_pitch}] [expr {2 * $res_pitch}]] {
    via12 $x $res_high
    vline m3 $x [expr {$res_high - 0.3}] [expr {$res_top + 1.5}] 0.6
}

# SUBSTRATE RING
set ring_bottom [expr {[lindex $tail_y 0] - $tail_fw / 2 - 3.0}]
set ring_top [expr {$res_top + 2.5}]
box values 0um [expr {($ring_bottom + $ring_top) / 2}]um 0um [expr {($ring_bottom + $ring_top) / 2}]um
set params [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
    sub_type psub viagt 90 viagb 90 viagl 90 viagr 90]]
sky130::guard_ring [expr {2 * $ring_x}] [expr {$ring_top - $ring_bottom}] $params
rect m1 [expr {-$ring_x - 0.4}] [expr {$ring_bottom - 0.4}] [expr {-$ring_x + 0.4}] [expr {$ring_top + 0.4}]
rect m1 [expr {$ring_x - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_x + 0.4}] [expr {$ring_top + 0.4}]
rect m1 [expr {-$ring_x - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_x + 0.4}] [expr {$ring_bottom + 0.4}]
rect m1 [expr {-$ring_x - 0.4}] [expr {$ring_top - 0.4}] [expr {$ring_x + 0.4}] [expr {$ring_top + 0.4}]

# Tap rows between the tail rows and under the pair, for the latch-up distance
set tap_rows {}
for {set row 1} {$row < $tail_rows} {incr row} {
    lappend tap_rows [expr {([lindex $tail_y [expr {$row - 1}]] + [lindex $tail_y $row]) / 2}]
}
lappend tap_rows [expr {[lindex $tail_y end] + $tail_fw / 2 + 1.6}]
foreach y $tap_rows {
    box values 0um ${y}um 0um ${y}um
    sky130::draw_contact [expr {2 * $ring_x - 1.6}] 0 0.12 0.08 0.17 psd psc li horz
    rect psd [expr {-$ring_x}] [expr {$y - 0.205}] [expr {-$ring_x + 1.0}] [expr {$y + 0.205}]
    rect psd [expr {$ring_x - 1.0}] [expr {$y - 0.205}] $ring_x [expr {$y + 0.205}]
    rect li [expr {-$ring_x}] [expr {$y - 0.165}] $ring_x [expr {$y + 0.165}]
}

foreach y $tail_y {
    foreach x [list [expr {-$ring_x}] $ring_x] {
        via1 $x $y 0.6 2.0
    }
}

# PORTS
pin vss m1 [expr {-$ring_x - 0.4}] [expr {$ring_bottom - 0.4}] [expr {-$ring_x + 0.4}] [expr {$ring_bottom + 0.4}]
pin inp m3 [expr {-$inp_x - 0.25}] [expr {$pair_y - 0.25}] [expr {-$inp_x + 0.25}] [expr {$pair_y + 0.25}]
pin inn m3 [expr {$inn_x - 0.25}] [expr {$pair_y - 0.25}] [expr {$inn_x + 0.25}] [expr {$pair_y + 0.25}]
pin outp m3 [expr {$out_x - 0.3}] [expr {$pair_top}] [expr {$out_x + 0.3}] [expr {$pair_top + 0.5}]
pin outn m3 [expr {-$out_x - 0.3}] [expr {$pair_top}] [expr {-$out_x + 0.3}] [expr {$pair_top + 0.5}]
pin lp m3 [expr {2 * $res_pitch - 0.3}] [expr {$res_top + 1.0}] [expr {2 * $res_pitch + 0.3}] [expr {$res_top + 1.5}]
pin ln m3 [expr {-2 * $res_pitch - 0.3}] [expr {$res_top + 1.0}] [expr {-2 * $res_pitch + 0.3}] [expr {$res_top + 1.5}]
pin vbn m3 [expr {-$vbn_x - 0.25}] [expr {$vbn_bottom}] [expr {-$vbn_x + 0.25}] [expr {$vbn_bottom + 0.5}]

# OUTPUT
flatten gain_stage
load gain_stage
file mkdir $out_dir
gds write $out_dir/gain_stage.gds
quit -noprompt
