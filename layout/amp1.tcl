namespace eval amp1 {
    namespace import ::draw::*
    variable pins {}                ;# channel net x layer y
    variable tracks {}              ;# channel net y
    variable frame {}
    variable lane_offset 0.685      ;# ring centreline to the lane beside a device
    variable track_pitch 0.8
    variable device_gap 2.4
    variable design {}              ;# sizes of the cell being drawn
}

# SIZES
# Both amplifiers share one topology and one floorplan. Row entries are
# {name type w l nf gate near far ?body?} with w per finger. Resistor chains
# are {first count side net_a net_b} on an array of equal units; tie is the
# unit whose ring contact takes VSS down to the lower channel. The input pairs
# give l and the fingers of one segment (four segments a side). The Miller
# capacitors are squares of the given side, with their top plates joined by a
# metal4 strap offset from CC1's centre and their lower plates on the nets in
# plates (CC1, then CC2). Resistor units divide every chain's length exactly.
# amp2's band is set by its summing column, 65 um units under the NMOS pair.
set amp1::designs {
    tilvox_amp1 {
        band 72.0
        bias_top {
            {MB0 pfet_01v8 8 4 1 IB IB VDD}
            {MB1 pfet_01v8 8 4 1 IB NB VDD}
            {MB3 pfet_01v8 8 4 1 IB VCN VDD}
            {MB12 pfet_01v8 8 4 1 IB VABN VDD}
            {MB14 pfet_01v8 8 4 1 PG PG SBD}
            {MB6 pfet_01v8 1 4 1 VCP VCP SCP}
            {MB7 pfet_01v8_lvt 1 2 1 XP XP VDD}
            {MB8 pfet_01v8_lvt 4 0.5 1 VABP VABP XP far}
        }
        bias_bottom {
            {MB2 nfet_01v8 2 2 1 NB NB VSS}
            {MB13 nfet_01v8 2 2 1 NB PG VSS}
            {MB5 nfet_01v8 2 2 1 NB VCP VSS}
            {MB9 nfet_01v8 2 2 1 NB VABP VSS}
            {MB4 nfet_01v8 0.5 5 1 VCN VCN SCN}
            {MB10 nfet_01v8 1 1 1 XN XN VSS}
            {MB11 nfet_01v8_lvt 2 0.5 1 VABN VABN XN}
        }
        upper {
            unit 53.5 units 28 tie 14
            chains {{0 12 top SBD VDD} {12 12 top VDD SCP} {24 2 top S5 VDD} {26 2 top VDD S6}}
        }
        fold_top {
            {M14 pfet_01v8 8 4 9 IB TP VDD}
        }
        fold_bottom {
            {M11 nfet_01v8 4 2 2 VCN MIR FN1}
            {M9 nfet_01v8 10 4 2 MIR FN1 S9}
            {M10 nfet_01v8 10 4 2 MIR FN2 S10}
            {M12 nfet_01v8 4 2 2 VCN GN FN2}
        }
        sum_top {
            {M7 pfet_01v8 10 1 1 VCP MIR FP1}
            {M5 pfet_01v8 8 4 6 PG FP1 S5}
            {M6 pfet_01v8 8 4 6 PG FP2 S6}
            {M8 pfet_01v8 10 1 1 VCP GP FP2}
        }
        lower {
            unit 35 units 32 tie 27
            chains {{0 4 bottom S9 VSS} {4 4 bottom VSS S10} {8 24 bottom SCN VSS}}
        }
        tail {M13 nfet_01v8 2 2 9 NB TN VSS}
        npair {l 1 nf 4}
        ppair {l 0.75 nf 8}
        out_top {
            {MAB1 pfet_01v8_lvt 4 0.5 1 VABP GN GP far}
            {MOP pfet_01v8_lvt 1 2 4 GP OUT VDD}
        }
        out_bottom {
            {MAB2 nfet_01v8_lvt 2 0.5 1 VABN GP GN}
            {MON nfet_01v8 1 1 4 GN OUT VSS}
        }
        miller {side 29.5 strap -7.0 plates {GP GN}}
    }
    tilvox_amp2 {
        band 102.0
        bias_top {
            {MB0 pfet_01v8 8 4 2 IB IB VDD}
            {MB1 pfet_01v8 8 4 1 IB NB VDD}
            {MB3 pfet_01v8 8 4 1 IB VCN VDD}
            {MB12 pfet_01v8 8 4 1 IB VABN VDD}
            {MB14 pfet_01v8 8 4 1 PG PG SBD}
            {MB6 pfet_01v8 0.5 4 1 VCP VCP SCP}
            {MB7 pfet_01v8_lvt 1 2 1 XP XP VDD}
            {MB8 pfet_01v8_lvt 4 0.5 1 VABP VABP XP far}
        }
        bias_bottom {
            {MB2 nfet_01v8 2 2 1 NB NB VSS}
            {MB13 nfet_01v8 2 2 1 NB PG VSS}
            {MB5 nfet_01v8 2 2 1 NB VCP VSS}
            {MB9 nfet_01v8 2 2 1 NB VABP VSS}
            {MB4 nfet_01v8 0.5 10 1 VCN VCN SCN}
            {MB10 nfet_01v8 1 1 1 XN XN VSS}
            {MB11 nfet_01v8_lvt 2 0.5 1 VABN VABN XN}
        }
        upper {
            unit 86.5 units 24 tie 12
            chains {{0 10 top SBD VDD} {10 10 top VDD SCP} {20 2 top S5 VDD} {22 2 top VDD S6}}
        }
        fold_top {
            {M14 pfet_01v8 8 4 6 IB TP VDD}
        }
        fold_bottom {
            {M11 nfet_01v8 4 2 1 VCN MIR FN1}
            {M9 nfet_01v8 8 4 1 MIR FN1 S9}
            {M10 nfet_01v8 8 4 1 MIR FN2 S10}
            {M12 nfet_01v8 4 2 1 VCN GN FN2}
        }
        sum_top {
            {M7 pfet_01v8 6 1 1 VCP MIR FP1}
            {M5 pfet_01v8 8 4 5 PG FP1 S5}
            {M6 pfet_01v8 8 4 5 PG FP2 S6}
            {M8 pfet_01v8 6 1 1 VCP GP FP2}
        }
        lower {
            unit 65 units 28 tie 23
            chains {{0 4 bottom S9 VSS} {4 4 bottom VSS S10} {8 20 bottom SCN VSS}}
        }
        tail {M13 nfet_01v8 2 2 6 NB TN VSS}
        npair {l 1 nf 1}
        ppair {l 0.75 nf 2}
        out_top {
            {MAB1 pfet_01v8_lvt 4 0.5 1 VABP GN GP far}
            {MOP pfet_01v8_lvt 1 2 4 GP OUT VDD}
        }
        out_bottom {
            {MAB2 nfet_01v8_lvt 2 0.5 1 VABN GP GN}
            {MON nfet_01v8 1 1 4 GN OUT VSS}
        }
        miller {side 17 strap -4.0 plates {GP GN}}
    }
}

