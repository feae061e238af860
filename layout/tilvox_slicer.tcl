set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

namespace eval slicer {
    namespace import ::draw::*
    variable output build/layout/tilvox_slicer.gds
    variable pins {}                ;# channel net x layer y
    variable frame {}
    variable lane_offset 0.685      ;# ring centreline to the lane beside a device
    variable track_pitch 0.8
    variable device_gap 2.4

    # INPUT PAIR
    # MN1 and MN2 are four 5 um fingers each, ABBA over BAAB.
    variable pair_w 5.0
    variable pair_l 1.2
    variable pair_gap 1.0
}

# DRAWING HELPERS

proc slicer::pin {channel net x layer y} {
    variable pins
    lappend pins [list $channel $net [snap $x] $layer [snap $y]]
}

# DEVICES

# A device of the upper (PMOS, VDD) or lower (NMOS, VSS) row. Its gate pads
# face the routing channel and its even columns run to the rail; near names
# the net of the odd columns.
proc slicer::row_device {row name type w l nf x gate near} {
    variable frame
    variable lane_offset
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
    set rail_end [expr {$rail_edge - $inward * 0.1}]
    set mid [expr {($d1 + $d2) / 2.0}]
    set lane_left [expr {$rx1 - $lane_offset}]
    set lane_right [expr {$rx2 + $lane_offset}]

    # GATE
    rect metal1 [lindex $padx 0 0] $p1 [lindex $padx end 1] $p2
    pin $channel $gate $ox metal1 [expr {($p1 + $p2) / 2.0}]

    # NEAR COLUMNS
    if {$nf == 1} {
        set cx [lindex $cols 1]
        if {$near eq $gate} {
            # diode: the drain column joins the gate pad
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
        set near_cols {}
        for {set i 1} {$i <= $nf} {incr i 2} {
            lappend near_cols [lindex $cols $i]
        }
        foreach cx $near_cols {
            via metal1 metal2 $cx $mid
        }
        hwire metal2 [expr {$lane_left - 0.2}] [expr {[lindex $near_cols end] + 0.2}] $mid 0.5
        via metal1 metal2 $lane_left $mid
        pin $channel $near $lane_left metal1 $mid
    }

    # SOURCES AND BODY ON THE RAIL
    for {set i 0} {$i <= $nf} {incr i 2} {
        vwire metal1 [lindex $cols $i] [expr {$dfar + $inward * 0.1}] $rail_end 0.3
    }
    foreach tie [list $rx1 $rx2] {
        via li metal1 $tie $ring_far
        vwire metal1 $tie $ring_far $rail_end 0.29
    }
    return $dev
}

# A PMOS of the middle band, under the upper channel with its gate pads up.
# Its pins reach the channel on metal3, clear of the upper row's metal1, and
# its sources and ring meet on a bar below it, which runs on metal3 straight
# up to the VDD rail.
proc slicer::middle_device {name type w l nf x top rail_y gate near} {
    variable lane_offset
    set dev [draw::mos $name $type $w $l $nf $x $top up 1 top]
    set ox [dict get $dev ox]
    set cols [dict get $dev cols]
    set padx [dict get $dev padx]
    set d1 [dict get $dev d1]
    set d2 [dict get $dev d2]
    set p1 [dict get $dev p1]
    set p2 [dict get $dev p2]
    lassign [dict get $dev ring] rx1 ry1 rx2 ry2
    set mid [expr {($d1 + $d2) / 2.0}]
    set lane_left [expr {$rx1 - $lane_offset}]
    set lane_right [expr {$rx2 + $lane_offset}]
    set far_y [expr {$ry1 - 0.75}]

    # GATE
    rect metal1 [lindex $padx 0 0] $p1 [lindex $padx end 1] $p2
    set gate_y [expr {$ry2 + 0.6}]
    vwire metal1 $ox [expr {($p1 + $p2) / 2.0}] $gate_y 0.3
    via metal1 metal3 $ox $gate_y
    pin CT $gate $ox metal3 $gate_y

    # DRAINS, SOURCES, BODY AND VDD
    if {$nf == 1} {
        set cx [lindex $cols 1]
        rect metal1 [expr {$cx - 0.115}] [expr {$mid - 0.15}] [expr {$lane_right + 0.15}] [expr {$mid + 0.15}]
        via metal1 metal3 $lane_right $mid
        pin CT $near $lane_right metal3 $mid
        set tie $rx2
        set bar_x1 [expr {$lane_left - 0.15}]
        set bar_x2 [expr {$rx2 + 0.145}]
        set supply $lane_left
    } else {
        set near_cols {}
        for {set i 1} {$i <= $nf} {incr i 2} {
            lappend near_cols [lindex $cols $i]
        }
        foreach cx $near_cols {
            via metal1 metal2 $cx $mid
        }
        hwire metal2 [expr {$lane_left - 0.2}] [expr {[lindex $near_cols end] + 0.2}] $mid 0.5
        via metal2 metal3 $lane_left $mid
        pin CT $near $lane_left metal3 $mid
        set tie $rx1
        set bar_x1 [expr {$rx1 - 0.145}]
        set bar_x2 [expr {$lane_right + 0.15}]
        set supply $lane_right
    }
    for {set i 0} {$i <= $nf} {incr i 2} {
        vwire metal1 [lindex $cols $i] [expr {$d1 + 0.1}] $far_y 0.3
    }
    via li metal1 $tie $ry1
    vwire metal1 $tie $ry1 $far_y 0.29
    hwire metal1 $bar_x1 $bar_x2 $far_y 0.3
    via metal1 metal3 $supply $far_y
    vwire metal3 $supply $far_y $rail_y 0.6
    return $dev
}

# Places a list of middle devices from x with the standard gap, returns the
# right edge.
proc slicer::middle {x top rail_y specs} {
    variable device_gap
    foreach spec $specs {
        set dev [middle_device {*}[lrange $spec 0 4] $x $top $rail_y {*}[lrange $spec 5 end]]
        set x [expr {[lindex [dict get $dev bbox] 2] + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

# Highest top or lowest bottom of the named devices, in um.
proc slicer::reach {names side} {
    set values {}
    foreach name $names {
        select cell $name
        lassign [box values] x1 y1 x2 y2
        lappend values [expr {($side eq "top" ? $y2 : $y1) / 200.0}]
        select clear
    }
    return [tcl::mathfunc::[expr {$side eq "top" ? "max" : "min"}] {*}$values]
}

# Places a list of row devices from x with the standard gap, returns the
# right edge.
proc slicer::row {row x specs} {
    variable device_gap
    foreach spec $specs {
        set dev [row_device $row {*}[lrange $spec 0 4] $x {*}[lrange $spec 5 end]]
        set x [expr {[lindex [dict get $dev bbox] 2] + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

# INPUT PAIR

# Two rows of four single fingers, ABBA over BAAB, with a dummy finger at each
# row end and a tap ring around both rows. Segment A is MN2 (INN, drain NB).
# Straps and gate lines run on metal2; metal3 verticals in the gaps between
# fingers join the rows and leave towards the channels. Returns the ring and
# the x of each vertical.
proc slicer::pair {x y} {
    variable pair_w
    variable pair_l
    variable pair_gap
    set width [expr {$pair_l + 0.58}]
    set start [snap [expr {$x + 1.2}]]

    # DEVICES
    set rows {}
    foreach r {0 1} pads {down up} order {{B A A B} {A B B A}} {
        set cursor $start
        set row {}
        set base [expr {$r == 0 ? $y + 3.0 : [dict get $rows 0 top] + 1.2}]
        set top $base
        foreach letter [list D {*}$order D] index {0 1 2 3 4 5} {
            set dev [draw::mos input${r}${index} nfet_01v8 $pair_w $pair_l 1 $cursor $base $pads 0]
            dict set dev letter $letter
            lappend row $dev
            set cursor [expr {[lindex [dict get $dev bbox] 2] + $pair_gap}]
            set top [expr {max($top, [lindex [dict get $dev bbox] 3])}]
        }
        dict set rows $r devices $row
        dict set rows $r top $top
        dict set rows $r pads $pads
    }

    # verticals in the gaps between fingers
    set row0 [dict get $rows 0 devices]
    set gaps {}
    for {set i 0} {$i < 5} {incr i} {
        set left [lindex [dict get [lindex $row0 $i] bbox] 2]
        set right [lindex [dict get [lindex $row0 [expr {$i + 1}]] bbox] 0]
        lappend gaps [expr {($left + $right) / 2.0}]
    }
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
        set pad_y [expr {([dict get $first p1] + [dict get $first p2]) / 2.0}]
        set strap(S) [expr {$d1 + 1.0}]
        set strap(A) [expr {$d1 + 2.5}]
        set strap(B) [expr {$d1 + 4.0}]
        set line(A) [expr {$pad_y + $dir * 0.9}]
        set line(B) [expr {$pad_y + $dir * 1.8}]
        set sx1 [expr {[lindex [dict get $first cols] 0] - 0.3}]
        set sx2 [expr {[lindex [dict get $last cols] end] + 0.3}]
        foreach key {S A B} {
            hwire metal2 $sx1 $sx2 $strap($key) 0.5
        }
        foreach key {A B} {
            hwire metal2 [expr {[lindex $gaps 0] - 0.3}] [expr {[lindex $gaps end] + 0.3}] $line($key) 0.4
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
            via metal1 metal2 [lindex $cols 0] $strap(S)
            via metal1 metal2 [lindex $cols 1] $strap($letter)
        }
    }

    # RING
    set lines0 [dict get $lines 0]
    set lines1 [dict get $lines 1]
    set ring_x1 [expr {$x_first - 1.2}]
    set ring_x2 [expr {$x_last + 1.2}]
    set ring_y1 [expr {[lindex $lines0 4] - 0.8}]
    set ring_y2 [expr {[lindex $lines1 4] + 0.8}]
    draw::ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2
    foreach r {0 1} {
        set row [dict get $rows $r devices]
        set left [lindex $row 0]
        set right [lindex $row end]
        set mid [expr {([dict get $left d1] + [dict get $left d2]) / 2.0}]
        hwire metal1 [expr {$ring_x1 - 0.145}] [expr {[lindex [dict get $left cols] 0] + 0.115}] $mid 0.3
        hwire metal1 [expr {[lindex [dict get $right cols] end] - 0.115}] [expr {$ring_x2 + 0.145}] $mid 0.3
    }

    # VERTICALS
    # NA, NB and INN leave upwards to the loads and the INN port, TAIL and
    # INP downwards to the tail source and the INP port.
    set verticals {}
    foreach net {INN NB TAIL NA INP} vx $gaps k {3 1 0 2 4} {
        set ya [lindex $lines0 $k]
        set yb [lindex $lines1 $k]
        via metal2 metal3 $vx $ya
        via metal2 metal3 $vx $yb
        if {$net in {NA NB INN}} {
            pin CT $net $vx metal3 $ya
        } else {
            pin CB $net $vx metal3 $yb
        }
        dict set verticals $net $vx
    }
    return [dict create ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2] verticals $verticals]
}

# CHANNEL ROUTING

# Every net of a channel gets a metal2 track over the span of its pins, and
# tracks are shared by nets whose spans do not meet (left-edge order). Pins
# from a device row come in on metal1, pins from the middle band on metal3,
# so the two sides never cross.
proc slicer::route {channel y1 capacity} {
    variable pins
    variable track_pitch
    lassign [draw::channel_tracks slicer $channel $pins $capacity] nets assigned used
    foreach entry $assigned {
        lassign $entry net lo hi t
        set ty [snap [expr {$y1 + 1.0 + $t * $track_pitch}]]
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

proc slicer::draw {} {
    variable pins
    variable frame
    variable track_pitch
    set pins {}
    load tilvox_slicer

    # FLOORPLAN
    # NMOS on VSS along the bottom and PMOS on VDD along the top, each facing
    # a routing channel. The middle band holds the input pair, the metal3
    # corridor that joins the two channels and a second PMOS row that faces
    # the upper channel.
    set cb_tracks 6
    set ct_tracks 9
    set pmos_height 6.84            ;# upper row PMOS with its ring, 3 um
    dict set frame bottom [dict create channel CB rail_edge 2.6 device_y 3.885]

    # BOTTOM ROW
    set x_ib 3.5
    set x_b 12.0
    set bottom_right [row bottom $x_b {
        {MN11 nfet_01v8 0.5 0.5 1 NX NZ}
        {MN12 nfet_01v8 0.65 0.15 1 NZ OUT}
        {MN10 nfet_01v8 1 4 1 NY NX}
        {MN9 nfet_01v8 1 4 1 NY NY}
        {MNB0 nfet_01v8 2 8 1 NBIAS NBIAS}
        {MNT nfet_01v8 2 8 2 NBIAS TAIL}
    }]
    set y_cb [snap [expr {[reach {MN11 MN12 MN10 MN9 MNB0 MNT} top] + 0.2}]]
    set y_mid [expr {$y_cb + 1.6 + $cb_tracks * $track_pitch}]

    # MIDDLE BAND
    set input [pair 6.0 $y_mid]
    lassign [dict get $input ring] px1 py1 px2 py2
    set y_ct [snap [expr {$py2 + 1.0}]]
    set y_row [expr {$y_ct + 1.6 + $ct_tracks * $track_pitch}]
    set height [snap [expr {$y_row + 0.6 + $pmos_height + 3.885}]]
    dict set frame top [dict create channel CT rail_edge [expr {$height - 2.6}] \
        device_y [expr {$height - 3.885}]]
    set half [expr {($py1 + $py2) / 2.0}]

    # The ring of the pair goes straight down to the VSS rail on metal3.
    set tie_x [expr {$px1 + 1.0}]
    via metal1 metal3 $tie_x $py1
    vwire metal3 $tie_x 1.0 $py1 0.4

    # CORRIDOR
    # Nets of both channels cross the middle band here on metal3. IB runs from
    # its pin on the lower edge straight to the upper channel.
    set x_v1 [expr {$px2 + 1.5}]
    foreach net {NZ NX NY NBIAS OUT} k {0 1 2 3 4} {
        set vx [expr {$x_v1 + $k * 1.0}]
        pin CB $net $vx metal3 $half
        pin CT $net $vx metal3 $half
    }
    pin CT IB $x_ib metal3 0

    # MIDDLE ROW
    # The bias and inverter devices and the cross-coupled pair sit under the
    # channel, next to the corridor.
    set x_p [expr {$x_v1 + 6.0}]
    set middle_right [middle $x_p [expr {$y_ct - 1.0}] [expr {$height - 1.0}] {
        {MPB0 pfet_01v8 4 2 2 IB IB}
        {MPB1 pfet_01v8 4 2 1 IB NBIAS}
        {MP11 pfet_01v8 1 0.5 1 NX NZ}
        {MP12 pfet_01v8 1.3 0.15 1 NZ OUT}
        {MP5 pfet_01v8_lvt 3 12 5 NB NA}
        {MP6 pfet_01v8_lvt 3 12 5 NA NB}
    }]

    # TOP ROW
    # The diode loads sit side by side, with their copies MP7 and MP8 outside.
    set top_right [row top $x_p {
        {MP7 pfet_01v8_lvt 3 12 3 NA NX}
        {MP3 pfet_01v8_lvt 3 12 3 NA NA}
        {MP4 pfet_01v8_lvt 3 12 3 NB NB}
        {MP8 pfet_01v8_lvt 3 12 3 NB NY}
    }]
    if {[reach {MP7 MP3 MP4 MP8} bottom] < $y_row + 0.595} {
        error "slicer: the upper row reaches into its channel"
    }
    set width [snap [expr {max($top_right, $middle_right, $bottom_right) + 3.0}]]

    # RAILS AND PORTS
    hwire metal1 0.5 [expr {$width - 0.5}] 1.6 2.0
    hwire metal1 0.5 [expr {$width - 0.5}] [expr {$height - 1.6}] 2.0
    draw::pin VDD metal3 0 [snap [expr {$height - 2.0}]] $width $height
    draw::pin VSS metal3 [snap [expr {$x_ib + 1.5}]] 0 $width 2.0
    for {set vx 9.0} {$vx < $width - 3.0} {set vx [expr {$vx + 12.0}]} {
        via metal1 metal3 $vx [expr {$height - 1.6}]
        via metal1 metal3 $vx 1.6
    }
    draw::pin IB metal3 [snap [expr {$x_ib - 1.0}]] 0 [snap [expr {$x_ib + 1.0}]] 2.0
    pin CB INP 1.0 port 0
    pin CT INN 1.0 port 0
    pin CB OUT [expr {$width - 1.0}] port 0

    # CHANNELS
    set used_cb [route CB $y_cb $cb_tracks]
    set used_ct [route CT $y_ct $ct_tracks]
    select clear
    return [dict create width $width height $height tracks_cb $used_cb tracks_ct $used_ct]
}

set result [slicer::draw]
puts "slicer: $result"
load tilvox_slicer
file mkdir [file dirname $slicer::output]
gds write $slicer::output
quit -noprompt
