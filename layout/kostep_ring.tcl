# device sizes, one row per device: name, kind, width, length, fingers, drain gate source
# (nmos, pmos, hvnmos), plus ends (rppd, rhigh) or top and bottom plate (cmim); pmos bulks are
# vdd12 and nmos bulks the substrate

# ring stage rows, each split at the middle gap where the ring ports rise; the right halves are
# drawn sideways so that both outputs see the same wiring, and the dummy stage's pair is shorted
# out of LVS
set stage_lower {
    {m1 nmos 20 0.13 5 {outn inp tail}}
    {m6 nmos 20 0.13 4 {outn outp cross}}
}
set stage_lower_right {
    {m7 nmos 20 0.13 4 {outp outn cross}}
    {m2 nmos 20 0.13 5 {outp inn tail}}
}
set stage_upper {
    {m3 pmos 24.9 0.2 12 {outn vbp vdd12}}
}
set stage_upper_right {
    {m4 pmos 24.9 0.2 12 {outp vbp vdd12}}
}

# tail units in two columns, one drain net a column
set stage_tails {}
foreach unit {0 1 2 3 4 5 6 7 8 9} {
    lappend stage_tails [list m5_$unit nmos 12 3 3 {tail vtail vss}] 0
}
foreach unit {0 1 2 3 4 5 6 7 8} {
    lappend stage_tails [list m8_$unit nmos 12 3 3 {cross vtail vss}] 1
}
lappend stage_tails {m9 nmos 8 3 2 {cross vtail vss}} 1

set replica_devices {
    {m2 pmos 2.53 0.2 2 {out fb vdd12}}
    {m1 nmos 2 0.13 1 {out vdd12 tail}}
    {m4 nmos 2.07 0.13 1 {out vdd12 cross}}
    {m3 nmos 12 3 3 {tail vtail vss}}
    {m11 nmos 12 3 3 {cross vtail vss}}
    {m7 pmos 3 1 1 {d1 d1 vdd12}}
    {m8 pmos 3 1 1 {vbp d1 vdd12}}
    {m5 hvnmos 8 0.45 2 {d1 out ota}}
    {m6 hvnmos 8 0.45 2 {vbp vx ota}}
    {m10 nmos 40 0.5 4 {ota irep vss}}
    {m9 nmos 20 0.5 2 {irep irep vss}}
    {r1 rppd 1 100 1 {vref vx}}
    {r2 rppd 1 100 1 {vx vmid}}
    {r3 rppd 1 100 1 {vmid vss}}
    {c1 cmim 36.5 36.5 1 {vx vdd12}}
    {c2 cmim 36.5 36.5 1 {vbp vdd12}}
}

# combiner slice, drawn once and placed under each stage; t and d are the stage outputs on the
# tap and the dummy side, and the couplings come first, tap side left
set slice_couplings {
    {c10 cmim 8.2 16.1 1 {t it}}
    {c11 cmim 8.2 16.1 1 {d id}}
}
set slice_upper_left {}
set slice_upper_right {
    {r30 rppd 1 4.2 1 {vdd12 tg}}
    {r31 rppd 1 4.2 1 {vdd12 dg}}
    {r20 rhigh 0.5 18.3 1 {it dg}}
    {r21 rhigh 0.5 18.3 1 {id tg}}
}
set slice_preamp {
    {m10 nmos 12 0.2 4 {dg it ptail}}
    {m11 nmos 12 0.2 4 {tg id ptail}}
}
set slice_pair {
    {m30 nmos 20 0.13 8 {sum tg tail}}
    {m31 nmos 20 0.13 8 {dummy dg tail}}
}

# tails of unit devices on itap: name, drain, units, units a device, side of the drain wires
# they stand on
set tail_unit {4 1}
set slice_tails {
    {m20 ptail 40 10 left}
    {m40 tail 27 9 right}
}

# trunk bands of the slice, and the nets that run its whole width to the next slice
set upper_band {tg dg id it vdd12 vss}
set lower_band {vss itap ptail tail}
set slice_shared {vss vdd12 itap}

# combiner parts outside the slices: the loads of the summing and dummy nodes, and the diode
set combiner_loads {
    {r1 rppd 6 7.8 1 {vdd12 sum}}
    {r2 rppd 6 7.8 1 {vdd12 dummy}}
}
set combiner_diode {m1 nmos 4 1 1 {itap itap vss}}

# each slice under the stage that drives it, with that stage's outputs on the tap and dummy side
set slices {
    slice1 {stage3 outn outp}
    slice2 {stage2 outp outn}
    slice3 {stage1 outn outp}
}

# grid and pitches in um
set device_gap 2.5
set stage_gap 1.5
set trunk_pitch 1.0
set slot_pitch 0.8
set track_pitch 1.0

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

# mirror is the axis of the device being drawn sideways, or empty
set mirror ""

proc rect {layer x1 y1 x2 y2} {
    global mirror
    if {$mirror ne ""} {
        set x1 [expr {2 * $mirror - $x1}]
        set x2 [expr {2 * $mirror - $x2}]
    }
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# via stacks are drawn 0.3 by 0.5 um so that a lone pad meets the metal area rule
proc stack {layers x y {reach 0.35}} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.15}] [expr {$y + min($reach, -0.15)}] [expr {$x + 0.15}] [expr {$y + max($reach, 0.15)}]
    }
}

