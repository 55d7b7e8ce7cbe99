# device sizes, one row per device: name, kind, width, length, fingers, drain gate source
# (nmos, pmos), plus ends (rppd, rhigh) or top and bottom plate (cmim); pmos bulks are vdd12
# and nmos bulks the substrate

# ring stage rows, each split at the middle gap where the ring ports rise; the right halves are
# drawn sideways so that both outputs see the same wiring; fn and fp are the combiner's followers,
# drawn here to keep their gate wires short, and the dummy stage's pair is shorted out of LVS
set stage_lower {
    {m1 nmos 24 0.13 6 {outn inp tail}}
    {m6 nmos 20 0.13 4 {outn outp cross}}
}
set stage_lower_right {
    {m7 nmos 20 0.13 4 {outp outn cross}}
    {m2 nmos 24 0.13 6 {outp inn tail}}
}
set stage_upper {
    {m3 pmos 16.2 0.13 12 {outn vbp vdd12}}
    {fn nmos 12 0.13 6 {vdd12 outn fn}}
}
set stage_upper_right {
    {fp nmos 12 0.13 6 {vdd12 outp fp}}
    {m4 pmos 16.2 0.13 12 {outp vbp vdd12}}
}

# tail units in two columns, one drain net a column
set stage_tails {}
foreach unit {0 1 2 3 4 5 6 7 8 9} {
    lappend stage_tails [list m5_$unit nmos 12 3 3 {tail vtail vss}] 0
}
foreach unit {0 1 2 3 4 5 6 7 8} {
    lappend stage_tails [list m8_$unit nmos 12 3 3 {cross vtail vss}] 1
}