proc amp1::size {key args} {
    variable design
    dict get $design $key {*}$args
}

# DRAWING HELPERS

proc amp1::pin {channel net x layer y} {
    variable pins
    lappend pins [list $channel $net [snap $x] $layer [snap $y]]
}

# DEVICES

# Width of a device with its guard ring, as the generator draws it.
proc amp1::guarded_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 1.67}]
}

# A device of the upper (PMOS, VDD) or lower (NMOS, VSS) row. Its gate pads face
# the routing channel; the far columns run away from it, to the rail or to a
# bar beyond the ring. near and far name the nets of the odd and even columns.
proc amp1::row_device {row name type w l nf x gate near far {body rail}} {
    variable frame
    variable lane_offset
    set rail [dict get $frame $row rail]
    set channel [dict get $frame $row channel]
    set rail_edge [dict get $frame $row rail_edge]
    if {$row eq "bottom"} {
        set dev [draw::mos $name $type $w $l $nf $x [dict get $frame bottom device_y] up 1 bottom]
        set inward 1
    } else {
        set dev [draw::mos $name $type $w $l $nf $x [dict get $frame top device_y] down 1 top]
        set inward -1
    }
    set ox [dict get $dev ox]
    set cols [dict get $dev cols]
    set padx [dict get $dev padx]
    set d1 [dict get $dev d1]
    set d2 [dict get $dev d2]
    set p1 [dict get $dev p1]
    set p2 [dict get $dev p2]
    lassign [dict get $dev ring] rx1 ry1 rx2 ry2
    if {$inward > 0} {
        set ring_far $ry1
        set dfar $d1
    } else {
        set ring_far $ry2
        set dfar $d2
    }
    set far_y [expr {$ring_far - $inward * 0.75}]
    set rail_end [expr {$rail_edge - $inward * 0.1}]
    set mid [expr {($d1 + $d2) / 2.0}]
    set lane_left [expr {$rx1 - $lane_offset}]
    set lane_right [expr {$rx2 + $lane_offset}]
    set far_cols {}
    set near_cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} {
            lappend far_cols [lindex $cols $i]
        } else {
            lappend near_cols [lindex $cols $i]
        }
    }

    # GATE
    rect metal1 [lindex $padx 0 0] $p1 [lindex $padx end 1] $p2
    pin $channel $gate $ox metal1 [expr {($p1 + $p2) / 2.0}]

    # NEAR COLUMNS
    if {$nf == 1} {
        set cx [lindex $cols 1]
        if {$near eq $gate} {
            # diode: join the drain column to the gate pad
            if {$inward > 0} {
                rect metal1 [expr {$cx - 0.3}] [expr {$d2 - 0.2}] [expr {$cx + 0.115}] $p2
            } else {
                rect metal1 [expr {$cx - 0.3}] $p1 [expr {$cx + 0.115}] [expr {$d1 + 0.2}]
            }
        } else {
            rect metal1 [expr {$cx - 0.115}] [expr {$mid - 0.15}] [expr {$lane_right + 0.15}] [expr {$mid + 0.15}]
            pin $channel $near $lane_right metal1 $mid
        }
    } else {
        foreach cx $near_cols {
            via metal1 metal2 $cx $mid
        }
        hwire metal2 [expr {$lane_left - 0.2}] [expr {[lindex $near_cols end] + 0.2}] $mid 0.5
        via metal1 metal2 $lane_left $mid
        pin $channel $near $lane_left metal1 $mid
    }

    # FAR COLUMNS AND BODY
    if {$far eq $rail} {
        foreach cx $far_cols {
            vwire metal1 $cx [expr {$dfar + $inward * 0.1}] $rail_end 0.3
        }
        foreach tie [list $rx1 $rx2] {
            via li metal1 $tie $ring_far
            vwire metal1 $tie $ring_far $rail_end 0.29
        }
        return $dev
    }
    foreach cx $far_cols {
        vwire metal1 $cx [expr {$dfar + $inward * 0.1}] $far_y 0.3
    }
    if {$nf == 1} {
        set bar_x1 [expr {$lane_left - 0.15}]
        set bar_x2 [expr {[lindex $cols 0] + 0.15}]
        set lane $lane_left
        set tie $rx2
    } else {
        set bar_x1 [expr {[lindex $cols 0] - 0.15}]
        set bar_x2 [expr {$lane_right + 0.15}]
        set lane $lane_right
        set tie $rx1
    }
    via li metal1 $tie $ring_far
    if {$body eq "rail"} {
        vwire metal1 $tie $ring_far $rail_end 0.29
    } else {
        # own well: the ring goes to the far bar, which is the source
        vwire metal1 $tie $ring_far $far_y 0.29
        set bar_x1 [expr {min($bar_x1, $tie - 0.145)}]
        set bar_x2 [expr {max($bar_x2, $tie + 0.145)}]
    }
    hwire metal1 $bar_x1 $bar_x2 $far_y 0.3
    pin $channel $far $lane metal1 $far_y
    return $dev
}