proc square {layers x y {half 0.15}} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# label positions and frame of a generated device
proc device_shape {cell} {
    writeall force $cell
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set labels {}
    set unit 0.01
    set section ""
    set extent {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {continue}
        if {[lindex $line 0] eq "rect" && $section ne "checkpaint"} {
            lassign [lrange $line 1 4] x1 y1 x2 y2
            if {$extent eq ""} {set extent [list $x1 $y1 $x2 $y2]}
            lassign $extent left bottom right top
            set extent [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
        }
        if {[lindex $line 0] eq "rlabel"} {
            lassign [lrange $line 2 3] x y
            lappend labels [lindex $line 7] [list $x $y]
        }
        if {[string match "string FIXED_BBOX*" $line]} {
            set frame [lrange $line 2 5]
        }
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]
        }
    }
    if {![info exists frame]} {set frame $extent}
    set frame [lmap value $frame {expr {$value * $unit}}]
    set labels [lmap {name position} $labels {list $name [lmap value $position {expr {$value * $unit}}]}]
    return [list $frame [concat {*}$labels]]
}

proc first_label {labels args} {
    foreach name $args {
        foreach {key position} $labels {
            if {$key eq $name} {return $position}
        }
    }
    error "no label [join $args { or }]"
}

# diffusion stripes alternate drain and source from the left; the generator leaves the last one unlabelled
proc stripes {labels fingers parity} {
    set first [lindex [first_label $labels D0 D] 0]
    set pitch [expr {[lindex [first_label $labels S1 S] 0] - $first}]
    set xs {}
    for {set index $parity} {$index <= $fingers} {incr index 2} {
        lappend xs [expr {$first + $index * $pitch}]
    }
    return $xs
}

# one device at lower left x, y, drawn sideways when flip is set; returns its width and pins as net x y
proc place_device {cell_name device x y {flip 0}} {
    global mirror
    lassign $device name kind width length fingers nets
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    switch $kind {
        nmos - pmos - hvnmos {
            set generator [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos hvnmos sg13_hv_nmos} $kind]
            set generator sg13g2::$generator
            set parameters [dict merge [${generator}_defaults] [list w [snap [expr {double($width) / $fingers}]] \
                l $length nf $fingers guard 1 botc 0 conn_gates 1 viagate 0 set_y_to_guard 0.8]]
        }
        rppd - rhigh {
            set generator sg13g2::$kind
            set parameters [dict merge [${generator}_defaults] [list w $width l $length bar 0]]
        }
        cmim {
            set generator sg13g2::cap_cmim
            set parameters [dict merge [${generator}_defaults] [list w $width l $length wmax 40 lmax 40]]
        }
    }
    magic::gencell $generator ${cell_name}_$name {*}$parameters
    set child [instance list celldef ${cell_name}_$name]
    lassign [device_shape $child] frame labels
    lassign $frame left bottom right top
    lassign [instance list abutment ${cell_name}_$name] placed_x placed_y
    set dx [expr {$placed_x - $left}]
    set dy [expr {$placed_y - $bottom}]
    set pins {}
    if {$flip} {
        select cell ${cell_name}_$name
        sideways
        select clear
        set mirror [expr {$placed_x + ($right - $left) / 2.0}]
    }

    switch $kind {
        nmos - pmos - hvnmos {
            lassign $nets drain gate source
            set finger [expr {double($width) / $fingers}]
            set source_y [expr {$dy - $finger / 2 - 0.3}]
            set drain_y $dy

            # sources strapped below the fingers on metal3
            set source_xs [lmap value [stripes $labels $fingers 1] {expr {$value + $dx}}]
            foreach sx $source_xs {
                rect metal2 [expr {$sx - 0.1}] [expr {$source_y - 0.15}] [expr {$sx + 0.1}] [expr {$dy - $finger / 2 + 0.3}]
                square via2 $sx $source_y
            }
            rect metal3 [expr {$left + $dx - 0.15}] [expr {$source_y - 0.15}] [expr {[lindex $source_xs end] + 0.15}] [expr {$source_y + 0.15}]
            if {($kind eq "pmos" && $source eq "vdd12") || ($kind eq "nmos" && $source eq "vss")} {
                stack {via1 via2} [expr {$left + $dx}] $source_y -0.35
            }
            square via3 [expr {$left + $dx}] $source_y
            lappend pins $source [expr {$left + $dx}] $source_y

            # drains strapped across the middle of the fingers
            set drain_xs [lmap value [stripes $labels $fingers 0] {expr {$value + $dx}}]
            foreach sx $drain_xs {square via2 $sx $drain_y}
            rect metal3 [expr {[lindex $drain_xs 0] - 0.15}] [expr {$drain_y - 0.15}] [expr {$right + $dx + 0.15}] [expr {$drain_y + 0.15}]
            square via3 [expr {$right + $dx}] $drain_y
            lappend pins $drain [expr {$right + $dx}] $drain_y

            # gate at the first top contact
            lassign [first_label $labels G] gx gy
            set gx [expr {$gx + $dx}]
            set gy [expr {$gy + $dy + 0.2}]
            stack {via1 via2 via3} $gx $gy
            lappend pins $gate $gx $gy
        }
        rppd - rhigh {
            lassign $nets top_net bottom_net
            lassign [first_label $labels R1] rx ry
            stack {via2 via3} [expr {$rx + $dx}] [expr {$ry + $dy}]
            lappend pins $top_net [expr {$rx + $dx}] [expr {$ry + $dy}]
            lassign [first_label $labels R2] rx ry
            set ry [expr {$ry + $dy}]
            stack via2 [expr {$rx + $dx}] $ry -0.35
            rect metal3 [expr {$rx + $dx - 0.15}] [expr {$ry - 0.15}] [expr {$right + $dx + 0.15}] [expr {$ry + 0.15}]
            square via3 [expr {$right + $dx}] $ry
            lappend pins $bottom_net [expr {$right + $dx}] $ry
        }
        cmim {
            lassign $nets top_net bottom_net
            set plate_top [expr {$top + $dy}]

            # bottom plate tab on the left, top plate tab on the right
            rect metal5 [expr {$left + $dx + 0.5}] [expr {$plate_top - 0.5}] [expr {$left + $dx + 1.5}] [expr {$plate_top + 1.0}]
            square via4 [expr {$left + $dx + 1.0}] [expr {$plate_top + 0.5}]
            set tab_x [expr {$right + $dx - 1.5}]
            rect metal6 [expr {$tab_x - 1.0}] [expr {$plate_top - 2.0}] [expr {$tab_x + 1.0}] [expr {$plate_top + 3.6}]
            rect metal5 [expr {$tab_x - 0.7}] [expr {$plate_top + 1.1}] [expr {$tab_x + 0.7}] [expr {$plate_top + 3.3}]
            square via5 $tab_x [expr {$plate_top + 2.6}] 0.5
            square via4 $tab_x [expr {$plate_top + 1.5}]
            lappend pins $top_net $tab_x [expr {$plate_top + 1.5}] $bottom_net [expr {$left + $dx + 1.0}] [expr {$plate_top + 0.5}]
            set top [expr {$top + 3.6}]
        }
    }
    if {$flip} {
        set pins [concat {*}[lmap {net px py} $pins {list $net [expr {2 * $mirror - $px}] $py}]]
        set mirror ""
    }
    return [list [expr {$right - $left}] [expr {$top - $bottom}] $pins]
}