set replica_devices {
    {m2 pmos 1.7 0.13 2 {out fb vdd12}}
    {m1 nmos 2.4 0.13 1 {out vdd12 tail}}
    {m4 nmos 2.22 0.13 1 {out vdd12 cross}}
    {m3 nmos 12 3 3 {tail vtail vss}}
    {m11 nmos 12 3 3 {cross vtail vss}}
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

# combiner: the cascode with its load, the three taps with their coupling caps and gate
# resistors, and the same for the three dummies; the followers sit in the stages
set combiner_devices {
    {r21 rppd 2 6.15 1 {vdd12 sum}}
    {m40 nmos 20 0.13 4 {sum vcas tapdrain}}
    {c10 cmim 20 20 1 {g1 f1}}
    {m30 nmos 40 0.2 8 {tapdrain g1 vss}}
    {r10 rhigh 0.5 0.9 1 {g1 vbt}}
    {c11 cmim 20 20 1 {g2 f2}}
    {m31 nmos 40 0.2 8 {tapdrain g2 vss}}
    {r11 rhigh 0.5 0.9 1 {g2 vbt}}
    {c12 cmim 20 20 1 {g3 f3}}
    {m32 nmos 40 0.2 8 {tapdrain g3 vss}}
    {r12 rhigh 0.5 0.9 1 {g3 vbt}}
    {r23 rppd 2 6.15 1 {vdd12 dummy}}
    {m41 nmos 20 0.13 4 {dummy vcas dummydrain}}
    {c13 cmim 20 20 1 {g4 f4}}
    {m33 nmos 40 0.2 8 {dummydrain g4 vss}}
    {r13 rhigh 0.5 0.9 1 {g4 vbt}}
    {c14 cmim 20 20 1 {g5 f5}}
    {m34 nmos 40 0.2 8 {dummydrain g5 vss}}
    {r14 rhigh 0.5 0.9 1 {g5 vbt}}
    {c15 cmim 20 20 1 {g6 f6}}
    {m35 nmos 40 0.2 8 {dummydrain g6 vss}}
    {r15 rhigh 0.5 0.9 1 {g6 vbt}}
}

# follower sinks, the tap replica and the bias
set combiner_upper {
    {m20 nmos 15 0.5 15 {f1 itap vss}}
    {m21 nmos 15 0.5 15 {f2 itap vss}}
    {m22 nmos 15 0.5 15 {f3 itap vss}}
    {m23 nmos 15 0.5 15 {f4 itap vss}}
    {m24 nmos 15 0.5 15 {f5 itap vss}}
    {m25 nmos 15 0.5 15 {f6 itap vss}}
    {m1 nmos 1 0.5 1 {itap itap vss}}
    {m2 nmos 1 0.5 1 {pdiode itap vss}}
    {m3 pmos 2 0.5 1 {pdiode pdiode vdd12}}
    {m4 pmos 2 0.5 1 {vbt pdiode vdd12}}
    {r1 rhigh 0.5 1.54 1 {vdd12 vcas}}
    {r2 rhigh 0.5 7.7 1 {vcas vss}}
    {c1 cmim 26 26 1 {vbt vss}}
    {c2 cmim 26 26 1 {vcas vss}}
}
lappend combiner_upper {m5 nmos 40 0.2 8 {vbt vbt vss}}

# grid and pitches in um
set device_gap 2.5
set slice_gap 4.0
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
    if {$flip} {
        select cell ${cell_name}_$name
        sideways
        select clear
        set mirror [expr {$placed_x + ($right - $left) / 2.0}]
    }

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

# the combiner: one slice a follower (its sink, coupling cap, tap and gate resistor) and, where
# the order names a hub net, the cascode on that net with its load; the bias follows; every slice
# is drawn alike, and the hub nets get wires of one length from each tap to their cascode; one
# band of trunks, each from its first to its last pin, where a net of more than one slice or
# group runs the whole width so that every slice sees the same trunks under its own gate and
# follower trunks, which come last; returns the ports as net x y, the width, the height and the
# lowest point
proc draw_combiner {cell_name devices order} {
    global device_gap slice_gap trunk_pitch track_pitch occupied risers
    load $cell_name
    set occupied {}
    set risers {}

    # groups of devices: a slice, a cascode with its load, and the bias
    set groups {}
    set locals {}
    set hubs {}
    foreach name $order {
        set group {}
        foreach device $devices {
            lassign [lindex $device 5] first second third
            if {[lindex $device 1] eq "nmos" && $third eq $name} {set group [list $device]}
        }
        if {[llength $group]} {
            lappend hubs $name
            set load [lindex $group 0 5 0]
            foreach device $devices {
                if {[lindex $device 1] ne "nmos" && [lindex $device 5 1] eq $load} {set group [linsert $group 0 $device]}
            }
        } else {
            foreach device $devices {
                lassign [lindex $device 5] first second third
                if {[lindex $device 1] eq "nmos" && $first eq $name} {set sink $device}
                if {[lindex $device 1] eq "cmim" && $second eq $name} {set cap $device; set gate $first}
            }
            set group [list $sink $cap]
            foreach device $devices {
                lassign [lindex $device 5] first second
                if {[lindex $device 1] eq "nmos" && $second eq $gate} {lappend group $device}
            }
            foreach device $devices {
                if {[lindex $device 1] eq "rhigh" && [lindex $device 5 0] eq $gate} {lappend group $device}
            }
            lappend locals $gate $name
        }
        lappend groups $group
    }
    set grouped [lmap device [concat {*}$groups] {lindex $device 0}]
    lappend groups [lmap device $devices {if {[lindex $device 0] in $grouped} continue; set device}]

    # one row, a gap between groups
    set x 0.5
    set row_top 0
    set pins {}
    set owners {}
    set hub_pins {}
    foreach group $groups {
        foreach device $group {
            lassign [place_device $cell_name $device $x 0] width height device_pins
            set x [expr {$x + $width + $device_gap}]
            set row_top [expr {max($row_top, $height)}]
            lappend pins {*}$device_pins
            foreach {net px py} $device_pins {dict lappend owners $net $group}
            if {[lindex $device 5 2] in $hubs} {dict set hub_pins [lindex $device 5 2] [lrange $device_pins 1 2]}
        }
        set x [expr {$x + $slice_gap}]
    }
    set right [expr {$x - $slice_gap - $device_gap}]

    # hub wires under the row, far enough down that no slice's cap or gate wiring sees them
    set floor -9.0
    set bottom 0
    foreach hub $hubs {
        set ends {}
        foreach {net px py} $pins {
            if {$net eq $hub} {lappend ends [list $px $py]}
        }
        lassign [dict get $hub_pins $hub] hub_x hub_y
        set wires {}
        foreach end $ends {
            lassign $end px py
            if {$px == $hub_x && $py == $hub_y} {continue}
            lappend wires "$hub at [format %.2f $px] um" $px $py $hub_x $hub_y
        }
        set farthest [equal_wires $wires $floor 0 0.8 -1]
        set bottom [expr {min($bottom, $farthest - 0.2)}]
        set floor [expr {$farthest - $track_pitch}]
    }
    set base [expr {$row_top + 2.0}]

    # ports of the shared nets at the right edge, one column a net
    set ports {}
    set column [expr {$right + 1.0}]
    foreach net {itap vdd12 vss} {
        dict set ports $net [list $column 0]
        set column [expr {$column + 1.0}]
    }
    set right [expr {$column + 0.5}]

    # trunk spans
    set spans {}
    foreach {net px py} [concat $pins [concat {*}[lmap {net point} $ports {list $net [lindex $point 0] 0}]]] {
        if {$net in $hubs} {continue}
        if {![dict exists $spans $net]} {dict set spans $net [list $px $px]}
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $px)}] [expr {max($high, $px)}]]
    }
    dict for {net span} $spans {
        if {[llength [lsort -unique [dict get $owners $net]]] > 1 || [dict exists $ports $net]} {
            dict set spans $net [list 0.5 [lindex $span 1]]
        }
    }

    # a follower lands halfway between its sink and its cap, the summing node at the cascode
    foreach {gate follower} $locals {
        lassign [dict get $spans $follower] low high
        dict set ports $follower [list [snap [expr {($low + $high) / 2}]] 0]
    }
    dict set ports sum [list [lindex [dict get $spans sum] 1] 0]

    # levels: the other nets packed from the bottom, then the slices' own nets together on the
    # level over every net that runs under any slice, so that they are the top trunks there
    set levels {}
    set local_level 0
    foreach net [dict keys $spans] {
        if {$net in $locals} {continue}
        lassign [dict get $spans $net] low high
        set level 0
        while 1 {
            set clear 1
            foreach {other other_level} $levels {
                lassign [dict get $spans $other] other_low other_high
                if {$other_level == $level && $low < $other_high + 3.0 && $high > $other_low - 3.0} {set clear 0}
            }
            if {$clear} {break}
            incr level
        }
        lappend levels $net $level
        foreach local $locals {
            lassign [dict get $spans $local] local_low local_high
            if {$low < $local_high + 3.0 && $high > $local_low - 3.0} {set local_level [expr {max($local_level, $level + 1)}]}
        }
    }
    foreach net $locals {lappend levels $net $local_level}

    # trunks and drops
    set top $base
    foreach {net level} $levels {
        set y [expr {$base + $level * $trunk_pitch}]
        set top [expr {max($top, $y + 1.0)}]
        lassign [dict get $spans $net] low high
        rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
        if {[dict exists $ports $net]} {dict set ports $net [list [lindex [dict get $ports $net] 0] $y]}
        foreach {pin_net px py} $pins {
            if {$pin_net ne $net} {continue}
            riser $net $px $py $y
            square via3 $px $y
        }
    }
    return [list $ports $right $top $bottom]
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
# less than a micron of riser; returns the farthest level used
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
            lappend runs [snap [expr {$direction * ($length + $direction * ($y1 + $y2) - $weight * abs($x2 - $x1)) / 2}]] \
                [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}]
        }
        set clear 1
        foreach {level low high} $runs {
            foreach {other other_low other_high} $runs {
                if {$other == $level && $other_low == $low} {continue}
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
    foreach {name x1 y1 x2 y2} $wires {level low high} $runs {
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

# device widths, from a scratch cell that is never placed
proc measure {devices} {
    global measured
    load kostep_scratch
    set x 0
    foreach device $devices {
        lassign [place_device kostep_scratch $device $x 0] width
        dict set measured [lindex $device 0] $width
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
# trunks and the pmos row with the followers; bias and supply ports rise at the left edge and the
# ring ports in the gap in the middle of both rows, so that no signal trunk runs further than its
# own pins; a follower's port is its source pin on the outer side of its device, which keeps the
# two follower outputs about 24 um apart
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

    # pmos row and followers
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

# leaf cells
set stage [draw_stage kostep_stage $stage_lower $stage_lower_right $stage_upper $stage_upper_right $stage_tails]
set leaf(kostep_stage) [list {} {*}[lrange $stage 1 2]]
set leaf(kostep_replica) [draw_leaf kostep_replica $replica_devices]

# followers by stage; the slices take the order that keeps the follower tracks 9 um apart
# with the shortest wires, and each cascode sits among its own taps
set followers {f3 {stage1 fn} f6 {stage1 fp} f5 {stage2 fn} f2 {stage2 fp} f1 {stage3 fn} f4 {stage3 fp}}
set leaf(kostep_combiner) [draw_combiner kostep_combiner [concat $combiner_devices $combiner_upper] \
    {f3 f1 tapdrain f2 f5 f6 dummydrain f4}]

# row: replica, three stages, dummy stage, combiner; the combiner is lifted by the depth of its
# hub wires, which brings its follower ports closer to the follower tracks
load kostep_ring
set occupied {}
set x 0
set places {}
set lift(kostep_combiner) [snap [expr {-[lindex $leaf(kostep_combiner) 3]}]]
foreach {instance cell_name gap} {replica kostep_replica 2.0 stage1 kostep_stage 0.5 stage2 kostep_stage 0.5 \
        stage3 kostep_stage 0.5 dummy kostep_stage 5.0 combiner kostep_combiner 0} {
    set y [expr {[info exists lift($cell_name)] ? $lift($cell_name) : 0}]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell_name child 0 0
    dict set places $instance [list $x $y $cell_name]
    set x [expr {$x + [lindex $leaf($cell_name) 1] + $gap}]
}
set stage_pitch [expr {[lindex [dict get $places stage2] 0] - [lindex [dict get $places stage1] 0]}]
puts [format "stage pitch: %.3f um" $stage_pitch]

proc port_point {instance net} {
    global leaf places stage
    lassign [dict get $places $instance] x y0 cell_name
    if {$cell_name eq "kostep_stage"} {
        lassign [dict get [lindex $stage 0] $net] port_x y
    } elseif {$cell_name eq "kostep_combiner"} {
        lassign [dict get [lindex $leaf($cell_name) 0] $net] port_x y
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
set ring_top [equal_wires $wires [expr {[lindex $stage 3] + 1.0}] 1]

# shared nets over every cell
set height 0
foreach {instance place} $places {
    lassign $place x y cell_name
    set height [expr {max($height, $y + [lindex $leaf($cell_name) 2] + 2.0)}]
}
set stages {stage1 stage2 stage3}
set shared [list \
    vdd12 [list {replica vdd12} {combiner vdd12} {*}[lmap s $stages {list $s vdd12}]] \
    vtail [list {replica vtail} {*}[lmap s $stages {list $s vtail}]] \
    vbp [list {replica vbp} {replica fb} {*}[lmap s $stages {list $s vbp}]] \
    vref {{replica vref}} irep {{replica irep}} vx {{replica vx}} itap {{combiner itap}}]
set vss_points [list {replica vss} {combiner vss} {*}[lmap s $stages {list $s vss}]]
foreach net {vss vtail tail cross vdd12 vbp inp outn fn fp outp inn} {lappend vss_points [list dummy $net]}
lappend shared vss $vss_points
set levels {}
foreach {net members} $shared {
    set points {}
    foreach member $members {lappend points {*}[port_point {*}$member]}
    dict set levels $net [free_level $points $height]
    track $points [dict get $levels $net] $net
}

# a vss shield at the least spacing beside each follower riser, on the side of its stage's ring
# risers, from the top of the stage, where the follower's own gate riser stops, to the last ring
# track; no follower then sees the ring risers, whose lengths differ from stage to stage, and the
# ring risers see about as much as before; it lands on the vss track
dict for {net ends} $followers {
    lassign [port_point {*}$ends] x y
    lassign [dict get $places [lindex $ends 0]] stage_x
    set middle [expr {$stage_x + [lindex $leaf(kostep_stage) 1] / 2}]
    set shield_x [expr {$x + ($middle > $x ? 0.8 : -0.8)}]
    set shield_top [expr {max($ring_top + 1.0, [dict get $levels vss] + 0.15)}]
    rect metal4 [expr {$shield_x - 0.15}] [expr {[lindex $leaf(kostep_stage) 2] + 0.3}] [expr {$shield_x + 0.15}] $shield_top
    square via4 $shield_x [dict get $levels vss]
}

# the summing node is labelled on its own trunk, clear of every follower wire
lassign [port_point combiner sum] x y
rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
label sum c metal3
port make

# follower outputs to their coupling caps over the shared tracks, in wires of one capacitance;
# every track is kept 9 um from any other, outside the 8 um reach of Magic's coupling
# extraction; the kit's extraction rules give a lone metal5 run 57.9 aF/um and a metal4 riser
# 60.9 aF/um, so a micron of run counts as 0.951 of a riser
set wires {}
dict for {net ends} $followers {
    lappend wires $net {*}[port_point {*}$ends] {*}[port_point combiner $net]
}
equal_wires $wires [expr {max($height, $ring_top + 5.0)}] 0 9.0 1 0.951

save kostep_ring
gds write kostep_ring.gds
quit -noprompt
