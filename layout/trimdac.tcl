namespace eval trimdac {
    namespace import ::draw::*
    variable unit_pitch 20.94     ;# L = 20 um unit, abutted
    variable row_pitch 0.72
    variable rows 40
    variable dummy_gap 1.30       ;# active edge row to dummy row
    variable tap_gap 0.58         ;# extra room for the n-tap bar across the middle
    variable bus_first 1.2
    variable bus_pitch 0.6
    variable track_points {}      ;# channel,net -> x of every via onto its track
}

# PRIMITIVES

# Generator cells land with their bounding box corner on the given point.
# Move each so that its diffusion centre is at cx cy. The box reaches 0.31
# (PMOS, well edge) or 0.13 (NMOS, poly end) past the diffusion on a side
# without gate contact, and 0.5 or 0.44 on a side with one.
proc trimdac::mos {name type cx cy args} {
    set params [dict merge {nf 1 guard 0 topc 0 botc 0 full_metal 1} $args]
    set w [dict get $params w]
    if {[string match pfet* $type]} {
        set reach {0.31 0.5}
    } else {
        set reach {0.13 0.44}
    }
    set below [lindex $reach [dict get $params botc]]
    set above [lindex $reach [dict get $params topc]]
    lassign [draw::device $type $name 0 0 {*}$params] x1 y1 x2 y2
    if {abs(($y2 - $y1) - ($w + $below + $above)) > 0.003} {
        error "trimdac: $name is [expr {$y2 - $y1}] um high, expected [expr {$w + $below + $above}]"
    }
    draw::shift $name [expr {$cx - ($x2 - $x1) / 2.0 - $x1}] [expr {$cy - $w / 2.0 - $below - $y1}]
}