# a leaf cell: a row of devices under one band of metal3 trunks, one trunk a net from the free
# zone at the left to its last pin, metal4 drops from the pins; a net's port is its slot in the
# zone, one every two pitches; returns the port trunk heights with their slots, the width and
# the height
proc draw_leaf {cell_name devices} {
    global device_gap trunk_pitch slot_pitch occupied risers
    load $cell_name
    set occupied {}
    set risers {}
    set nets {}
    foreach device $devices {
        foreach net [lindex $device 5] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set zone [expr {[llength $nets] * 2 * $slot_pitch + 1.0}]
    set x $zone
    set row_top 0
    set pins {}
    foreach device $devices {
        lassign [place_device $cell_name $device $x 0] width height device_pins
        set x [expr {$x + $width + $device_gap}]
        set row_top [expr {max($row_top, $height)}]
        lappend pins {*}$device_pins
    }
    set right $x
    set base [expr {$row_top + 2.0}]

    # trunks in the order of the nets' first pins
    set reach {}
    foreach {net px py} $pins {
        if {![dict exists $reach $net] || $px > [dict get $reach $net]} {dict set reach $net $px}
    }
    set trunks {}
    set index 0
    foreach net $nets {
        set y [expr {$base + $index * $trunk_pitch}]
        rect metal3 0 [expr {$y - 0.2}] [expr {[dict get $reach $net] + 0.2}] [expr {$y + 0.2}]
        dict set trunks $net [list $y [expr {0.6 + 2 * $index * $slot_pitch}]]
        incr index
    }
    foreach {net px py} $pins {
        set y [lindex [dict get $trunks $net] 0]
        riser $net $px $py $y
        square via3 $px $y
    }
    return [list $trunks $right [expr {$base + $index * $trunk_pitch}]]
}

# wire of metal4 risers from the given points to one metal5 track; every track of the cell
# is kept in occupied so that a track laid over another one is refused
proc track {points height {name ""}} {
    global occupied
    set xs [lmap {x y} $points {set x}]
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    foreach {other other_low other_high} $occupied {
        if {abs($other - $height) < 0.8 && $low < $other_high && $high > $other_low} {
            error "track at $height um runs over another one"
        }
    }
    lappend occupied $height $low $high
    foreach {x y} $points {
        rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$height + 0.15}]
        square via3 $x $y
        square via4 $x $height
    }
    rect metal5 $low [expr {$height - 0.2}] $high [expr {$height + 0.2}]
    if {$name ne ""} {
        set middle [expr {($low + $high) / 2}]
        box values [snap $middle]um [snap $height]um [snap $middle]um [snap $height]um
        label $name c metal5
        port make
    }
}

# lowest free track level from start, on the track pitch, for a run across the points
proc free_level {points start} {
    global occupied track_pitch
    set xs [lmap {x y} $points {set x}]
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    set level $start
    while 1 {
        set clear 1
        foreach {other other_low other_high} $occupied {
            if {abs($other - $level) < 0.8 && $low < $other_high && $high > $other_low} {set clear 0}
        }
        if {$clear} {return $level}
        set level [expr {$level + $track_pitch}]
    }
}

