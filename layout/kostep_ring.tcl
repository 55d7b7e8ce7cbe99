# device sizes, one row per device: name, kind, width, length, fingers, drain gate source
# (nmos, pmos), plus ends (rppd, rhigh) or top and bottom plate (cmim); pmos bulks are vdd12
# and nmos bulks the substrate
set stage_devices {
    {m3 pmos 9 0.13 10 {outn vbp vdd12}}
    {m4 pmos 9 0.13 10 {outp vbp vdd12}}
    {m1 nmos 126 0.13 30 {outn inp tail}}
    {m2 nmos 126 0.13 30 {outp inn tail}}
}

# tail units, three beside the pair and seven in the row over the trunks to halve the stage width
set stage_upper {}
foreach unit {0 1 2 3 4 5 6 7 8 9} {
    set row [expr {$unit < 3 ? "stage_devices" : "stage_upper"}]
    lappend $row [list m5_$unit nmos 12 3 3 {tail vtail vss}]
}

set replica_devices {
    {m2 pmos 0.9 0.13 1 {out fb vdd12}}
    {m1 nmos 12.6 0.13 3 {out vdd12 tail}}
    {m3 nmos 12 3 3 {tail vtail vss}}
    {m7 pmos 3 1 1 {d1 d1 vdd12}}
    {m8 pmos 3 1 1 {vbp d1 vdd12}}
    {m5 nmos 1 0.13 1 {d1 out ota}}
    {m6 nmos 1 0.13 1 {vbp vx ota}}
    {m10 nmos 40 0.5 4 {ota irep vss}}
    {m9 nmos 20 0.5 2 {irep irep vss}}
    {r1 rppd 1 100 1 {vref vx}}
    {r2 rppd 1 100 1 {vx vmid}}
    {r3 rppd 1 100 1 {vmid vss}}
    {c1 cmim 36.5 36.5 1 {vx vdd12}}
    {c2 cmim 36.5 36.5 1 {vbp vdd12}}
}

set combiner_devices {
    {c1 cmim 21 21 1 {g1 t1}}
    {c2 cmim 21 21 1 {g2 t2}}
    {c3 cmim 21 21 1 {g3 t3}}
    {m1 nmos 50 0.13 10 {tapdrain g1 vss}}
    {m2 nmos 50 0.13 10 {tapdrain g2 vss}}
    {m3 nmos 50 0.13 10 {tapdrain g3 vss}}
    {r1 rhigh 0.5 2 1 {g1 itap}}
    {r2 rhigh 0.5 2 1 {g2 itap}}
    {r3 rhigh 0.5 2 1 {g3 itap}}
    {m7 nmos 30 0.13 6 {sum vcas tapdrain}}
    {r7 rppd 2 5 1 {vdd12 sum}}
    {c4 cmim 21 21 1 {g4 d1}}
    {c5 cmim 21 21 1 {g5 d2}}
    {c6 cmim 21 21 1 {g6 d3}}
    {m4 nmos 50 0.13 10 {dummydrain g4 vss}}
    {m5 nmos 50 0.13 10 {dummydrain g5 vss}}
    {m6 nmos 50 0.13 10 {dummydrain g6 vss}}
    {r4 rhigh 0.5 2 1 {g4 itap}}
    {r5 rhigh 0.5 2 1 {g5 itap}}
    {r6 rhigh 0.5 2 1 {g6 itap}}
    {m8 nmos 30 0.13 6 {dummy vcas dummydrain}}
    {r8 rppd 2 5 1 {vdd12 dummy}}
    {r9 rhigh 0.5 1.4 1 {vdd12 vcas}}
    {r10 rhigh 0.5 7.5 1 {vcas vss}}
    {c7 cmim 20 20 1 {vcas vss}}
    {m9 nmos 35 0.13 7 {itap itap vss}}
    {c8 cmim 12 12 1 {itap vss}}
}

# grid and pitches in um
set device_gap 2.5
set trunk_pitch 1.0
set slot_pitch 0.8
set track_pitch 1.0

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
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