# Tap ring of width 0.5 on the centre line x1 y1 x2 y2, with a contact strip
# along each side and full first metal.
proc trimdac::tap_ring {diff contact x1 y1 x2 y2} {
    set sides [list \
        [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
        [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side xa ya xb yb
        foreach layer [list $diff li metal1] {
            rect $layer [expr {$xa - 0.25}] [expr {$ya - 0.25}] [expr {$xb + 0.25}] [expr {$yb + 0.25}]
        }
        if {$ya == $yb} {
            set cut [list [expr {$xa + 0.4}] [expr {$ya - 0.085}] [expr {$xb - 0.4}] [expr {$ya + 0.085}]]
        } else {
            set cut [list [expr {$xa - 0.085}] [expr {$ya + 0.4}] [expr {$xb + 0.085}] [expr {$yb - 0.4}]]
        }
        rect $contact {*}$cut
        rect mcon {*}$cut
    }
}

# Straight tap bar on the centre line from x1 to x2 at y.
proc trimdac::tap_bar {diff contact x1 x2 y} {
    foreach layer [list $diff li metal1] {
        rect $layer $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
}

# UNIT ARRAY MAP

# Each slot holds one stack of two units. Column 0 runs outer (VDD side),
# mid node, inner (drain) from left to right, column 1 is its mirror, so
# both drains meet at the array centre line.
proc trimdac::slot_map {} {
    variable rows
    set map [dict create]
    for {set row 16} {$row <= 23} {incr row} {
        dict set map 0,$row MPR
        dict set map 1,$row MPR
    }
    dict set map 0,19 MPF1
    dict set map 1,19 MPF2
    dict set map 1,20 MPF3

    # rows 0..15 and their point mirror: the bit of each slot is the count
    # of trailing ones of its index, so every bit is spread over the height
    set groups {MPC MPU4 MPU3 MPU2 MPU1 MPU0}
    for {set index 0} {$index < 32} {incr index} {
        set row [expr {$index / 2}]
        set col [expr {($index % 2) ^ ($row % 2)}]
        set ones 0
        while {($index >> $ones) & 1} {incr ones}
        set group [lindex $groups $ones]
        dict set map $col,$row $group
        set mirror [expr {$group eq "MPU0" ? "SPARE" : $group}]
        dict set map [expr {1 - $col}],[expr {$rows - 1 - $row}] $mirror
    }

    # the LSB has no partner: move it and its spare next to the centre,
    # in place of a pair of reference slots
    dict set map 0,15 MPR
    dict set map 1,24 MPR
    dict set map 0,18 MPU0
    dict set map 1,21 SPARE
    return $map
}

# outer, mid and inner net of a slot
proc trimdac::slot_nets {group} {
    switch -glob -- $group {
        MPR   {return {VDD PRS1 IB}}
        MPC   {return {VDD PCS1 PCD}}
        MPU?  {set bit [string index $group 3]; return [list VDD PU${bit}S1 PD$bit]}
        MPF1  {return {VDD PFS1 PFS2}}
        MPF2  {return {PFS4 PFS3 PFS2}}
        MPF3  {return {PFS4 PFS5 IB}}
        SPARE {return {IB IB IB}}
    }
    error "trimdac: no group $group"
}

proc trimdac::is_bus_net {net} {
    return [expr {![string match PFS* $net]}]
}

# UNIT ARRAY

# PMOS array with its row 0 centre at y0 and its left edge at x0. Returns
# its outline, its column edges and the x of the drain buses that leave it.
proc trimdac::draw_array {x0 y0} {
    variable unit_pitch
    variable row_pitch
    variable rows
    variable dummy_gap
    variable tap_gap
    variable bus_first
    variable bus_pitch

    set map [slot_map]
    set last [expr {$rows - 1}]
    set half [expr {$rows / 2}]
    for {set k 0} {$k <= 6} {incr k} {
        set edge($k) [expr {$x0 + $k * $unit_pitch}]
    }
    for {set u 0} {$u < 6} {incr u} {
        set cx($u) [expr {$edge($u) + $unit_pitch / 2.0}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y($row) [expr {$y0 + $row * $row_pitch + ($row >= $half ? $tap_gap : 0)}]
    }
    set y(-1) [expr {$y0 - $dummy_gap}]
    set y($rows) [expr {$y($last) + $dummy_gap}]

    # units: the rim columns and rows are dummies
    for {set u 0} {$u < 6} {incr u} {
        for {set row -1} {$row <= $rows} {incr row} {
            set contacts {topc 0 botc 0}
            if {$row <= 0} {set contacts {topc 0 botc 1}}
            if {$row >= $last} {set contacts {topc 1 botc 0}}
            mos pu_${u}_[expr {$row + 1}] pfet_01v8_lvt $cx($u) $y($row) w 0.42 l 20 {*}$contacts
        }
        for {set row 0} {$row < $last} {incr row} {
            set next [expr {$row + 1}]
            if {$next == $half} continue
            rect poly [expr {$cx($u) - 10}] [expr {$y($row) + 0.25}] [expr {$cx($u) + 10}] [expr {$y($next) - 0.25}]
        }
    }

    # gate contact bars of the active columns (IB) and the rim columns (VDD)
    foreach {row sign} [list 0 -1 $last 1] {
        set y1 [expr {$y($row) + $sign * 0.415}]
        set y2 [expr {$y($row) + $sign * 0.645}]
        rect metal1 [expr {$cx(1) - 9.98}] $y1 [expr {$cx(4) + 9.98}] $y2
        rect metal1 [expr {$edge(0) + 0.3}] $y1 [expr {$edge(1) - 0.3}] $y2
        rect metal1 [expr {$edge(5) + 0.3}] $y1 [expr {$edge(6) - 0.3}] $y2
    }

    # VDD plates over the dummy rows, with the n-tap ring under them
    set ring_left [expr {$edge(0) - 0.6}]
    set ring_right [expr {$edge(6) + 0.6}]
    set ring_bottom [expr {$y(-1) - 1.2}]
    set ring_top [expr {$y($rows) + 1.2}]
    tap_ring nsd nsc $ring_left $ring_bottom $ring_right $ring_top
    rect metal1 [expr {$ring_left - 0.25}] [expr {$ring_bottom - 0.25}] [expr {$ring_right + 0.25}] [expr {$y(-1) + 0.21}]
    rect metal1 [expr {$ring_left - 0.25}] [expr {$y($rows) - 0.21}] [expr {$ring_right + 0.25}] [expr {$ring_top + 0.25}]
    rect nwell [expr {$edge(0) - 1.3}] [expr {$ring_bottom - 0.7}] [expr {$edge(6) + 1.3}] [expr {$ring_top + 0.7}]

    # n-tap bar between the two halves, tied to the VDD strips; each half
    # has its own gate bar, so the poly sheets stop at the bar
    set y_bar [expr {($y([expr {$half - 1}]) + $y($half)) / 2.0}]
    rect nsd $ring_left [expr {$y_bar - 0.145}] $ring_right [expr {$y_bar + 0.145}]
    rect nsc [expr {$edge(0) + 0.1}] [expr {$y_bar - 0.085}] [expr {$edge(6) - 0.1}] [expr {$y_bar + 0.085}]
    rect li [expr {$ring_left - 0.25}] [expr {$y_bar - 0.085}] [expr {$ring_right + 0.25}] [expr {$y_bar + 0.085}]
    foreach x [list [expr {$edge(0) + 0.325}] [expr {$edge(1) - 0.325}] [expr {$edge(1) + 0.1}] \
            [expr {$edge(5) + 0.325}] [expr {$edge(6) - 0.325}]] {
        via li metal1 $x $y_bar
    }

    # rim column pads
    set bottom [expr {$y(-1) - 0.21}]
    set top [expr {$y($rows) + 0.21}]
    rect metal1 [expr {$edge(0) + 0.21}] $bottom [expr {$edge(0) + 0.44}] $top
    rect metal1 [expr {$edge(6) - 0.44}] $bottom [expr {$edge(6) - 0.21}] $top

    # outer pads: VDD strips, broken where a slot's outer node is not VDD
    foreach col {0 1} edge_x [list $edge(1) $edge(5)] sign {1 -1} {
        set pad_inner [expr {$edge_x + $sign * 0.44}]
        set pad_outer [expr {$edge_x + $sign * 0.21}]
        set rim [expr {$edge_x - $sign * 0.44}]
        set wide_end [expr {$edge_x + $sign * 0.30}]
        rect metal1 $rim $bottom [expr {$edge_x - $sign * 0.21}] $top
        set start $bottom
        set run {}
        for {set row 0} {$row <= $rows} {incr row} {
            set net VDD
            if {$row < $rows} {
                set net [lindex [slot_nets [dict get $map $col,$row]] 0]
            }
            if {$net ne "VDD"} {
                if {$start ne ""} {
                    rect metal1 $rim $start $wide_end [expr {$y($row) - 0.51}]
                    set start ""
                }
                if {[llength $run] && [lindex $run 0] eq $net} {
                    lset run 2 $row
                } else {
                    if {[llength $run]} {outer_link $run $pad_inner $pad_outer y}
                    set run [list $net $row $row]
                }
            } else {
                if {[llength $run]} {
                    outer_link $run $pad_inner $pad_outer y
                    set run {}
                }
                if {$start eq ""} {set start [expr {$y([expr {$row - 1}]) + 0.51}]}
            }
        }
        rect metal1 $rim $start $wide_end $top
    }

    # bus positions
    set order_mid {PRS1 PCS1 PU4S1 PU3S1 PU2S1 PU1S1 PU0S1 IB VDD}
    set order_inner {IB PCD PD4 PD3 PD2 PD1 PD0 VDD}
    foreach set {M0 D0 D1 M1} {set present($set) {}}
    dict for {slot group} $map {
        lassign [split $slot ,] col row
        lassign [slot_nets $group] outer mid inner
        if {[is_bus_net $mid]} {lappend present(M$col) $mid}
        if {$outer ne "VDD" && [is_bus_net $outer]} {lappend present(M$col) $outer}
        if {[is_bus_net $inner]} {lappend present(D$col) $inner}
    }
    lappend present(D0) IB
    foreach set {M0 D0 D1 M1} order [list $order_mid $order_inner $order_inner $order_mid] \
            origin [list $edge(2) $edge(3) $edge(3) $edge(4)] sign {-1 -1 1 1} {
        set index 0
        foreach net $order {
            if {$net in $present($set)} {
                set bus($set,$net) [expr {$origin + $sign * ($bus_first + $index * $bus_pitch)}]
                set reach($set,$net) {}
                incr index
            }
        }
    }

    # mid and inner pads of every row, with stubs to their buses
    for {set row 0} {$row < $rows} {incr row} {
        set yr $y($row)
        lassign [slot_nets [dict get $map 0,$row]] outer0 mid0 inner0
        lassign [slot_nets [dict get $map 1,$row]] outer1 mid1 inner1
        foreach pad_x [list [expr {$edge(1) + 0.325}] [expr {$edge(5) - 0.325}]] net [list $outer0 $outer1] set {M0 M1} {
            if {$net ne "VDD" && [is_bus_net $net]} {
                stub $bus($set,$net) $pad_x $yr
                lappend reach($set,$net) $yr
            }
        }
        foreach edge_x [list $edge(2) $edge(4)] net [list $mid0 $mid1] set {M0 M1} {
            rect metal1 [expr {$edge_x - 0.44}] [expr {$yr - 0.21}] [expr {$edge_x + 0.44}] [expr {$yr + 0.21}]
            if {[is_bus_net $net]} {
                stub $bus($set,$net) $edge_x $yr
                lappend reach($set,$net) $yr
            }
        }
        if {$inner0 eq $inner1} {
            rect metal1 [expr {$edge(3) - 0.44}] [expr {$yr - 0.21}] [expr {$edge(3) + 0.44}] [expr {$yr + 0.21}]
            if {[is_bus_net $inner0]} {
                stub $bus(D0,$inner0) $edge(3) $yr
                lappend reach(D0,$inner0) $yr
            }
        } else {
            foreach net [list $inner0 $inner1] set {D0 D1} pad [list [expr {$edge(3) - 0.325}] [expr {$edge(3) + 0.325}]] {
                if {[is_bus_net $net]} {
                    stub $bus($set,$net) $pad $yr
                    lappend reach($set,$net) $yr
                }
            }
        }
    }

    # metal3 joins of the two columns' buses
    set mid_row 3
    set inner_row 26
    foreach {left right order} [list M0 M1 $order_mid D0 D1 $order_inner] {
        foreach net $order {
            if {$net eq "VDD" || ![info exists bus($left,$net)] || ![info exists bus($right,$net)]} continue
            if {$left eq "M0"} {
                set yj $y($mid_row)
                incr mid_row 2
            } else {
                set yj $y($inner_row)
                incr inner_row 2
            }
            via metal2 metal3 $bus($left,$net) $yj
            via metal2 metal3 $bus($right,$net) $yj
            hwire metal3 $bus($left,$net) $bus($right,$net) $yj 0.4
            lappend reach($left,$net) $yj
            lappend reach($right,$net) $yj
        }
    }

    # IB buses to both gate bars; VDD buses to the top plate
    foreach set {M0 M1 D0 D1} {
        if {![info exists bus($set,IB)]} continue
        foreach yg [list [expr {$y(0) - 0.53}] [expr {$y($last) + 0.53}]] {
            via metal1 metal2 $bus($set,IB) $yg
            lappend reach($set,IB) $yg
        }
    }
    foreach set {M0 M1 D0 D1} {
        if {[info exists bus($set,VDD)]} {
            via metal1 metal2 $bus($set,VDD) $y($rows)
            lappend reach($set,VDD) $y($rows)
        }
    }

    # bus wires; the drain buses of column 0 leave through the bottom
    set exits {}
    foreach key [array names bus] {
        lassign [split $key ,] set net
        set low [tcl::mathfunc::min {*}$reach($key)]
        set high [tcl::mathfunc::max {*}$reach($key)]
        if {$set eq "D0"} {
            set low [expr {$ring_bottom - 0.5}]
            dict set exits $net $bus($key)
        }
        vwire metal2 $bus($key) [expr {$low - 0.2}] [expr {$high + 0.2}] 0.3
    }

    return [dict create left [expr {$edge(0) - 1.3}] right [expr {$edge(6) + 1.3}] \
        bottom [expr {$ring_bottom - 0.7}] top [expr {$ring_top + 0.7}] \
        ring_bottom $ring_bottom ring_top $ring_top exits $exits edges [array get edge]]
}

# Link of outer pads that are not VDD, over consecutive rows.
proc trimdac::outer_link {run pad_inner pad_outer yname} {
    upvar $yname y
    lassign $run net first last
    rect metal1 $pad_inner [expr {$y($first) - 0.21}] $pad_outer [expr {$y($last) + 0.21}]
}

# Metal1 from a pad at the column edge into the unit body, up to a bus.
proc trimdac::stub {bus_x pad_x y} {
    hwire metal1 $bus_x $pad_x $y 0.26
    via metal1 metal2 $bus_x $y
}

# CHANNELS

# Horizontal first-metal track of a net in a channel, drawn last over every
# point that joins it.
proc trimdac::join_track {channel net x} {
    variable track_points
    dict lappend track_points $channel,$net $x
}

proc trimdac::draw_tracks {tracks} {
    variable track_points
    dict for {key points} $track_points {
        lassign [split $key ,] channel net
        set y [dict get $tracks $channel $net]
        set low [tcl::mathfunc::min {*}$points]
        set high [tcl::mathfunc::max {*}$points]
        hwire metal1 [expr {$low - 0.19}] [expr {$high + 0.19}] $y 0.3
        foreach x $points {
            via metal1 metal2 $x $y
        }
    }
}

# Second-metal drop from a pad at x y1 to a channel track.
proc trimdac::drop {channel net x y1 tracks} {
    set y2 [dict get $tracks $channel $net]
    via metal1 metal2 $x $y1
    vwire metal2 $x $y1 $y2 0.3
    join_track $channel $net $x
}

# NMOS SINK PAIR

# Fingers of MND (A) and MNS (B) in ABBA over BAAB, under the unit array
# columns, with a tied-off dummy finger at each row end.
proc trimdac::draw_sink {x0 y_low y_high ring_left ring_right tracks} {
    variable unit_pitch
    for {set k 0} {$k <= 6} {incr k} {
        set edge($k) [expr {$x0 + $k * $unit_pitch}]
    }
    set fingers(upper) {{VSS VSS VSS} {NDR NG NG} {NSR OUT NSG} {OUT NSR NSG} {NG NDR NG} {VSS VSS VSS}}
    set fingers(lower) {{VSS VSS VSS} {NSR OUT NSG} {NDR NG NG} {NG NDR NG} {OUT NSR NSG} {VSS VSS VSS}}

    foreach row {upper lower} yr [list $y_high $y_low] side {1 -1} {
        set contacts [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
        for {set u 0} {$u < 6} {incr u} {
            set cx [expr {$edge($u) + $unit_pitch / 2.0}]
            mos n${row}_$u nfet_01v8_lvt $cx $yr w 3 l 20 {*}$contacts
        }

        # source and drain pads, shared where both sides of an edge agree
        for {set k 1} {$k <= 5} {incr k} {
            set left [lindex $fingers($row) [expr {$k - 1}] 1]
            set right [lindex $fingers($row) $k 0]
            set y_via [expr {$yr + $side * 1.0}]
            if {$left eq $right} {
                rect metal1 [expr {$edge($k) - 0.44}] [expr {$yr - 1.5}] [expr {$edge($k) + 0.44}] [expr {$yr + 1.5}]
                drop $row $left $edge($k) $y_via $tracks
                continue
            }
            if {$left ne "VSS"} {drop $row $left [expr {$edge($k) - 0.325}] $y_via $tracks}
            if {$right ne "VSS"} {drop $row $right [expr {$edge($k) + 0.325}] $y_via $tracks}
        }

        # gate bars
        for {set u 1} {$u < 5} {incr u} {
            set cx [expr {$edge($u) + $unit_pitch / 2.0}]
            drop $row [lindex $fingers($row) $u 2] $cx [expr {$yr + $side * 1.775}] $tracks
        }

        # dummies: pads and gate bar to the p-tap ring
        set bar_near [expr {$yr + $side * 1.4}]
        set bar_far [expr {$yr + $side * 1.89}]
        rect metal1 [expr {$ring_left}] [expr {$yr - 1.5}] [expr {$edge(0) + 0.44}] [expr {$yr + 1.5}]
        rect metal1 [expr {$edge(6) - 0.44}] [expr {$yr - 1.5}] [expr {$ring_right}] [expr {$yr + 1.5}]
        rect metal1 [expr {$edge(0) + 0.21}] $bar_near [expr {$edge(0) + 0.6}] $bar_far
        rect metal1 [expr {$edge(1) - 0.6}] $bar_near [expr {$edge(1) - 0.21}] $bar_far
        rect metal1 [expr {$edge(5) + 0.21}] $bar_near [expr {$edge(5) + 0.6}] $bar_far
        rect metal1 [expr {$edge(6) - 0.6}] $bar_near [expr {$edge(6) - 0.21}] $bar_far
        rect metal1 [expr {$edge(1) - 0.44}] [expr {$yr - 1.5}] [expr {$edge(1) - 0.21}] $bar_far
        rect metal1 [expr {$edge(5) + 0.21}] [expr {$yr - 1.5}] [expr {$edge(5) + 0.44}] $bar_far
    }

    # links between the two channels, over the fingers of column 2
    set x_link [expr {$edge(2) + $unit_pitch / 2.0 - 6.0}]
    foreach net {NG NSG OUT NDR NSR} {
        vwire metal2 $x_link [dict get $tracks lower $net] [dict get $tracks upper $net] 0.3
        join_track lower $net $x_link
        join_track upper $net $x_link
        set x_link [expr {$x_link + 0.6}]
    }
}

# DEGENERATION RESISTORS

# RND (A) and RNS (B) as 30 segments each in ABBA order, one row, with a
# dummy segment at each end. Both ends of each chain are at the top.
proc trimdac::draw_resistors {xc yc ring_left ring_right tracks} {
    set segment 14.335    ;# 30 in series give 430.05 um
    set count 62
    lassign [draw::device res_high_po_1p41 rdeg 0 0 l $segment nx $count guard 0 full_metal 1] x1 y1 x2 y2
    draw::shift rdeg [expr {$xc - ($x1 + $x2) / 2.0}] [expr {$yc - ($y1 + $y2) / 2.0}]

    for {set s 0} {$s < $count} {incr s} {
        set x($s) [expr {$xc + ($s - ($count - 1) / 2.0) * 1.89}]
    }
    set head(top) [list [expr {$yc + 7.115}] [expr {$yc + 9.22}]]
    set head(bottom) [list [expr {$yc - 9.22}] [expr {$yc - 7.115}]]
    set centre(top) [expr {$yc + 8.1675}]
    set centre(bottom) [expr {$yc - 8.1675}]

    # series chains: links alternate bottom and top
    set chain(A) {}
    set chain(B) {}
    for {set p 0} {$p < $count - 2} {incr p} {
        if {$p % 4 == 0 || $p % 4 == 3} {lappend chain(A) [expr {$p + 1}]} else {lappend chain(B) [expr {$p + 1}]}
    }
    foreach name {A B} {
        set end bottom
        foreach a [lrange $chain($name) 0 end-1] b [lrange $chain($name) 1 end] {
            lassign $head($end) ya yb
            if {$b - $a == 1} {
                rect metal1 [expr {$x($a) - 0.655}] $ya [expr {$x($b) + 0.655}] $yb
            } else {
                via metal1 metal2 $x($a) $centre($end)
                via metal1 metal2 $x($b) $centre($end)
                hwire metal2 $x($a) $x($b) $centre($end) 0.4
            }
            set end [expr {$end eq "bottom" ? "top" : "bottom"}]
        }
    }

    # VSS ends and dummies to the ring
    set last [expr {$count - 1}]
    lassign $head(top) ya yb
    rect metal1 $ring_left $ya [expr {$x(2) + 0.655}] $yb
    rect metal1 [expr {$x($last) - 0.655}] $ya $ring_right $yb
    lassign $head(bottom) ya yb
    rect metal1 $ring_left $ya [expr {$x(0) + 0.655}] $yb
    rect metal1 [expr {$x($last) - 0.655}] $ya $ring_right $yb

    drop lower NSR $x([expr {$last - 2}]) $centre(top) $tracks
    drop lower NDR $x([expr {$last - 1}]) $centre(top) $tracks
}

# BIT SWITCHES

# MPCS and MPG5, then one slice per bit (MPS, MPD, inverter), all with the
# diffusion bottom at y_base and gate bars below it. Returns where the code
# inputs land and the x of the OUT and VSS via stacks.
proc trimdac::draw_switches {xs y_base y_inverter y_ring y_out y_vss y_tap tracks} {
    set y_bar [expr {$y_base - 0.32}]
    set y_jog [expr {$y_base - 1.12}]
    set widths {0.42 0.5 1 2 4}
    set result [dict create]

    # MPCS and MPG5 share NG
    mos mpcs pfet_01v8_lvt $xs [expr {$y_base + 4.0}] w 8 l 0.35 botc 1
    set x_g5 [expr {$xs + 1.29}]
    mos mpg5 pfet_01v8_lvt $x_g5 [expr {$y_base + 2.0}] w 4 l 0.35 botc 1
    rect metal1 [expr {$xs + 0.205}] $y_base [expr {$x_g5 - 0.205}] [expr {$y_base + 4.0}]
    drop upper NG [expr {$xs + 0.645}] [expr {$y_base + 0.3}] $tracks
    drop pd PCD [expr {$xs - 0.32}] [expr {$y_base + 7.6}] $tracks

    # MPCS gate to VSS on the ring
    via metal1 metal2 $xs [expr {$y_bar - 0.1}]
    vwire metal2 $xs $y_ring [expr {$y_bar - 0.1}] 0.3
    via metal1 metal2 $xs $y_ring

    # MNG5 under MPG5; D5 reaches both gate bars at x_d5
    set x_ng5 [expr {$xs + 1.88}]
    set x_d5 [expr {$xs + 2.8}]
    mos mng5 nfet_01v8 $x_ng5 $y_inverter w 0.42 l 0.15 botc 1
    set y_nbar [expr {$y_inverter - 0.485}]
    via metal1 metal2 [expr {$x_ng5 - 0.27}] $y_inverter
    drop upper NSG [expr {$x_g5 + 0.32}] [expr {$y_base + 0.3}] $tracks
    rect metal1 [expr {$x_ng5 + 0.105}] $y_inverter [expr {$x_ng5 + 0.335}] $y_ring
    hwire metal1 $x_g5 [expr {$x_d5 + 0.19}] $y_bar 0.23
    hwire metal1 $x_ng5 [expr {$x_d5 + 0.19}] $y_nbar 0.23
    via metal1 metal3 $x_d5 $y_bar
    via metal1 metal3 $x_d5 $y_nbar
    dict set result D5 [list $x_d5 $y_bar]

    # one slice per bit, bit 4 first
    set x_slice [expr {$xs + 4.6}]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set w [lindex $widths $bit]
        set x_s $x_slice
        set x_d [expr {$x_s + 1.29}]
        set x_i [expr {$x_d + 2.09}]
        set x_in [expr {$x_d + 1.095}]
        mos mps$bit pfet_01v8_lvt $x_s [expr {$y_base + $w / 2.0}] w $w l 0.35 botc 1
        mos mpd$bit pfet_01v8_lvt $x_d [expr {$y_base + $w / 2.0}] w $w l 0.35 botc 1
        mos mpi$bit pfet_01v8 $x_i [expr {$y_base + 0.42}] w 0.84 l 0.15 botc 1
        mos mni$bit nfet_01v8 $x_i $y_inverter w 0.42 l 0.15 botc 1

        # PDk between the switch pair, from its channel track
        rect metal1 [expr {$x_s + 0.205}] $y_base [expr {$x_d - 0.205}] [expr {$y_base + $w}]
        drop pd PD$bit [expr {$x_s + 0.645}] [expr {$y_base + $w / 2.0}] $tracks

        # OUT and VSS pads up to their metal3 lines
        rect metal1 [expr {$x_s - 0.435}] $y_base [expr {$x_s - 0.205}] $y_out
        via metal1 metal3 [expr {$x_s - 0.32}] $y_out
        rect metal1 [expr {$x_d + 0.205}] $y_base [expr {$x_d + 0.435}] $y_vss
        via metal1 metal3 [expr {$x_d + 0.32}] $y_vss
        dict lappend result out_x [expr {$x_s - 0.32}]
        dict lappend result vss_x [expr {$x_d + 0.32}]

        # inverter: VDD pad up to the tap bar, VSS pad up to the ring
        rect metal1 [expr {$x_i + 0.105}] $y_base [expr {$x_i + 0.335}] $y_tap
        rect metal1 [expr {$x_i + 0.105}] $y_inverter [expr {$x_i + 0.335}] $y_ring

        # Dk: both switch-side gate bars and the NMOS gate bar
        hwire metal1 $x_d $x_i $y_bar 0.23
        hwire metal1 [expr {$x_in - 0.19}] $x_i $y_nbar 0.23
        via metal1 metal3 $x_in $y_bar
        via metal1 metal3 $x_in $y_nbar
        dict set result D$bit [list $x_in $y_bar]

        # DBk: inverter drains, then the MPS gate bar
        set x_db [expr {$x_i - 0.27}]
        via metal1 metal2 $x_db $y_inverter
        via metal1 metal2 $x_db [expr {$y_base + 0.42}]
        vwire metal2 $x_db $y_inverter [expr {$y_base + 0.42}] 0.3
        hwire metal2 $x_s $x_db $y_jog 0.3
        vwire metal2 $x_s $y_jog [expr {$y_bar - 0.1}] 0.3
        via metal1 metal2 $x_s [expr {$y_bar - 0.1}]

        set x_slice [expr {$x_slice + 6.0}]
    }
    return $result
}

# TOP

proc trimdac::draw {} {
    variable track_points
    set track_points [dict create]
    load tilvox_trimdac

    set x0 1.6
    set tracks [dict create \
        lower {NSR 23.0 NDR 23.6 OUT 24.2 NSG 24.8 NG 25.4} \
        upper {NG 34.3 NSG 34.9 OUT 35.5 NDR 36.1 NSR 36.7} \
        pd {PCD 51.4 PD4 52.0 PD3 52.6 PD2 53.2 PD1 53.8 PD0 54.4}]
    set y_pring_bottom 2.75
    set y_pring_top 39.2
    set y_base 41.6
    set y_out 46.4
    set y_vss 47.2
    set y_tap 50.5

    set array [draw_array $x0 57.7]
    set right [dict get $array right]
    set top [dict get $array top]
    array set edge [dict get $array edges]
    set ring_left [expr {$edge(0) - 0.6}]
    set ring_right [expr {$edge(6) + 0.6}]

    # NMOS region
    tap_ring psd psc $ring_left $y_pring_bottom $ring_right $y_pring_top
    draw_resistors [expr {($edge(0) + $edge(6)) / 2.0}] 13.05 $ring_left $ring_right $tracks
    draw_sink $x0 27.8 31.6 $ring_left $ring_right $tracks

    # switch well, tied at its top bar and strapped to the array ring
    rect nwell [dict get $array left] 40.0 $right [dict get $array bottom]
    tap_bar nsd nsc $ring_left $ring_right $y_tap
    foreach x [list [expr {$edge(0) + 2.0}] [expr {$edge(6) - 2.0}]] {
        via metal1 metal2 $x $y_tap
        via metal1 metal2 $x [dict get $array ring_bottom]
        vwire metal2 $x $y_tap [dict get $array ring_bottom] 0.3
    }

    set xs [expr {$x0 + 24.0}]
    set gates [draw_switches $xs $y_base 37.9 $y_pring_top $y_out $y_vss $y_tap $tracks]

    # drain buses of the array into the PD channel
    dict for {net x} [dict get $array exits] {
        if {$net eq "IB"} continue
        set y [dict get $tracks pd $net]
        vwire metal2 $x $y [expr {[dict get $array ring_bottom] - 0.5}] 0.3
        join_track pd $net $x
    }

    # OUT: metal3 line to the left edge, and down to the sink's drains
    set out_x [dict get $gates out_x]
    hwire metal3 0 [expr {[tcl::mathfunc::max {*}$out_x] + 0.2}] $y_out 0.4
    set x_out [expr {$xs - 2.0}]
    via metal2 metal3 $x_out $y_out
    vwire metal2 $x_out [dict get $tracks upper OUT] $y_out 0.3
    join_track upper OUT $x_out

    # VSS line of the switches down to the ring
    set x_vss [expr {$x0 + 57.3}]
    set vss_x [dict get $gates vss_x]
    hwire metal3 [expr {[tcl::mathfunc::min {*}$vss_x] - 0.2}] [expr {$x_vss + 0.2}] $y_vss 0.4
    vwire metal3 $x_vss $y_pring_top $y_vss 0.4
    via metal1 metal3 $x_vss $y_pring_top

    # IB down to its pin
    set x_ib [dict get $array exits IB]
    vwire metal2 $x_ib 40.3 [expr {[dict get $array ring_bottom] - 0.5}] 0.3
    via metal2 metal3 $x_ib 40.3
    vwire metal3 $x_ib 1.0 40.3 0.4

    # code inputs up from their pins
    foreach bit {5 4 3 2 1 0} {
        lassign [dict get $gates D$bit] x y
        vwire metal3 $x 1.0 $y 0.4
    }

    # supply via stacks under the pins
    set vss_left [expr {$x_ib + 2.4}]
    for {set x [expr {$vss_left + 1.0}]} {$x < $ring_right - 1.0} {set x [expr {$x + 6.0}]} {
        via metal1 metal3 $x $y_pring_bottom
    }
    set y_plate [expr {[dict get $array ring_top] - 0.3}]
    for {set x [expr {$edge(0) + 3.0}]} {$x < $edge(6) - 2.0} {set x [expr {$x + 6.0}]} {
        via metal1 metal3 $x $y_plate
    }

    draw_tracks $tracks

    # PINS
    draw::pin VDD metal3 [dict get $array left] [expr {$top - 2.0}] $right $top
    draw::pin VSS metal3 $vss_left 0 $right 3.0
    draw::pin OUT metal3 0 [expr {$y_out - 1.0}] 2.0 [expr {$y_out + 1.0}]
    draw::pin IB metal3 [expr {$x_ib - 1.0}] 0 [expr {$x_ib + 1.0}] 2.0
    foreach bit {5 4 3 2 1 0} {
        set x [lindex [dict get $gates D$bit] 0]
        draw::pin D$bit metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0
    }
}