# wires of one length and layer set: each track is raised until riser, run and riser add up to
# the length of the longest run at the lowest level; the whole set is raised further until every
# track keeps the clearance from every other one it runs beside; a direction of -1 hangs the
# tracks below the points instead, from lowest down; a weight under 1 counts a micron of run as
# less than a micron of riser; wires named by the same first word are one net and may touch;
# returns the farthest level used
proc equal_wires {wires lowest label {clearance 0.8} {direction 1} {weight 1.0}} {
    global occupied track_pitch
    set longest -1e9
    foreach {name x1 y1 x2 y2} $wires {
        set longest [expr {max($longest, $weight * abs($x2 - $x1) - $direction * ($y1 + $y2))}]
    }
    while 1 {
        set length [expr {$longest + 2 * $direction * $lowest}]
        set runs {}
        foreach {name x1 y1 x2 y2} $wires {
            lappend runs $name [snap [expr {$direction * ($length + $direction * ($y1 + $y2) - $weight * abs($x2 - $x1)) / 2}]] \
                [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}]
        }
        set clear 1
        foreach {name level low high} $runs {
            foreach {other_name other other_low other_high} $runs {
                if {$other_name eq $name} {continue}
                if {[lindex $name 0] eq [lindex $other_name 0]} {continue}
                if {abs($other - $level) < $clearance && $low < $other_high && $high > $other_low} {
                    error "wires at $level and $other um come closer than $clearance um at any height"
                }
            }
            foreach {other other_low other_high} $occupied {
                if {abs($other - $level) < $clearance && $low < $other_high && $high > $other_low} {set clear 0}
            }
        }
        if {$clear} {break}
        set lowest [expr {$lowest + $direction * $track_pitch}]
    }
    set farthest $lowest
    foreach {name x1 y1 x2 y2} $wires {- level low high} $runs {
        track [list $x1 $y1 $x2 $y2] $level [expr {$label ? $name : ""}]
        puts [format "%s wire: %.3f um" $name [expr {abs(2 * $level - $y1 - $y2) + abs($x2 - $x1)}]]
        if {$direction * $level > $direction * $farthest} {set farthest $level}
    }
    return $farthest
}

# metal4 verticals of one cell, refused where two nets come closer than the metal4 space
proc riser {net x y1 y2} {
    global risers
    set low [expr {min($y1, $y2) - 0.15}]
    set high [expr {max($y1, $y2) + 0.15}]
    foreach {other_net other_x other_low other_high} $risers {
        if {$other_net ne $net && abs($other_x - $x) < 0.6 && $low < $other_high && $high > $other_low} {
            error "$net riser at $x um ($low to $high) runs into $other_net at $other_x ($other_low to $other_high)"
        }
    }
    lappend risers $net $x $low $high
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# device widths and heights, from a scratch cell that is never placed
proc measure {devices} {
    global measured measured_height
    load kostep_scratch
    set x 0
    foreach device $devices {
        lassign [place_device kostep_scratch $device $x 0] width height
        dict set measured [lindex $device 0] $width
        dict set measured_height [lindex $device 0] $height
        set x [expr {$x + $width + 10}]
    }
}

proc row_width {devices gap} {
    global measured
    set width 0
    foreach device $devices {
        set width [expr {$width + [dict get $measured [lindex $device 0]] + $gap}]
    }
    return $width
}

# a ring stage, from the bottom: tail units in columns, the tail trunks, the nmos row, the signal
# trunks and the pmos row; bias and supply ports rise at the left edge and the ring ports in the
# gap in the middle of both rows, so that no signal trunk runs further than its own pins
proc draw_stage {cell_name lower lower_right upper upper_right tails} {
    global stage_gap trunk_pitch slot_pitch risers measured
    set device_gap $stage_gap
    measure [concat $lower $lower_right $upper $upper_right [list [lindex $tails 0]]]
    load $cell_name
    set risers {}
    set edge_nets {vss vtail tail cross vdd12 vbp}
    # middle slots in steps of two pitches; the order sets the ring tracks of a pair 3.2 um apart
    # over the short runs and 6.8 um apart over the closing run, which is twice as long
    set middle_slots {inp 0 inn 1 outp 2 outn 7}
    set low_band {vss vtail tail cross}
    set high_band {inp outn inn outp vdd12 vbp}
    set slots {}
    set index 0
    foreach net $edge_nets {
        dict set slots $net [expr {0.6 + $index * $slot_pitch}]
        incr index
    }
    set left [expr {0.6 + $index * $slot_pitch + 1.0}]
    set half [expr {max([row_width $lower $device_gap], [row_width $upper $device_gap])}]
    set gap_left [expr {$left + $half}]
    foreach {net step} $middle_slots {
        dict set slots $net [expr {$gap_left + 0.6 + 2 * $step * $slot_pitch}]
    }
    set gap_right [expr {$gap_left + 1.2 + 2 * $step * $slot_pitch + $device_gap}]
    set pins {}
    set right 0

    # tail columns
    set unit [lindex $tails 0]
    set column_width [expr {[dict get $measured [lindex $unit 0]] + $device_gap}]
    set rows {0 0}
    set row_pitch 0
    foreach {device column} $tails {
        set x [expr {$left + $column * $column_width}]
        set y [expr {[lindex $rows $column] * $row_pitch}]
        lassign [place_device $cell_name $device $x $y] width height device_pins
        set row_pitch [expr {$height + 1.5}]
        lset rows $column [expr {[lindex $rows $column] + 1}]
        foreach {net px py} $device_pins {lappend pins $net $px $py}
    }
    set base [expr {max(0, [tcl::mathfunc::max {*}$rows] * $row_pitch) + 0.5}]

    # tail trunks
    set trunks {}
    foreach net $low_band {
        dict set trunks $net $base
        set base [expr {$base + $trunk_pitch}]
    }

    # nmos row, each half against the middle gap
    set lower_y [expr {$base + 1.0}]
    set row_top $lower_y
    foreach {devices x flip} [list $lower [expr {$gap_left - [row_width $lower $device_gap]}] 0 $lower_right $gap_right 1] {
        foreach device $devices {
            lassign [place_device $cell_name $device $x $lower_y $flip] width height device_pins
            set x [expr {$x + $width + $device_gap}]
            set right [expr {max($right, $x - $device_gap)}]
            set row_top [expr {max($row_top, $lower_y + $height)}]
            lappend pins {*}$device_pins
        }
    }

    # signal trunks
    set base [expr {$row_top + 1.0}]
    foreach net $high_band {
        dict set trunks $net $base
        set base [expr {$base + $trunk_pitch}]
    }

    # pmos row
    set signal_top $base
    set upper_y [expr {$base + 1.0}]
    set top $upper_y
    foreach {devices x flip} [list $upper [expr {$gap_left - [row_width $upper $device_gap]}] 0 $upper_right $gap_right 1] {
        foreach device $devices {
            lassign [place_device $cell_name $device $x $upper_y $flip] width height device_pins
            set x [expr {$x + $width + $device_gap}]
            set right [expr {max($right, $x - $device_gap)}]
            set top [expr {max($top, $upper_y + $height)}]
            lappend pins {*}$device_pins
        }
    }

    # trunks from their first to their last pin or slot
    set reach {}
    foreach {net px py} [concat $pins [concat {*}[lmap {net sx} $slots {list $net $sx 0}]]] {
        if {![dict exists $reach $net]} {dict set reach $net [list $px $px]}
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $px)}] [expr {max($high, $px)}]]
    }
    dict for {net y} $trunks {
        lassign [dict get $reach $net] low high
        rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
        puts [format "%s trunk: %.3f um" $net [expr {$high - $low + 0.4}]]
    }

    # drops, one line for the pins of a net above each other as in the tail columns
    set ports {}
    set columns {}
    foreach {net px py} $pins {
        if {![dict exists $trunks $net]} {
            dict set ports $net [list $px $py]
            continue
        }
        set y [dict get $trunks $net]
        set key "$net [snap $px]"
        if {[dict exists $columns $key]} {
            lassign [dict get $columns $key] low high
            dict set columns $key [list [expr {min($low, $py)}] [expr {max($high, $py)}]]
        } else {
            dict set columns $key [list [expr {min($y, $py)}] [expr {max($y, $py)}]]
        }
    }
    dict for {key span} $columns {
        lassign $key net px
        riser $net $px {*}$span
        square via3 $px [dict get $trunks $net]
    }
    dict for {net sx} $slots {
        dict set ports $net [list $sx [dict get $trunks $net]]
    }
    return [list $ports [expr {$right + 1.0}] $top $signal_top]
}


