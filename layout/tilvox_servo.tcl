set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

namespace eval servo {
    namespace import ::draw::*
    variable output build/layout/tilvox_servo.gds
    variable pins {}                ;# channel net x layer y
    variable tracks {}              ;# channel net y lo hi
    variable frame {}
    variable lane_offset 0.685      ;# ring centreline to the lane beside a device
    variable track_pitch 0.8
    variable device_gap 2.4
    variable corridor_pitch 1.2
    variable cap_units 28           ;# cap_mim_m3_1, 30 x 30 um each
    variable cap_rows 4
    variable cap_pitch_x 33.9
    variable cap_pitch_y 32.4
    variable res_pitch 0.83         ;# res_high_po_0p35 units of one array
    variable res_length 100
}

# DRAWING HELPERS

# One MOS with its guard ring and wide pads on short gates, from draw::mos.
proc servo::mos {name type w l nf x y {pads up} {anchor bottom}} {
    return [draw::mos $name $type $w $l $nf $x $y $pads 1 $anchor 1]
}

proc servo::pin {channel net x layer y} {
    variable pins
    lappend pins [list $channel $net [snap $x] $layer [snap $y]]
}

# DEVICES

# A device of a row. Its gate pads face the row's channel, and the far
# columns run away from it, to the rail or to a bar beyond the ring. near and far name
# the nets of the odd and even columns. A dummy has its gate, both columns and
# its ring on the rail.
proc servo::row_device {row name type w l nf x gate near far} {
    variable frame
    variable lane_offset
    set rail [dict get $frame $row rail]
    set rail_edge [dict get $frame $row rail_edge]
    set pads [dict get $frame $row pads]
    set dev [mos $name $type $w $l $nf $x [dict get $frame $row device_y] $pads \
        [dict get $frame $row anchor]]
    set inward [expr {$pads eq "up" ? 1 : -1}]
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
        set ring_near $ry2
        set dfar $d1
    } else {
        set ring_far $ry2
        set ring_near $ry1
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

    # DUMMY
    if {$gate eq $rail} {
        set c0 [lindex $cols 0]
        set c1 [lindex $cols end]
        if {$inward > 0} {
            rect metal1 [expr {$c0 - 0.115}] [expr {$d2 - 0.5}] [expr {$c1 + 0.115}] $p2
        } else {
            rect metal1 [expr {$c0 - 0.115}] $p1 [expr {$c1 + 0.115}] [expr {$d1 + 0.5}]
        }
        foreach cx $far_cols {
            vwire metal1 $cx [expr {$dfar + $inward * 0.1}] $rail_end 0.3
        }
        foreach tie [list $rx1 $rx2] {
            via li metal1 $tie $ring_far
            vwire metal1 $tie $ring_far $rail_end 0.29
        }
        return $dev
    }

    # GATE
    # Rows that face their channel across another row's verticals take their
    # pins up to metal3 just beyond the ring.
    rect metal1 [lindex $padx 0 0] $p1 [lindex $padx end 1] $p2
    set pad_y [expr {($p1 + $p2) / 2.0}]
    if {[dict get $frame $row layer] eq "metal3"} {
        set via_y [expr {$ring_near + $inward * 0.6}]
        vwire metal1 $ox $pad_y $via_y 0.3
        row_pin $row $gate $ox $via_y
    } else {
        row_pin $row $gate $ox $pad_y
    }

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
            row_pin $row $near $lane_right $mid
        }
    } else {
        foreach cx $near_cols {
            via metal1 metal2 $cx $mid
        }
        hwire metal2 [expr {$lane_left - 0.2}] [expr {[lindex $near_cols end] + 0.2}] $mid 0.5
        via metal1 metal2 $lane_left $mid
        row_pin $row $near $lane_left $mid
    }

    # FAR COLUMNS AND BODY
    via li metal1 $rx1 $ring_far
    via li metal1 $rx2 $ring_far
    if {$far eq $rail} {
        foreach cx $far_cols {
            vwire metal1 $cx [expr {$dfar + $inward * 0.1}] $rail_end 0.3
        }
        foreach tie [list $rx1 $rx2] {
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
    vwire metal1 $tie $ring_far $rail_end 0.29
    hwire metal1 $bar_x1 $bar_x2 $far_y 0.3
    row_pin $row $far $lane $far_y
    return $dev
}

# Pin of a row device in its channel, on metal1 or taken up to metal3.
proc servo::row_pin {row net x y} {
    variable frame
    set layer [dict get $frame $row layer]
    if {$layer eq "metal3"} {
        via metal1 metal3 $x $y 0.5
    }
    pin [dict get $frame $row channel] $net $x $layer $y
}

# Places a list of row devices from x with the standard gap, returns the right edge.
proc servo::row {row x specs} {
    variable device_gap
    foreach spec $specs {
        set dev [row_device $row {*}[lrange $spec 0 4] $x {*}[lrange $spec 5 end]]
        set x [expr {[lindex [dict get $dev bbox] 2] + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

# Splits a pair into ABBA segments with a dummy at each end. A and B are
# {name gate near far}, and every segment has nf fingers of width w.
proc servo::pair {rail type w l nf dummy_w a b} {
    lassign $a name_a gate_a near_a far_a
    lassign $b name_b gate_b near_b far_b
    return [list \
        [list ${name_a}_D1 $type $dummy_w $l 1 $rail $rail $rail] \
        [list ${name_a}_1 $type $w $l $nf $gate_a $near_a $far_a] \
        [list ${name_b}_1 $type $w $l $nf $gate_b $near_b $far_b] \
        [list ${name_b}_2 $type $w $l $nf $gate_b $near_b $far_b] \
        [list ${name_a}_2 $type $w $l $nf $gate_a $near_a $far_a] \
        [list ${name_a}_D2 $type $dummy_w $l 1 $rail $rail $rail]]
}

# RESISTORS

# One row of res_high_po_0p35 units in the kit's guard ring, lower edge at y.
proc servo::resistors {name units x y} {
    variable res_pitch
    variable res_length
    set bbox [draw::device res_high_po_0p35 $name $x $y w 0.35 l $res_length nx $units]
    lassign $bbox x1 y1 x2 y2
    set ox [expr {($x1 + $x2) / 2.0}]
    set oy [expr {($y1 + $y2) / 2.0}]
    set xs {}
    for {set i 0} {$i < $units} {incr i} {
        lappend xs [expr {$ox + ($i - ($units - 1) / 2.0) * $res_pitch}]
    }
    set head [expr {$res_length / 2.0 + 0.9975}]
    return [dict create bbox $bbox xs $xs oy $oy top [expr {$oy + $head}] \
        bottom [expr {$oy - $head}] ring_top [expr {$y2 - 0.265}] ring_bottom [expr {$y1 + 0.265}]]
}

# Metal1 link between the heads of two neighbouring units on one side.
proc servo::link {array i j side} {
    set xs [dict get $array xs]
    set y [dict get $array $side]
    rect metal1 [expr {[lindex $xs $i] - 0.125}] [expr {$y - 1.05}] \
        [expr {[lindex $xs $j] + 0.125}] [expr {$y + 1.05}]
}

# Units first .. first+count-1 in series with both ends at the bottom.
proc servo::chain {array first count} {
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
        link $array [expr {$first + $k}] [expr {$first + $k + 1}] $side
    }
}

# End of a chain taken up to metal3 and into the lower channel.
proc servo::chain_end {array i net} {
    set x [lindex [dict get $array xs] $i]
    set y [dict get $array bottom]
    via metal1 metal3 $x $y 0.5
    pin CB $net $x metal3 $y
}

# Both heads of a dummy unit on the guard ring.
proc servo::res_dummy {array i} {
    set x [lindex [dict get $array xs] $i]
    foreach side {top bottom} ring {ring_top ring_bottom} {
        set head [dict get $array $side]
        set ry [dict get $array $ring]
        via li metal1 $x $ry
        vwire metal1 $x $head $ry 0.25
    }
}

# CHANNEL ROUTING

# Every net of a channel gets a metal2 track over the span of its pins, and
# tracks are shared by nets whose spans do not meet (left-edge order). Pins
# of the outer rows come in on metal1, and those of the inner rows and the
# middle band on metal3 from the other side, so the two never cross.
proc servo::route {channel y1 capacity} {
    variable pins
    variable tracks
    variable track_pitch
    lassign [draw::channel_tracks servo $channel $pins $capacity] nets assigned used
    foreach entry $assigned {
        lassign $entry net lo hi t
        set ty [snap [expr {$y1 + 1.0 + $t * $track_pitch}]]
        lappend tracks [list $channel $net $ty $lo $hi]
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
                    via metal2 metal3 $x $ty 0.3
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

# Net names of a channel.
proc servo::channel_nets {channel} {
    variable pins
    set nets {}
    foreach p $pins {
        if {[lindex $p 0] eq $channel && [lindex $p 1] ni $nets} {
            lappend nets [lindex $p 1]
        }
    }
    return $nets
}

# A metal3 line across the middle band for every net with pins in both
# channels, as near the median of its pins as the blocked spans allow.
proc servo::corridors {y blocked {fixed {}}} {
    variable pins
    variable corridor_pitch
    set both {}
    set lower [channel_nets CB]
    foreach net [channel_nets CT] {
        if {$net in $lower && ![dict exists $fixed $net]} {
            lappend both $net
        }
    }
    set wanted {}
    foreach net $both {
        set xs {}
        foreach p $pins {
            if {[lindex $p 1] eq $net} {
                lappend xs [lindex $p 2]
            }
        }
        set xs [lsort -real $xs]
        lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
    set taken [metal3_xs]
    dict for {net x} $fixed {
        lappend taken $x
        pin CB $net $x metal3 $y
        pin CT $net $x metal3 $y
    }
    set result $fixed
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x
        set moved 1
        while {$moved} {
            set moved 0
            foreach span $blocked {
                lassign $span lo hi
                if {$x > $lo && $x < $hi} {
                    set x $hi
                    set moved 1
                }
            }
            foreach other $taken {
                if {abs($x - $other) < $corridor_pitch - 1e-6} {
                    set x [expr {$other + $corridor_pitch}]
                    set moved 1
                }
            }
        }
        set x [snap $x]
        lappend taken $x
        dict set result $net $x
        pin CB $net $x metal3 $y
        pin CT $net $x metal3 $y
    }
    return $result
}

# Places of the metal3 pins so far, which every other metal3 line must clear.
proc servo::metal3_xs {} {
    variable pins
    set xs {}
    foreach p $pins {
        if {[lindex $p 3] eq "metal3"} {
            lappend xs [lindex $p 2]
        }
    }
    return $xs
}

# The first place at or right of x that clears every metal3 pin.
proc servo::free_x {x} {
    variable corridor_pitch
    set taken [metal3_xs]
    set moved 1
    while {$moved} {
        set moved 0
        foreach other $taken {
            if {abs($x - $other) < $corridor_pitch - 1e-6} {
                set x [expr {$other + $corridor_pitch}]
                set moved 1
            }
        }
    }
    return [snap $x]
}

# Plain label on a net's track, so that extraction keeps the name.
proc servo::name_track {channel net} {
    variable tracks
    foreach t $tracks {
        lassign $t ch name ty lo hi
        if {$ch eq $channel && $name eq $net} {
            set x [snap [expr {($lo + $hi) / 2.0}]]
            box ${x}um [snap [expr {$ty - 0.2}]]um [snap [expr {$x + 0.4}]]um [snap [expr {$ty + 0.2}]]um
            label $net c metal2
            return
        }
    }
    error "servo: no track for $net in $channel"
}

# BLOCK

proc servo::draw {} {
    variable pins
    variable tracks
    variable frame
    variable cap_units
    variable cap_rows
    variable cap_pitch_x
    variable cap_pitch_y
    variable res_pitch
    set pins {}
    set tracks {}
    load tilvox_servo
    box values 0 0 0 0

    # FLOORPLAN
    # Two NMOS rows on VSS face the lower channel from either side, and two
    # PMOS rows on VDD face the upper one. The middle band holds the resistor
    # array and the integrating capacitor, and every net that both channels
    # share crosses it on metal3. The inner rows reach their channel on
    # metal3, so their lines never meet the outer rows' metal1.
    set cb_tracks 23
    set ct_tracks 21
    set device_h 11.84
    set y_cb 16.5
    set n2_top [expr {$y_cb + 1.6 + $cb_tracks * 0.8 + 0.6 + $device_h}]
    set vss2 [expr {$n2_top + 1.285}]
    set band_y1 [expr {$vss2 + 2.0}]
    set cap_cols [expr {($cap_units + $cap_rows - 1) / $cap_rows}]
    set band [expr {max(112.0, $cap_rows * $cap_pitch_y + 6.0)}]
    set vdd2 [expr {$band_y1 + $band + 2.0}]
    set p2_bottom [expr {$vdd2 + 1.285}]
    set y_ct [expr {$p2_bottom + $device_h + 0.775}]
    set y_row [expr {$y_ct + 1.6 + $ct_tracks * 0.8}]
    set height [snap [expr {$y_row + 0.6 + $device_h + 3.885}]]
    dict set frame n1 [dict create rail VSS channel CB rail_edge 2.6 device_y 3.885 \
        pads up anchor bottom layer metal1]
    dict set frame n2 [dict create rail VSS channel CB rail_edge $vss2 device_y $n2_top \
        pads down anchor top layer metal3]
    dict set frame p2 [dict create rail VDD channel CT rail_edge $vdd2 device_y $p2_bottom \
        pads up anchor bottom layer metal3]
    dict set frame p1 [dict create rail VDD channel CT rail_edge [expr {$height - 2.6}] \
        device_y [expr {$height - 3.885}] pads down anchor top layer metal1]

    # OUTER NMOS ROW
    # Bias, gm1's main core and its ABBA pair between end dummies.
    set x0 14.0
    set n1 [list \
        {XMN1 nfet_01v8 2 8 16 nref nref VSS} \
        {XMN2 nfet_01v8 2 8 1 nref pref VSS} \
        {XMN41 nfet_01v8 2 8 2 nref aid VSS} \
        {XMN40 nfet_01v8 0.42 1 1 HOLD ptop aid} \
        {XMN3 nfet_01v8 2 8 1 ntail ntail VSS} \
        {XMN4 nfet_01v8 0.42 2 1 HOLD ntail VSS} \
        {XMN11 nfet_01v8 2 8 1 ntail src1 VSS} \
        {XMN18 nfet_01v8 2 8 9 ntail tailf VSS} \
        {XMN5 nfet_01v8 2 8 1 nbias nbias VSS} \
        {XMN6 nfet_01v8 2 8 1 nbias ptop VSS} \
        {XMN7 nfet_01v8 2 8 8 nbias vcp VSS} \
        {XMN22 nfet_01v8 2 8 9 nbias topfn VSS} \
        {XMN8 nfet_01v8 2 2 1 vcn vcn VSS} \
        {XMN14 nfet_01v8 10 20 1 left mir1 VSS} \
        {XMN12 nfet_01v8 10 2 1 vcn left mir1}]
    lappend n1 {*}[pair VSS nfet_01v8 10 20 1 10 {XMN9 att_main fold1 src1} {XMN10 VREF fold2 src1}]
    set n1_right [row n1 $x0 $n1]

    # INNER NMOS ROW
    # The C node's devices and switches, gm2 with its ABBA pair, then the fast
    # core with its own pair. The main pair's input switches come last, across
    # the channel from XMN9, so att_main stays short and off the middle band.
    set n2 [list \
        {XMN15 nfet_01v8 10 20 1 left mir2 VSS} \
        {XMN13 nfet_01v8 10 2 1 vcn cint mir2} \
        {XMN16 nfet_01v8_lvt 1 1 1 HOLD cint VREF} \
        {XMN25 nfet_01v8 4 2 1 vcnf cint mir2f} \
        {XMN27 nfet_01v8 8 8 1 leftf mir2f VSS} \
        {XMN46 nfet_01v8 0.42 0.5 1 fastb mir2f VREF} \
        {XMN43 nfet_01v8 0.42 0.5 1 fastb fold2f VREF}]
    lappend n2 {*}[pair VSS nfet_01v8_lvt 5 0.5 5 5 {XMN32 cint drain2a src2a} {XMN33 VREF drain2b src2b}]
    lappend n2 \
        {XMN34 nfet_01v8 2 8 16 nref src2a VSS} \
        {XMN35 nfet_01v8 2 8 16 nref src2b VSS} \
        {XMN36 nfet_01v8 8 8 1 sink2 sink2 VSS} \
        {XMN37 nfet_01v8 8 8 1 sink2 OUT VSS}
    lappend n2 {*}[pair VSS nfet_01v8 5 10 1 5 {XMN20 att fold1f src2f} {XMN21 VREF fold2f src2f}]
    lappend n2 \
        {XMN19 nfet_01v8 1 1 1 FAST src2f tailf} \
        {XMN44 nfet_01v8 0.42 0.5 1 fastb src2f VREF} \
        {XMN42 nfet_01v8 0.42 0.5 1 fastb fold1f VREF} \
        {XMN23 nfet_01v8 1 1 1 FAST ptopf topfn} \
        {XMN24 nfet_01v8 4 2 1 vcnf leftf mir1f} \
        {XMN26 nfet_01v8 8 8 1 leftf mir1f VSS} \
        {XMN45 nfet_01v8 0.42 0.5 1 fastb mir1f VREF} \
        {XMN31 nfet_01v8 0.42 0.5 1 fastb leftf VSS} \
        {XMN30 nfet_01v8 0.42 0.5 1 fastb vcnf VSS} \
        {XMN29 nfet_01v8 1 0.5 1 FAST vcnf vcn} \
        {XMN28 nfet_01v8 1 0.5 1 FAST vcpf vcp} \
        {XMN17 nfet_01v8 0.5 0.15 1 FAST fastb VSS} \
        {XMN47 nfet_01v8 1 0.5 1 fastb att_main att} \
        {XMN48 nfet_01v8 1 0.5 1 FAST att_main VREF}
    set n2_right [row n2 $x0 $n2]

    # OUTER PMOS ROW
    set p1 [list \
        {XMP1 pfet_01v8 4 4 4 IB IB VDD} \
        {XMP2 pfet_01v8 4 4 1 IB nref VDD} \
        {XMP3 pfet_01v8 2 8 19 pref pref VDD} \
        {XMP4 pfet_01v8 2 8 1 pref ntail VDD} \
        {XMP5 pfet_01v8 2 8 1 pref nbias VDD} \
        {XMP6 pfet_01v8 2 8 8 pref vcn VDD} \
        {XMP10 pfet_01v8 2 2 1 vcp vcp VDD} \
        {XMP7 pfet_01v8 10 20 5 ptop ptop VDD} \
        {XMP8 pfet_01v8 10 20 5 ptop fold1 VDD} \
        {XMP11 pfet_01v8 10 2 1 vcp left fold1}]
    set p1_right [row p1 $x0 $p1]

    # INNER PMOS ROW
    set p2 [list \
        {XMP12 pfet_01v8 10 2 1 vcp cint fold2} \
        {XMP19 pfet_01v8 10 2 2 vcpf cint fold2f} \
        {XMP9 pfet_01v8 10 20 5 ptop fold2 VDD} \
        {XMP17 pfet_01v8 10 20 2 ptopf fold2f VDD} \
        {XMP23 pfet_01v8_lvt 8 8 2 drain2a drain2a VDD} \
        {XMP24 pfet_01v8_lvt 8 8 2 drain2a OUT VDD} \
        {XMP25 pfet_01v8_lvt 8 8 2 drain2b drain2b VDD} \
        {XMP26 pfet_01v8_lvt 8 8 2 drain2b sink2 VDD} \
        {XMP14 pfet_01v8 10 20 2 ptopf ptopf VDD} \
        {XMP15 pfet_01v8 0.42 1 1 FAST ptopf VDD} \
        {XMP16 pfet_01v8 10 20 2 ptopf fold1f VDD} \
        {XMP18 pfet_01v8 10 2 2 vcpf leftf fold1f} \
        {XMP20 pfet_01v8 1 0.5 1 fastb vcpf vcp} \
        {XMP21 pfet_01v8 0.42 0.5 1 FAST vcpf VDD} \
        {XMP22 pfet_01v8 1 0.5 1 fastb vcnf vcn} \
        {XMP13 pfet_01v8 1 0.15 1 FAST fastb VDD}]
    set p2_right [row p2 [expr {$x0 + 20.0}] $p2]
    set width [snap [expr {max($n1_right, $n2_right, $p1_right, $p2_right) + 8.0}]]

    # RESISTOR ARRAY
    # One row of equal units: the SENSE divider (22 + 2), the gm2 degeneration
    # (16) and a dummy at each end and between them. The array is slid until
    # its lines down to the lower channel (the chain ends and the ring's tie
    # at unit 12) clear the inner row's pins.
    set res_units 43
    set ends {1 22 24 26 41 12}
    set res_x 14.0
    set taken [metal3_xs]
    while 1 {
        set first [expr {$res_x + 1.005}]   ;# centre of the first unit
        set clear 1
        foreach i $ends {
            set ex [expr {$first + $i * $res_pitch}]
            foreach other $taken {
                if {abs($ex - $other) < 1.2} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            break
        }
        set res_x [snap [expr {$res_x + 0.1}]]
    }
    set res [resistors servo_res $res_units $res_x [expr {$band_y1 + 2.5}]]
    res_dummy $res 0
    res_dummy $res 25
    res_dummy $res 42
    chain $res 1 22
    chain $res 23 2
    link $res 22 23 bottom
    chain $res 26 16
    chain_end $res 1 SENSE
    chain_end $res 22 att
    chain_end $res 24 VREF
    chain_end $res 26 src2a
    chain_end $res 41 src2b
    set res_tie [lindex [dict get $res xs] 12]
    via li metal3 $res_tie [dict get $res ring_bottom] 0.4
    pin CB VSS $res_tie metal3 [dict get $res ring_bottom]
    lassign [dict get $res bbox] rx1 ry1 rx2 ry2

    # INTEGRATING CAPACITOR
    # Equal units in a block over one metal3 sheet on VREF, the bottom plate,
    # centred over the C node's devices. The top plates (cint) are joined on
    # metal4 by column and by a bar above the block, which comes down to
    # metal3 only on the cint corridor.
    set cint_xs {}
    foreach p $pins {
        if {[lindex $p 1] eq "cint"} {
            lappend cint_xs [lindex $p 2]
        }
    }
    set cint_mid [expr {([tcl::mathfunc::min {*}$cint_xs] + [tcl::mathfunc::max {*}$cint_xs]) / 2.0}]
    set cap_w [expr {($cap_cols - 1) * $cap_pitch_x + 31.86}]
    set cap_h [expr {($cap_rows - 1) * $cap_pitch_y + 30.4}]
    set cint_x [free_x [expr {max($rx2 + 4.0, $cint_mid - $cap_w / 2.0 - 2.0)}]]
    set cap_x1 [snap [expr {$cint_x + 2.0}]]
    set cap_y1 [snap [expr {$band_y1 + 2.0}]]
    set cap_x2 [expr {$cap_x1 + $cap_w}]
    set cap_y2 [expr {$cap_y1 + $cap_h}]
    set bar_y [expr {$cap_y2 + 1.4}]
    rect metal3 $cap_x1 $cap_y1 $cap_x2 $cap_y2
    for {set k 0} {$k < $cap_units} {incr k} {
        set col [expr {$k % $cap_cols}]
        set rw [expr {$k / $cap_cols}]
        set ux [expr {$cap_x1 + $col * $cap_pitch_x}]
        set uy [expr {$cap_y1 + $rw * $cap_pitch_y}]
        draw::device cap_mim_m3_1 C[expr {$k + 1}] $ux $uy w 30 l 30
        set plate_x [expr {$ux + 15.93 - 0.73}]
        set plate_top [expr {$uy + 15.2 + 14.805}]
        set next_plate [expr {$uy + $cap_pitch_y + 15.2 - 14.805}]
        if {$rw == $cap_rows - 1 || $k + $cap_cols >= $cap_units} {
            vwire metal4 $plate_x [expr {$plate_top - 1.0}] [expr {$bar_y + 0.5}] 4.0
        } else {
            vwire metal4 $plate_x [expr {$plate_top - 1.0}] [expr {$next_plate + 1.0}] 4.0
        }
    }
    hwire metal4 [expr {$cint_x - 0.5}] [expr {$cap_x2 - 2.0}] $bar_y 1.0
    via metal3 metal4 $cint_x $bar_y 0.4
    set vref_x [free_x [expr {$cap_x1 + 2.0}]]
    pin CB VREF $vref_x metal3 [expr {$cap_y1 + 0.5}]

    # RAILS, STRAPS AND PORTS
    # VSS leaves a gap at the lower left for the HOLD and FAST pins. The inner
    # rails reach the outer ones through metal3 straps at both ends.
    set hold_x 3.0
    set fast_x 6.5
    set strap_x 11.0
    set right_strap [expr {$width - 5.0}]
    foreach y [list 1.6 [expr {$height - 1.6}] [expr {$vss2 + 1.0}] [expr {$vdd2 - 1.0}]] {
        hwire metal1 0.5 [expr {$width - 0.5}] $y 2.0
    }
    draw::pin VDD metal3 0 [snap [expr {$height - 2.0}]] $width $height
    draw::pin VSS metal3 9.0 0 $width 2.0
    for {set vx 15.0} {$vx < $width - 3.0} {set vx [expr {$vx + 12.0}]} {
        via metal1 metal3 $vx [expr {$height - 1.6}] 0.5
        via metal1 metal3 $vx 1.6 0.5
    }
    foreach sx [list $strap_x $right_strap] {
        vwire metal3 $sx 1.0 [expr {$vss2 + 1.0}] 1.0
        via metal1 metal3 $sx [expr {$vss2 + 1.0}] 0.5
        vwire metal3 $sx [expr {$vdd2 - 1.0}] [expr {$height - 1.0}] 1.0
        via metal1 metal3 $sx [expr {$vdd2 - 1.0}] 0.5
    }
    draw::pin HOLD metal3 [expr {$hold_x - 1.0}] 0 [expr {$hold_x + 1.0}] 2.0
    draw::pin FAST metal3 [expr {$fast_x - 1.0}] 0 [expr {$fast_x + 1.0}] 2.0
    pin CB HOLD $hold_x metal3 1.0
    pin CB FAST $fast_x metal3 1.0
    pin CB VSS $strap_x metal3 1.0
    pin CT OUT 1.0 port 0
    pin CB SENSE [expr {$width - 1.0}] port 0
    set vref_y [snap [expr {$band_y1 + 6.0}]]
    draw::pin VREF metal3 [expr {$width - 2.0}] [expr {$vref_y - 1.0}] $width [expr {$vref_y + 1.0}]
    hwire metal3 [expr {$width - 3.7}] $width $vref_y 0.8
    pin CB VREF [expr {$width - 3.5}] metal3 $vref_y
    pin CT IB [expr {$width - 1.0}] port 0

    # CORRIDORS
    set corridor_y [expr {$band_y1 + $band / 2.0}]
    set blocked [list [list [expr {$rx1 - 1.5}] [expr {$rx2 + 1.5}]] \
        [list [expr {$cap_x1 - 1.2}] [expr {$cap_x2 + 1.5}]] \
        [list 0 13.0] [list [expr {$width - 8.0}] [expr {$width + 1000.0}]]]
    corridors $corridor_y $blocked [dict create cint $cint_x]

    # CHANNELS
    set used_cb [route CB $y_cb $cb_tracks]
    set used_ct [route CT $y_ct $ct_tracks]
    name_track CB fold2
    name_track CB mir2
    name_track CB cint
    select clear
    return [dict create width $width height $height tracks_cb $used_cb tracks_ct $used_ct]
}

set result [servo::draw]
puts "tilvox_servo: $result"
load tilvox_servo
file mkdir [file dirname $servo::output]
gds write $servo::output
quit -noprompt