# one device at lower left x, y; returns its width and pins as net x y
proc place_device {cell_name device x y} {
    lassign $device name kind width length fingers nets
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    switch $kind {
        nmos - pmos {
            set generator sg13g2::sg13_lv_$kind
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

    switch $kind {
        nmos - pmos {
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
    return [list [expr {$right - $left}] [expr {$top - $bottom}] $pins]
}

# a leaf cell: a row of devices under the trunks and an optional row over them, one metal3
# trunk a net, metal4 drops from the pins; returns the trunk heights with two port slots a net
# in the free zone at the left, the width and the height
proc draw_leaf {cell_name devices upper {nets {}} {hubs {}}} {
    global device_gap trunk_pitch slot_pitch track_pitch occupied
    load $cell_name
    set occupied {}
    foreach device [concat $devices $upper] {
        foreach net [lindex $device 5] {
            if {$net ni $nets && $net ni $hubs} {lappend nets $net}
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

    # hub nets: every other pin gets its own wire of one length to the last pin
    foreach hub $hubs {
        set ends {}
        foreach {net px py} $pins {
            if {$net eq $hub} {lappend ends $px $py}
        }
        lassign [lrange $ends end-1 end] hub_x hub_y
        set wires {}
        foreach {px py} [lrange $ends 0 end-2] {
            lappend wires "$hub at [format %.2f $px] um" $px $py $hub_x $hub_y
        }
        set base [expr {[equal_wires $wires $base 0] + $track_pitch + 1.0}]
    }

    set trunks {}
    set index 0
    foreach net $nets {
        set y [expr {$base + $index * $trunk_pitch}]
        dict set trunks $net [list $y [expr {0.6 + 2 * $index * $slot_pitch}] [expr {0.6 + (2 * $index + 1) * $slot_pitch}]]
        incr index
    }
    set top [expr {$base + $index * $trunk_pitch}]

    set x $zone
    foreach device $upper {
        lassign [place_device $cell_name $device $x [expr {$top + 1.0}]] width height device_pins
        set x [expr {$x + $width + $device_gap}]
        set right [expr {max($right, $x)}]
        set row_top [expr {max($row_top, $top + 1.0 + $height)}]
        lappend pins {*}$device_pins
    }
    set top [expr {max($top, $row_top)}]

    # each trunk ends at its last pin
    set reach {}
    foreach {net px py} $pins {
        if {![dict exists $reach $net] || $px > [dict get $reach $net]} {dict set reach $net $px}
    }
    dict for {net entry} $trunks {
        set y [lindex $entry 0]
        rect metal3 0 [expr {$y - 0.2}] [expr {[dict get $reach $net] + 0.2}] [expr {$y + 0.2}]
    }
    foreach {net px py} $pins {
        if {$net in $hubs} {continue}
        set y [lindex [dict get $trunks $net] 0]
        rect metal4 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$y + 0.15}]
        square via3 $px $y
    }
    return [list $trunks $right $top]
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
# the length of the longest run at the lowest level; returns the highest level used
proc equal_wires {wires lowest label} {
    set longest 0
    foreach {name x1 y1 x2 y2} $wires {
        set longest [expr {max($longest, abs($x2 - $x1) - $y1 - $y2)}]
    }
    set length [expr {$longest + 2 * $lowest}]
    set highest $lowest
    foreach {name x1 y1 x2 y2} $wires {
        set level [snap [expr {($length + $y1 + $y2 - abs($x2 - $x1)) / 2}]]
        track [list $x1 $y1 $x2 $y2] $level [expr {$label ? $name : ""}]
        puts [format "%s wire: %.3f um" $name [expr {2 * $level - $y1 - $y2 + abs($x2 - $x1)}]]
        set highest [expr {max($highest, $level)}]
    }
    return $highest
}

# leaf cells
set leaf(kostep_stage) [draw_leaf kostep_stage $stage_devices $stage_upper {inp inn outp outn}]
set leaf(kostep_replica) [draw_leaf kostep_replica $replica_devices {}]
set leaf(kostep_combiner) [draw_leaf kostep_combiner $combiner_devices {} {} tapdrain]

# row: replica, three stages, dummy stage, combiner
load kostep_ring
set occupied {}
set x 0
set places {}
foreach {instance cell_name} {replica kostep_replica stage1 kostep_stage stage2 kostep_stage stage3 kostep_stage dummy kostep_stage combiner kostep_combiner} {
    box values [snap $x]um 0um [snap $x]um 0um
    getcell $cell_name child 0 0
    dict set places $instance [list $x $cell_name]
    set x [expr {$x + [lindex $leaf($cell_name) 1] + 5.0}]
}

proc port_point {instance net {slot 1}} {
    global leaf places
    lassign [dict get $places $instance] x cell_name
    lassign [dict get [lindex $leaf($cell_name) 0] $net] y first second
    return [list [expr {$x + ($slot == 1 ? $first : $second)}] $y]
}

# ring wires just over the stages, the closing pair (stage3 back to stage1) having the longest run
set wires {}
foreach {net ends} {p2 {stage1 outp stage2 inp} n2 {stage1 outn stage2 inn} p3 {stage2 outp stage3 inp} \
        n3 {stage2 outn stage3 inn} n1 {stage3 outp stage1 inn} p1 {stage3 outn stage1 inp}} {
    lassign $ends from from_port to to_port
    lappend wires $net {*}[port_point $from $from_port] {*}[port_point $to $to_port]
}
equal_wires $wires [expr {[lindex $leaf(kostep_stage) 2] + 1.5}] 1

# combiner branches of the ring phases, in the free levels between the ring wires
set stage_top [expr {[lindex $leaf(kostep_stage) 2] + 1.5}]
foreach {net ends} {p1 {stage1 inp t1} p3 {stage3 inp t2} n2 {stage2 inn t3} n1 {stage1 inn d1} n3 {stage3 inn d2} p2 {stage2 inp d3}} {
    lassign $ends stage stage_port combiner_port
    set points [concat [port_point $stage $stage_port 2] [port_point combiner $combiner_port]]
    track $points [free_level $points $stage_top]
}

# shared nets over every cell
set height 0
foreach cell_name [array names leaf] {
    set height [expr {max($height, [lindex $leaf($cell_name) 2] + 2.0)}]
}
set stages {stage1 stage2 stage3}
set shared [list \
    vdd12 [list {replica vdd12} {combiner vdd12} {*}[lmap s $stages {list $s vdd12}]] \
    vtail [list {replica vtail} {*}[lmap s $stages {list $s vtail}]] \
    vbp [list {replica vbp} {replica fb} {*}[lmap s $stages {list $s vbp}]] \
    vref {{replica vref}} irep {{replica irep}} vx {{replica vx}} \
    itap {{combiner itap}} sum {{combiner sum}}]
set vss_points [list {replica vss} {combiner vss} {*}[lmap s $stages {list $s vss}]]
foreach net {vdd12 vss vtail vbp inp inn outp outn tail} {lappend vss_points [list dummy $net]}
lappend shared vss $vss_points
foreach {net members} $shared {
    set points {}
    foreach member $members {lappend points {*}[port_point {*}$member]}
    track $points [free_level $points $height] $net
}

save kostep_ring
gds write kostep_ring.gds
quit -noprompt