# a combiner slice, from the bottom: tail columns either side of the middle, where the tap and
# dummy drains leave the cell, the lower trunks, the pre-amplifier and tap pair, the upper
# trunks, and the couplings and resistors aligned at the top; the couplings' top plates lie
# symmetrically about the middle, so a slice drawn sideways offers them at the same places;
# returns the pins and trunk ends as net x y, the width and the height
proc draw_slice {cell_name couplings upper_left upper_right preamp pair tails} {
    global stage_gap trunk_pitch measured measured_height upper_band lower_band slice_shared tail_unit risers
    set gap $stage_gap
    set exit_clearance 1.2
    set margin 0.6

    # tails as columns of stacked devices
    set columns {}
    foreach tail $tails {
        lassign $tail name drain units per side
        set column {}
        set index 0
        for {set left $units} {$left > 0} {incr left -$per} {
            set fingers [expr {min($per, $left)}]
            lappend column [list ${name}_$index nmos [expr {[lindex $tail_unit 0] * $fingers}] [lindex $tail_unit 1] \
                $fingers [list $drain itap vss]]
            incr index
        }
        lappend columns $side $column
    }
    set devices [concat $couplings $upper_left $upper_right $preamp $pair]
    foreach {side column} $columns {lappend devices {*}$column}
    measure $devices
    load $cell_name
    set risers {}

    # couplings 0.6 um apart, top plate tab 1.5 um in from the right edge
    set pad_pitch [expr {[dict get $measured [lindex $couplings 1 0]] + 0.6}]
    set placed {}
    set cap_edges {}
    foreach device $couplings offset [list [expr {-$pad_pitch / 2.0}] [expr {$pad_pitch / 2.0}]] {
        set x [expr {$offset + 1.5 - [dict get $measured [lindex $device 0]]}]
        lappend placed upper $device $x
        lappend cap_edges $x [expr {$x + [dict get $measured [lindex $device 0]]}]
    }
    set x [lindex $cap_edges 0]
    foreach device [lreverse $upper_left] {
        set x [expr {$x - $gap - [dict get $measured [lindex $device 0]]}]
        lappend placed upper $device $x
    }
    set x [lindex $cap_edges 3]
    foreach device $upper_right {
        lappend placed upper $device [expr {$x + $gap}]
        set x [expr {$x + $gap + [dict get $measured [lindex $device 0]]}]
    }

    # tap pair around the middle, drains at half either side, pre-amplifier to its left
    lassign $pair tap_device dummy_device
    set tap_width [dict get $measured [lindex $tap_device 0]]
    set half [expr {([dict get $measured [lindex $dummy_device 0]] + $gap) / 2.0}]
    lappend placed middle $tap_device [expr {-$half - $tap_width}]
    lappend placed middle $dummy_device [expr {$half - [dict get $measured [lindex $dummy_device 0]]}]
    set x [expr {-$half - $tap_width}]
    foreach device [lreverse $preamp] {
        set x [expr {$x - $gap - [dict get $measured [lindex $device 0]]}]
        lappend placed middle $device $x
    }

    # tail columns clear of the drain wires
    set left_x [expr {-$half - $exit_clearance}]
    set right_x [expr {$half + $exit_clearance}]
    set tails_top 0
    foreach {side column} $columns {
        set width [dict get $measured [lindex $column 0 0]]
        if {$side eq "left"} {
            set x [expr {$left_x - $width}]
            set left_x [expr {$x - $gap}]
        } else {
            set x $right_x
            set right_x [expr {$x + $width + $gap}]
        }
        set y 0
        foreach device $column {
            lappend placed tails $device $x
            set y [expr {$y + [dict get $measured_height [lindex $device 0]] + 1.5}]
        }
        set tails_top [expr {max($tails_top, $y - 1.5)}]
    }

    # width from the farthest device
    set extent 0
    foreach {row device x} $placed {
        set extent [expr {max($extent, -$x, $x + [dict get $measured [lindex $device 0]])}]
    }
    set width [snap [expr {2 * ($extent + $margin)}]]
    set middle [expr {$width / 2}]

    # heights of the bands and rows
    set trunks {}
    set y [expr {$tails_top + 1.0}]
    foreach net $lower_band {
        dict set trunks "lower $net" $y
        set y [expr {$y + $trunk_pitch}]
    }
    set middle_y [expr {$y + 0.5}]
    set middle_top $middle_y
    foreach {row device x} $placed {
        if {$row eq "middle"} {set middle_top [expr {max($middle_top, $middle_y + [dict get $measured_height [lindex $device 0]])}]}
    }
    set y [expr {$middle_top + 1.0}]
    foreach net $upper_band {
        dict set trunks "upper $net" $y
        set y [expr {$y + $trunk_pitch}]
    }
    set upper_y [expr {$y + 0.5}]
    set top $upper_y
    foreach {row device x} $placed {
        if {$row eq "upper"} {set top [expr {max($top, $upper_y + [dict get $measured_height [lindex $device 0]])}]}
    }

    # devices, each pin to its band or out of the cell
    set pins {}
    set ports {}
    set column_y {}
    foreach {row device x} $placed {
        set name [lindex $device 0]
        switch $row {
            upper {set y [expr {$top - [dict get $measured_height $name]}]}
            middle {set y $middle_y}
            tails {
                set key [snap $x]
                set y [expr {[dict exists $column_y $key] ? [dict get $column_y $key] : 0}]
                dict set column_y $key [expr {$y + [dict get $measured_height $name] + 1.5}]
            }
        }
        lassign [place_device $cell_name $device [expr {$x + $middle}] $y] - - device_pins
        foreach {net px py} $device_pins {
            if {$row ne "tails" && "upper $net" in [dict keys $trunks]} {
                lappend pins "upper $net" $px $py
            } elseif {$row ne "upper" && "lower $net" in [dict keys $trunks]} {
                lappend pins "lower $net" $px $py
            } else {
                dict set ports $net [list $px $py]
                if {[lindex $device 1] eq "cmim"} {square metal4 $px $py 0.2}
            }
        }
    }

    # trunks from their first to their last pin, shared nets across the cell
    dict for {key y} $trunks {
        set xs [lmap {pin px py} $pins {if {$pin ne $key} continue; set px}]
        if {[lindex $key 1] in $slice_shared} {
            set low 0.2
            set high [expr {$width - 0.2}]
        } else {
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
        }
        rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
        puts [format "slice %s trunk: %.3f um" $key [expr {$high - $low + 0.4}]]
        dict set ports $key [list [expr {$low + 0.3}] $y]
    }

    # drops, one line for the pins of a net above each other
    set drops {}
    foreach {key px py} $pins {
        set y [dict get $trunks $key]
        set drop "$key [snap $px]"
        if {![dict exists $drops $drop]} {dict set drops $drop [list $y $y]}
        lassign [dict get $drops $drop] low high
        dict set drops $drop [list [expr {min($low, $py)}] [expr {max($high, $py)}]]
    }
    dict for {drop span} $drops {
        lassign $drop band net px
        riser $net $px {*}$span
        square via3 $px [dict get $trunks "$band $net"]
    }
    return [list $ports $width $top]
}