# Places a list of row devices from x with the standard gap, returns the right edge.
proc amp1::row {row x specs} {
    variable device_gap
    foreach spec $specs {
        set dev [row_device $row {*}[lrange $spec 0 4] $x {*}[lrange $spec 5 end]]
        set x [expr {[lindex [dict get $dev bbox] 2] + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

# INPUT PAIRS

# Two rows of four segments, ABBA over BAAB, with a dummy finger at each row
# end and a tap ring around both rows. Segment A is the inverting side (INN).
# Straps and gate lines run on metal2; metal3 verticals in the gaps between
# segments join the rows and leave towards the channels. The module is centred
# on x and starts a little above y.
proc amp1::pair {kind x y} {
    set l [size ${kind}pair l]
    set nf [size ${kind}pair nf]
    if {$kind eq "n"} {
        set type nfet_01v8_lvt
        set gap 1.0
        set source TN
        set drain_a FP1
        set drain_b FP2
        set up [list FP1 FP2 INN]
    } else {
        set type pfet_01v8_lvt
        set gap 0.64
        set source TP
        set drain_a FN1
        set drain_b FN2
        set up [list TP INN]
    }
    set prefix [expr {$kind eq "n" ? "XN" : "XP"}]
    set clear 1.2
    set well [expr {$kind eq "n" ? 0.0 : 0.36}]
    set segment [expr {$nf * ($l + 0.29) + 0.29 + $well}]
    set dummy [expr {$l + 0.58 + $well}]
    set start [snap [expr {$x - (2 * $dummy + 4 * $segment + 5 * $gap) / 2.0}]]

    # DEVICES
    set rows {}
    foreach r {0 1} pads {down up} order {{B A A B} {A B B A}} {
        set cursor $start
        set row {}
        set base [expr {$r == 0 ? $y + 3.0 : [dict get $rows 0 top] + 1.2}]
        set top $base
        foreach letter [list D {*}$order D] index {0 1 2 3 4 5} {
            set fingers [expr {$letter eq "D" ? 1 : $nf}]
            set dev [draw::mos ${prefix}${r}${index} $type 10 $l $fingers $cursor $base $pads 0]
            dict set dev letter $letter
            lappend row $dev
            set cursor [expr {[lindex [dict get $dev bbox] 2] + $gap}]
            set top [expr {max($top, [lindex [dict get $dev bbox] 3])}]
        }
        dict set rows $r devices $row
        dict set rows $r top $top
        dict set rows $r pads $pads
    }

    # verticals in the gaps of the lower row
    set row0 [dict get $rows 0 devices]
    set gaps {}
    for {set i 0} {$i < 5} {incr i} {
        set left [lindex [dict get [lindex $row0 $i] bbox] 2]
        set right [lindex [dict get [lindex $row0 [expr {$i + 1}]] bbox] 0]
        lappend gaps [expr {($left + $right) / 2.0}]
    }
    lassign $gaps x_inn x_a x_s x_b x_inp
    set x_first [lindex [dict get [lindex $row0 0] bbox] 0]
    set x_last [lindex [dict get [lindex $row0 end] bbox] 2]

    # STRAPS, GATES AND DUMMIES
    set lines {}
    foreach r {0 1} {
        set row [dict get $rows $r devices]
        set pads [dict get $rows $r pads]
        set dir [expr {$pads eq "up" ? 1 : -1}]
        set first [lindex $row 1]
        set last [lindex $row 4]
        set d1 [dict get $first d1]
        set d2 [dict get $first d2]
        set pad_y [expr {([dict get $first p1] + [dict get $first p2]) / 2.0}]
        set strap(S) [expr {$d1 + 2.0}]
        set strap(A) [expr {$d1 + 5.0}]
        set strap(B) [expr {$d1 + 8.0}]
        set line(A) [expr {$pad_y + $dir * 0.9}]
        set line(B) [expr {$pad_y + $dir * 1.8}]
        set sx1 [expr {[lindex [dict get $first cols] 0] - 0.3}]
        set sx2 [expr {[lindex [dict get $last cols] end] + 0.3}]
        foreach key {S A B} {
            hwire metal2 $sx1 $sx2 $strap($key) 0.5
        }
        foreach key {A B} {
            hwire metal2 [expr {$x_inn - 0.3}] [expr {$x_inp + 0.3}] $line($key) 0.4
        }
        dict set lines $r [list $strap(S) $strap(A) $strap(B) $line(A) $line(B)]
        foreach dev $row {
            set cols [dict get $dev cols]
            set padx [dict get $dev padx]
            set letter [dict get $dev letter]
            set p1 [dict get $dev p1]
            set p2 [dict get $dev p2]
            if {$letter eq "D"} {
                # dummy finger: gate, drain and source on the ring
                set c0 [lindex $cols 0]
                set c1 [lindex $cols 1]
                if {$dir > 0} {
                    rect metal1 [expr {$c0 - 0.115}] [expr {[dict get $dev d2] - 0.5}] [expr {$c1 + 0.115}] $p2
                } else {
                    rect metal1 [expr {$c0 - 0.115}] $p1 [expr {$c1 + 0.115}] [expr {[dict get $dev d1] + 0.5}]
                }
                continue
            }
            rect metal1 [lindex $padx 0 0] $p1 [lindex $padx end 1] $p2
            set ox [dict get $dev ox]
            vwire metal1 $ox $pad_y $line($letter) 0.3
            via metal1 metal2 $ox $line($letter)
            for {set i 0} {$i < [llength $cols]} {incr i} {
                set key [expr {$i % 2 == 0 ? "S" : $letter}]
                via metal1 metal2 [lindex $cols $i] $strap($key)
            }
        }
    }

    # RING
    set lines0 [dict get $lines 0]
    set lines1 [dict get $lines 1]
    set ring_x1 [expr {$x_first - $clear}]
    set ring_x2 [expr {$x_last + $clear}]
    set ring_y1 [expr {[lindex $lines0 4] - 0.8}]
    set ring_y2 [expr {[lindex $lines1 4] + 0.8}]
    draw::ring [expr {$kind eq "n" ? "p" : "n"}] $ring_x1 $ring_y1 $ring_x2 $ring_y2
    if {$kind eq "p"} {
        rect nwell [expr {$ring_x1 - 0.45}] [expr {$ring_y1 - 0.45}] [expr {$ring_x2 + 0.45}] [expr {$ring_y2 + 0.45}]
    }
    foreach r {0 1} {
        set row [dict get $rows $r devices]
        set left [lindex $row 0]
        set right [lindex $row end]
        set mid [expr {([dict get $left d1] + [dict get $left d2]) / 2.0}]
        hwire metal1 [expr {$ring_x1 - 0.145}] [expr {[lindex [dict get $left cols] 0] + 0.115}] $mid 0.3
        hwire metal1 [expr {[lindex [dict get $right cols] end] - 0.115}] [expr {$ring_x2 + 0.145}] $mid 0.3
    }

    # VERTICALS
    set net_x [dict create INN $x_inn $drain_a $x_a $source $x_s $drain_b $x_b INP $x_inp]
    set index [dict create $source 0 $drain_a 1 $drain_b 2 INN 3 INP 4]
    dict for {net vx} $net_x {
        set k [dict get $index $net]
        set ya [lindex $lines0 $k]
        set yb [lindex $lines1 $k]
        via metal2 metal3 $vx $ya
        via metal2 metal3 $vx $yb
        if {$net in $up} {
            pin CT $net $vx metal3 $ya
        } else {
            pin CB $net $vx metal3 $yb
        }
    }
    if {$kind eq "p"} {
        via metal1 metal3 $x_s $ring_y2
    }
    return [dict create ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2] right [expr {$ring_x2 + 0.6}]]
}

# RESISTORS

# An array of equal res_high_po_1p41 units with the kit's guard ring. y is the
# lower edge, or the upper edge with anchor top.
proc amp1::resistors {name l units x y {anchor bottom}} {
    set bbox [draw::device res_high_po_1p41 $name $x $y w 1.41 l $l nx $units]
    if {$anchor eq "top"} {
        set dy [expr {$y - [lindex $bbox 3]}]
        draw::shift $name 0 $dy
        lset bbox 1 [expr {[lindex $bbox 1] + $dy}]
        lset bbox 3 [expr {[lindex $bbox 3] + $dy}]
    }
    lassign $bbox x1 y1 x2 y2
    set ox [expr {($x1 + $x2) / 2.0}]
    set oy [expr {($y1 + $y2) / 2.0}]
    # unit pitch and head centre of the generator's array
    set xs {}
    for {set i 0} {$i < $units} {incr i} {
        lappend xs [expr {$ox + ($i - ($units - 1) / 2.0) * 1.89}]
    }
    set head [expr {$l / 2.0 + 0.9975}]
    return [dict create bbox $bbox xs $xs top [expr {$oy + $head}] bottom [expr {$oy - $head}] \
        ring [list [expr {$x1 + 0.265}] [expr {$y1 + 0.265}] [expr {$x2 - 0.265}] [expr {$y2 - 0.265}]]]
}

# Units first .. first+count-1 in series, both ends on one side (count is even).
proc amp1::chain {array first count side net_a net_b channel} {
    set xs [dict get $array xs]
    set other [expr {$side eq "top" ? "bottom" : "top"}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set i [expr {$first + $k}]
        set y [dict get $array [expr {$k % 2 == 0 ? $other : $side}]]
        rect metal1 [expr {[lindex $xs $i] - 0.655}] [expr {$y - 0.6}] \
            [expr {[lindex $xs [expr {$i + 1}]] + 0.655}] [expr {$y + 0.6}]
    }
    set y [dict get $array $side]
    foreach i [list $first [expr {$first + $count - 1}]] net [list $net_a $net_b] {
        via metal1 metal3 [lindex $xs $i] $y
        pin $channel $net [lindex $xs $i] metal3 $y
    }
}

# CHANNEL ROUTING

# Every net of a channel gets a metal2 track over the span of its pins, and
# tracks are shared by nets whose spans do not meet (left-edge order). Pins
# from a device row come in on metal1, pins from the middle band on metal3, so
# the two sides never cross.
proc amp1::route {channel y1 capacity} {
    variable pins
    variable tracks
    variable track_pitch
    lassign [draw::channel_tracks amp1 $channel $pins $capacity] nets assigned used
    foreach entry $assigned {
        lassign $entry net lo hi t
        set ty [snap [expr {$y1 + 1.0 + $t * $track_pitch}]]
        lappend tracks [list $channel $net $ty]
        hwire metal2 [expr {$lo - 0.25}] [expr {$hi + 0.25}] $ty 0.4
        foreach p [dict get $nets $net] {
            lassign $p x layer y
            switch $layer {
                metal1 {
                    vwire metal1 $x $y $ty 0.3
                    via metal1 metal2 $x $ty
                }
                metal3 {
                    vwire metal3 $x $y $ty 0.4
                    via metal2 metal3 $x $ty
                }
                port {
                    draw::pin $net metal3 [snap [expr {$x - 1.0}]] [snap [expr {$ty - 1.0}]] \
                        [snap [expr {$x + 1.0}]] [snap [expr {$ty + 1.0}]]
                    via metal2 metal3 $x $ty
                }
            }
        }
    }
    return $used
}

# BLOCK

proc amp1::draw {{cell tilvox_amp1}} {
    variable pins
    variable tracks
    variable frame
    variable designs
    variable design
    set design [dict get $designs $cell]
    set pins {}
    set tracks {}
    load $cell
    box values 0 0 0 0

    # FLOORPLAN
    # Rows of devices at the top (PMOS on VDD) and bottom (NMOS on VSS), each
    # facing a routing channel; the middle band holds the input pairs, the
    # resistor arrays and the Miller capacitors.
    set cb_tracks 11
    set ct_tracks 10
    set y_cb 16.5
    set y_mid [expr {$y_cb + 1.6 + $cb_tracks * 0.8}]
    set band [size band]
    set y_ct [expr {$y_mid + $band}]
    set y_row [expr {$y_ct + 1.6 + $ct_tracks * 0.8}]
    set height [snap [expr {$y_row + 0.6 + 11.84 + 3.885}]]
    dict set frame bottom [dict create rail VSS channel CB rail_edge 2.6 device_y 3.885]
    dict set frame top [dict create rail VDD channel CT rail_edge [expr {$height - 2.6}] \
        device_y [expr {$height - 3.885}]]

    # BIAS COLUMN
    set x_b 3.0
    set right_top [row top $x_b [size bias_top]]
    set right_bottom [row bottom $x_b [size bias_bottom]]

    # Bias resistors: RB1, RB3, R5 and R6 in equal units with their ends
    # up; the top of the array sits just under the upper channel.
    set upper [resistors RT [size upper unit] [size upper units] $x_b [expr {$y_ct - 0.8}] top]
    foreach spec [size upper chains] {
        chain $upper {*}$spec CT
    }
    lassign [dict get $upper ring] rx1 ry1 rx2 ry2
    set tie_x [lindex [dict get $upper xs] [size upper tie]]
    via li metal3 $tie_x $ry1
    pin CB VSS $tie_x metal3 $ry1
    set x_col [expr {max($right_top, $right_bottom, [lindex [dict get $upper bbox] 2])}]

    # THROUGH CORRIDOR
    # Nets of both channels cross the middle band here on metal3. IB runs from
    # its pin on the lower edge straight to the upper channel.
    set x_v1 [expr {$x_col + 2.5}]
    set through [list IB NB PG VCN VCP VABP VABN MIR]
    set half [expr {$y_mid + $band / 2.0}]
    foreach net $through k {0 1 2 3 4 5 6 7} {
        set vx [expr {$x_v1 + $k * 1.0}]
        if {$net eq "IB"} {
            set x_ib $vx
            pin CT IB $vx metal3 0
            continue
        }
        pin CB $net $vx metal3 $half
        pin CT $net $vx metal3 $half
    }

    # FOLDING COLUMN
    set x_p [expr {$x_v1 + 7.0 + 2.5}]
    set right_top [row top [expr {$x_p + 3.0}] [size fold_top]]
    set right_bottom [row bottom $x_p [size fold_bottom]]
    set pmos_pair [pair p [expr {($x_p + 3.0 + $right_top) / 2.0}] [expr {$y_mid + 18.0}]]
    set x_col [expr {max($right_top, $right_bottom, [dict get $pmos_pair right])}]

    # SUMMING COLUMN
    set x_n [expr {$x_col + 3.0}]
    set right_top [row top $x_n [size sum_top]]
    set lower [resistors RL [size lower unit] [size lower units] $x_n [expr {$y_mid + 1.0}]]
    foreach spec [size lower chains] {
        chain $lower {*}$spec CB
    }
    lassign [dict get $lower ring] lx1 ly1 lx2 ly2
    set tie_x [lindex [dict get $lower xs] [size lower tie]]
    via li metal3 $tie_x $ly1
    pin CB VSS $tie_x metal3 $ly1
    set lower_right [lindex [dict get $lower bbox] 2]
    set centre [expr {($x_n + $lower_right) / 2.0}]
    set tail [size tail]
    set tail_width [guarded_width [lindex $tail 3] [lindex $tail 4]]
    set right_bottom [row bottom [expr {$centre - $tail_width / 2.0}] [list $tail]]
    set nmos_pair [pair n $centre [expr {$ly2 + 1.5}]]
    lassign [dict get $nmos_pair ring] nx1 ny1 nx2 ny2
    set link_x [expr {$nx1 + 0.5}]
    via li metal1 $link_x $ly2
    vwire metal1 $link_x $ly2 $ny1 0.29
    set x_col [expr {max($right_top, $right_bottom, $lower_right, [dict get $nmos_pair right])}]

    # OUTPUT COLUMN
    set x_v2 [expr {$x_col + 2.0}]
    foreach net {GP GN} k {0 1} {
        set vx [expr {$x_v2 + $k * 1.0}]
        pin CB $net $vx metal3 $half
        pin CT $net $vx metal3 $half
    }
    set x_o [expr {$x_v2 + 3.5}]
    set right_top [row top $x_o [size out_top]]
    set right_bottom [row bottom $x_o [size out_bottom]]
    set side [size miller side]
    set cap_height [expr {$side + 0.4}]
    set cap_top [expr {$y_ct - 1.0}]
    set cc1 [draw::device cap_mim_m3_1 CC1 $x_o [expr {$cap_top - $cap_height}] w $side l $side]
    set cc2 [draw::device cap_mim_m3_1 CC2 $x_o [expr {$cap_top - $cap_height - 4.0 - $cap_height}] w $side l $side]
    set c1x [expr {([lindex $cc1 0] + [lindex $cc1 2]) / 2.0}]
    set c1y [expr {([lindex $cc1 1] + [lindex $cc1 3]) / 2.0}]
    set c2y [expr {([lindex $cc2 1] + [lindex $cc2 3]) / 2.0}]
    set gap_y [expr {($c1y + $c2y) / 2.0}]
    set cap_right [lindex $cc1 2]
    set x_col [expr {max($right_top, $right_bottom, $cap_right)}]
    set x_out [expr {$x_col + 1.5}]
    set width [snap [expr {$x_out + 4.0}]]

    # Top plates joined on metal4 in the gap between the capacitors, and taken
    # down to metal3 there. The plate edges are reached 0.75 um inside.
    set strap_x [expr {$c1x + [size miller strap]}]
    set reach [expr {$side / 2.0 - 0.75}]
    rect metal4 [expr {$strap_x - 2.0}] [expr {$c2y + $reach}] [expr {$strap_x + 2.0}] [expr {$c1y - $reach}]
    via metal3 metal4 $strap_x $gap_y
    hwire metal3 [expr {$strap_x - 0.3}] [expr {$x_out + 0.2}] $gap_y 0.8
    pin CB OUT $x_out metal3 $gap_y
    pin CT OUT $x_out metal3 $gap_y
    lassign [size miller plates] plate1 plate2
    pin CT $plate1 $c1x metal3 [expr {$c1y + $reach}]
    pin CB $plate2 $c1x metal3 [expr {$c2y - $reach}]
    draw::pin OUT metal3 [snap [expr {$width - 2.0}]] [snap [expr {$gap_y - 1.0}]] $width [snap [expr {$gap_y + 1.0}]]
    hwire metal3 $x_out $width $gap_y 0.8

    # RAILS AND PORTS
    hwire metal1 0.5 [expr {$width - 0.5}] 1.6 2.0
    hwire metal1 0.5 [expr {$width - 0.5}] [expr {$height - 1.6}] 2.0
    draw::pin VDD metal3 0.5 [snap [expr {$height - 2.0}]] [snap [expr {$width - 0.5}]] $height
    draw::pin VSS metal3 [snap [expr {$x_ib + 1.5}]] 0 [snap [expr {$width - 0.5}]] 2.0
    for {set vx 6.0} {$vx < $width - 3.0} {set vx [expr {$vx + 12.0}]} {
        via metal1 metal3 $vx [expr {$height - 1.6}]
        if {$vx > $x_ib + 3.0} {
            via metal1 metal3 $vx 1.6
        }
    }
    draw::pin IB metal3 [snap [expr {$x_ib - 1.0}]] 0 [snap [expr {$x_ib + 1.0}]] 2.0
    pin CT VDD 1.5 metal3 [expr {$height - 1.0}]
    pin CB VSS [expr {$width - 1.2}] metal3 1.0
    pin CB INP 1.0 port 0
    pin CT INN [expr {$width - 1.0}] port 0

    # CHANNELS
    set used_cb [route CB $y_cb $cb_tracks]
    set used_ct [route CT $y_ct $ct_tracks]
    select clear
    return [dict create width $width height $height tracks_cb $used_cb tracks_ct $used_ct]
}