# leaf cells
set stage [draw_stage kostep_stage $stage_lower $stage_lower_right $stage_upper $stage_upper_right $stage_tails]
set leaf(kostep_stage) [list {} {*}[lrange $stage 1 2]]
set stage_risers $risers
set leaf(kostep_replica) [draw_leaf kostep_replica $replica_devices]

lassign [draw_slice kostep_slice $slice_couplings $slice_upper_left $slice_upper_right $slice_preamp $slice_pair \
    $slice_tails] slice_ports slice_width slice_height

# row: replica, three stages, dummy stage; the stage pitch leaves room for a slice under each
load kostep_ring
set occupied {}
set risers {}
set stage_spacing [expr {max(0.5, $slice_width + 1.0 - [lindex $leaf(kostep_stage) 1])}]
set x 0
set places {}
foreach {instance cell_name gap} [list replica kostep_replica 2.0 stage1 kostep_stage $stage_spacing \
        stage2 kostep_stage $stage_spacing stage3 kostep_stage $stage_spacing dummy kostep_stage 0] {
    box values [snap $x]um 0um [snap $x]um 0um
    getcell $cell_name child 0 0
    dict set places $instance [list $x 0 $cell_name]
    set x [expr {$x + [lindex $leaf($cell_name) 1] + $gap}]
}
set stage_pitch [expr {[lindex [dict get $places stage2] 0] - [lindex [dict get $places stage1] 0]}]
puts [format "stage pitch: %.3f um" $stage_pitch]

proc port_point {instance net} {
    global leaf places stage
    lassign [dict get $places $instance] x y0 cell_name
    if {$cell_name eq "kostep_stage"} {
        lassign [dict get [lindex $stage 0] $net] port_x y
    } else {
        lassign [dict get [lindex $leaf($cell_name) 0] $net] y port_x
    }
    return [list [expr {$x + $port_x}] [expr {$y0 + $y}]]
}

# ring wires of one length and layer, the closing pair (stage3 back to stage1) having the
# longest run; metal5 is free over the stages, so the tracks start just over the signal trunks
set wires {}
foreach {net ends} {p2 {stage1 outp stage2 inp} n2 {stage1 outn stage2 inn} p3 {stage2 outp stage3 inp} \
        n3 {stage2 outn stage3 inn} n1 {stage3 outp stage1 inn} p1 {stage3 outn stage1 inp}} {
    lassign $ends from from_port to to_port
    lappend wires $net {*}[port_point $from $from_port] {*}[port_point $to $to_port]
}
equal_wires $wires [expr {[lindex $stage 3] + 1.0}] 1

# shared nets over every cell
set height 0
foreach {instance place} $places {
    lassign $place x y cell_name
    set height [expr {max($height, $y + [lindex $leaf($cell_name) 2] + 2.0)}]
}
set stages {stage1 stage2 stage3}
set shared [list \
    vdd12 [list {replica vdd12} {*}[lmap s $stages {list $s vdd12}]] \
    vtail [list {replica vtail} {*}[lmap s $stages {list $s vtail}]] \
    vbp [list {replica vbp} {replica fb} {*}[lmap s $stages {list $s vbp}]] \
    vref {{replica vref}} irep {{replica irep}} vx {{replica vx}}]
set vss_points [list {replica vss} {*}[lmap s $stages {list $s vss}]]
foreach net {vss vtail tail cross vdd12 vbp inp outn outp inn} {lappend vss_points [list dummy $net]}
lappend shared vss $vss_points
set levels {}
foreach {net members} $shared {
    set points {}
    foreach member $members {lappend points {*}[port_point {*}$member]}
    dict set levels $net [free_level $points $height]
    track $points [dict get $levels $net] $net
}

# first x at or right of x that keeps 1.5 um from every metal4 line of the stage under top
proc clear_x {x top} {
    global stage_risers
    set moved 1
    while {$moved} {
        set moved 0
        foreach {net other low high} $stage_risers {
            if {$low < $top && abs($other - $x) < 1.5} {
                set x [expr {$other + 1.5}]
                set moved 1
            }
        }
    }
    return [snap $x]
}

# drive wires drop from a via 0.6 um under each output port, run down at a place clear of the
# stage's tail columns and end on the top plate below, outp's on the left one; the slice middle
# is the first one right of the supply spines at which both wires are of one length
# 2.6 um: about 6 ohm of metal4 each for the slices' 4.6 mA; 3 um meets a metal4 neighbour under M4.b
set spine_width 2.6
set via_drop 0.6
lassign [dict get [lindex $stage 0] vss] vss_slot
lassign [dict get [lindex $stage 0] vdd12] vdd12_slot
set pad_half [expr {([lindex [dict get $slice_ports d] 0] - [lindex [dict get $slice_ports t] 0]) / 2}]
set drops {}
foreach port {outp outn} {
    lassign [dict get [lindex $stage 0] $port] x y
    dict set drops $port [list $x [expr {$y - $via_drop}] [clear_x $x $y]]
}
set slice_middle [expr {max($vss_slot, $vdd12_slot) + $spine_width / 2 + 1.0 + $slice_width / 2}]
for {set step 0} {1} {incr step} {
    if {$step > 4000} {error "no slice middle gives drive wires of one length"}
    set lengths {}
    foreach port {outp outn} pad [list [expr {$slice_middle - $pad_half}] [expr {$slice_middle + $pad_half}]] {
        lassign [dict get $drops $port] x y run
        lappend lengths [expr {abs($run - $x) + $y + abs($pad - $run)}]
    }
    if {abs([lindex $lengths 0] - [lindex $lengths 1]) < 0.003} break
    set slice_middle [expr {$slice_middle + 0.005}]
}
set slice_middle [snap $slice_middle]

# slices under their stages, drawn sideways where the tap side is outn
set slice_y [snap [expr {-2.0 - $slice_height}]]
set slice_places {}
foreach {instance members} $slices {
    lassign $members stage_name tap_port
    set x [snap [expr {[lindex [dict get $places $stage_name] 0] + $slice_middle - $slice_width / 2}]]
    box values ${x}um ${slice_y}um ${x}um ${slice_y}um
    getcell kostep_slice child 0 0
    identify $instance
    set mirrored [expr {$tap_port ne "outp"}]
    if {$mirrored} {sideways}
    select clear
    dict set slice_places $instance [list $x $slice_y $mirrored]
}

proc slice_point {instance net} {
    global slice_places slice_ports slice_width
    lassign [dict get $slice_places $instance] x0 y0 mirrored
    lassign [dict get $slice_ports $net] x y
    if {$mirrored} {set x [expr {$slice_width - $x}]}
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

# drive wires on metal5
foreach {instance members} $slices {
    lassign $members stage_name tap_port dummy_port
    foreach {net port} [list t $tap_port d $dummy_port] {
        lassign [port_point $stage_name $port] x1 y1
        lassign [slice_point $instance $net] x2 y2
        set run [expr {[lindex [dict get $places $stage_name] 0] + [lindex [dict get $drops $port] 2]}]
        rect metal4 [expr {$x1 - 0.15}] [expr {$y1 - $via_drop - 0.15}] [expr {$x1 + 0.15}] $y1
        set y1 [expr {$y1 - $via_drop}]
        square via4 $x1 $y1
        rect metal5 [expr {min($x1, $run) - 0.2}] [expr {$y1 - 0.2}] [expr {max($x1, $run) + 0.2}] [expr {$y1 + 0.2}]
        rect metal5 [expr {$run - 0.2}] [expr {$y2 - 0.2}] [expr {$run + 0.2}] [expr {$y1 + 0.2}]
        rect metal5 [expr {min($run, $x2) - 0.2}] [expr {$y2 - 0.2}] [expr {max($run, $x2) + 0.2}] [expr {$y2 + 0.2}]
        puts [format "%s %s drive wire: %.3f um" $instance $net [expr {abs($run - $x1) + $y1 - $y2 + abs($x2 - $run)}]]
    }
}

# slices side by side, their shared trunks joined
set order [lsort -real -index 1 [lmap {instance place} $slice_places {list $instance [lindex $place 0]}]]
set trunk_keys [lmap key [dict keys $slice_ports] {if {[lindex $key 1] ni $slice_shared} continue; set key}]
foreach left [lrange $order 0 end-1] right [lrange $order 1 end] {
    set x1 [expr {[lindex $left 1] + $slice_width}]
    set x2 [lindex $right 1]
    foreach key $trunk_keys {
        set y [expr {$slice_y + [lindex [dict get $slice_ports $key] 1]}]
        rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }
}

# supply spines from stage 1's vss and vdd12 ports down its left edge, which no device reaches
set first [lindex $order 0 1]
set last [expr {[lindex $order end 1] + $slice_width}]
lassign [port_point stage1 vss] vss_x vss_top
lassign [port_point stage1 vdd12] vdd12_x vdd12_top
set load_track [expr {$slice_y - 1.5}]
foreach key $trunk_keys {
    set net [lindex $key 1]
    if {$net ni {vss vdd12}} continue
    set y [expr {$slice_y + [lindex [dict get $slice_ports $key] 1]}]
    set spine_x [set ${net}_x]
    rect metal3 [expr {$spine_x - 0.2}] [expr {$y - 0.2}] [expr {$first + 0.2}] [expr {$y + 0.2}]
    square via3 $spine_x $y
    dict lappend spine_ends $net $y
}
set half_spine [expr {$spine_width / 2}]
rect metal4 [expr {$vss_x - $half_spine}] [tcl::mathfunc::min {*}[dict get $spine_ends vss]] [expr {$vss_x + $half_spine}] $vss_top
rect metal4 [expr {$vdd12_x - $half_spine}] $load_track [expr {$vdd12_x + $half_spine}] $vdd12_top

# tail diode right of the last slice, under the itap and vss trunks carried on to it
set itap_y [expr {$slice_y + [lindex [dict get $slice_ports "lower itap"] 1]}]
set lower_vss_y [expr {$slice_y + [lindex [dict get $slice_ports "lower vss"] 1]}]
set diode_x [expr {$last + 1.5}]
measure [list $combiner_diode]
load kostep_ring
set diode_y [expr {min($itap_y, $lower_vss_y) - 1.0 - [dict get $measured_height [lindex $combiner_diode 0]]}]
lassign [place_device kostep_ring $combiner_diode $diode_x $diode_y] diode_width - diode_pins
set end [expr {$diode_x + $diode_width + 0.5}]
foreach y [list $itap_y $lower_vss_y] {
    rect metal3 [expr {$last - 0.2}] [expr {$y - 0.2}] $end [expr {$y + 0.2}]
}
foreach {net px py} $diode_pins {
    set y [expr {$net eq "itap" ? $itap_y : $lower_vss_y}]
    riser $net $px $py $y
    square via3 $px $y
}
rect metal3 [expr {$end - 0.4}] [expr {$itap_y - 0.2}] $end [expr {$itap_y + 0.2}]
box values [snap [expr {$end - 0.2}]]um [snap $itap_y]um [snap [expr {$end - 0.2}]]um [snap $itap_y]um
label itap c metal3
port make

# summing and dummy loads under the middle slice, clear of its drain wires; the summing load sits
# 2 um higher so that no summing wire runs at the height of a dummy wire beside it
lassign [lindex $order 1] middle_slice middle_x
set center [expr {$middle_x + $slice_width / 2}]
lassign [slice_point $middle_slice sum] sum_x
set offset [expr {abs($sum_x - $center) + 1.7}]
measure $combiner_loads
load kostep_ring
set load_pins {}
set supply_points [list $vdd12_x [tcl::mathfunc::min {*}[dict get $spine_ends vdd12]]]
foreach device $combiner_loads x [list [expr {$center - $offset - [dict get $measured [lindex $combiner_loads 0 0]]}] [expr {$center + $offset}]] \
        flip {0 1} lift {2.0 0} {
    set y [expr {$load_track - 1.5 - 2.0 - [dict get $measured_height [lindex $device 0]] + $lift}]
    lassign [place_device kostep_ring $device $x $y $flip] - - pins
    foreach {net px py} $pins {
        if {$net eq "vdd12"} {lappend supply_points $px $py} else {dict set load_pins $net [list $px $py]}
    }
}
track $supply_points $load_track

# tap and dummy drains to their loads in wires of one length and layer, hung under the loads
set wires {}
set lowest 0
foreach {instance members} $slices {
    foreach net {sum dummy} {
        lassign [dict get $load_pins $net] x2 y2
        lappend wires "$net $instance" {*}[slice_point $instance $net] $x2 $y2
        set lowest [expr {min($lowest, $y2 - 1.5)}]
    }
}
equal_wires $wires $lowest 0 0.8 -1
foreach net {sum dummy} {
    lassign [dict get $load_pins $net] x y
    box values [snap $x]um [snap [expr {$y - 0.5}]]um [snap $x]um [snap [expr {$y - 0.5}]]um
    label $net c metal4
    port make
}

# the pair gates are ports for the benches' probes
foreach {instance members} $slices {
    set index [string trimleft $instance slice]
    foreach net {tg dg} {
        lassign [slice_point $instance "upper $net"] x y
        square metal3 $x $y 0.2
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        label $net$index c metal3
        port make
    }
}

save kostep_ring
gds write kostep_ring.gds
quit -noprompt
