set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

namespace eval bias {
    namespace import ::draw::*
    variable output build/layout/tilvox_bias.gds

    # MIRROR FINGERS
    # Each device is two fingers, one in each row. The lower row holds the
    # upper row's order reversed and sits half a pitch to the right, so all
    # six devices share one centroid.
    variable finger_w 4.0
    variable finger_l 8.0
    variable finger_gap 1.0
    variable upper_order {5 3 1 0 2 4}

    # DEGENERATION ARRAY
    variable units 9                ;# per resistor, 9 x 22.22 um = 199.98 um
    variable unit_l 22.22
    variable unit_pitch 0.83
    variable group_order {4 2 0 1 3 5}

    # CHANNEL
    # Drain tracks are 2.4 um apart so that each runs straight to its pin.
    variable track_pitch 0.8
    variable slots 13
    variable drain_slot {1 12 2 9 3 6 4 3 5 0}
    variable source_slot {0 4 1 2 2 7 3 5 4 1 5 8}
    variable outputs {1 IB_AMP1 2 IB_AMP2 3 IB_DAC 4 IB_SERVO 5 IB_SLICER}
}

# PRIMITIVES

# One mirror finger (nfet_01v8, nf 1, no guard ring) centred on cx, with the
# lower edge of its diffusion at y. Returns its columns (source, drain), its
# diffusion edges and its gate pad.
proc bias::finger {name cx y pads} {
    variable finger_w
    variable finger_l
    set up [expr {$pads eq "up"}]
    lassign [draw::device nfet_01v8 $name 0 0 w $finger_w l $finger_l nf 1 guard 0 \
        topc $up botc [expr {1 - $up}] full_metal 1] x1 y1 x2 y2
    # the box reaches 0.44 past the diffusion on the pad side, 0.13 on the other
    set below [expr {$up ? 0.13 : 0.44}]
    if {abs(($y2 - $y1) - ($finger_w + 0.57)) > 0.003} {
        error "bias: $name is [expr {$y2 - $y1}] um high"
    }
    draw::shift $name [expr {$cx - ($x1 + $x2) / 2.0}] [expr {$y - $below - $y1}]
    set half [expr {($finger_l + 0.29) / 2.0}]
    set d1 $y
    set d2 [expr {$y + $finger_w}]
    if {$up} {
        set p1 [expr {$d2 + 0.16}]
    } else {
        set p1 [expr {$d1 - 0.39}]
    }
    dict create cols [list [expr {$cx - $half}] [expr {$cx + $half}]] d1 $d1 d2 $d2 \
        p1 $p1 p2 [expr {$p1 + 0.23}] pad [list [expr {$cx - $half + 0.165}] [expr {$cx + $half - 0.165}]]
}

# RESISTOR ARRAY

# The units of one generator array, every resistor as a run of equal units in
# series with a dummy unit at each end. Entry at the top of its first unit,
# VSS at the bottom of its last. Returns the array box and the x of each
# resistor's entry head.
proc bias::resistors {x y} {
    variable units
    variable unit_l
    variable unit_pitch
    variable group_order
    set count [expr {[llength $group_order] * $units + 2}]
    # The last resistor ends one unit from the corner, so the ring's lower
    # side gets metal1 over its full length.
    lassign [draw::device res_high_po_0p35 rdeg $x $y l $unit_l nx $count guard 1 full_metal 1 \
        viagb 100 viagt 90 viagl 90 viagr 90] x1 y1 x2 y2
    set expected [expr {($count - 1) * $unit_pitch + 0.35 + 1.66}]
    if {abs(($x2 - $x1) - $expected) > 0.003} {
        error "bias: resistor array is [expr {$x2 - $x1}] um wide, expected $expected"
    }
    for {set i 0} {$i < $count} {incr i} {
        set ux($i) [expr {$x1 + 1.005 + $i * $unit_pitch}]
    }
    set yc [expr {($y1 + $y2) / 2.0}]
    set head(top) [list [expr {$yc + $unit_l / 2.0 - 0.055}] [expr {$yc + $unit_l / 2.0 + 2.05}]]
    set head(bottom) [list [expr {$yc - $unit_l / 2.0 - 2.05}] [expr {$yc - $unit_l / 2.0 + 0.055}]]
    set ring_low [expr {$y1 + 0.15}]

    # DUMMIES TO THE RING
    set last [expr {$count - 1}]
    foreach side {top bottom} {
        lassign $head($side) ya yb
        rect metal1 [expr {$x1 + 0.15}] $ya [expr {$ux(0) + 0.125}] $yb
        rect metal1 [expr {$ux($last) - 0.125}] $ya [expr {$x2 - 0.15}] $yb
    }

    # CHAINS
    set entries [dict create]
    set first 1
    foreach k $group_order {
        for {set j 0} {$j < $units - 1} {incr j} {
            set a [expr {$first + $j}]
            set side [expr {$j % 2 == 0 ? "bottom" : "top"}]
            lassign $head($side) ya yb
            rect metal1 [expr {$ux($a) - 0.125}] $ya [expr {$ux([expr {$a + 1}]) + 0.125}] $yb
        }
        set end [expr {$first + $units - 1}]
        rect metal1 [expr {$ux($end) - 0.125}] $ring_low [expr {$ux($end) + 0.125}] [lindex $head(bottom) 1]
        dict set entries $k [list $ux($first) [expr {$yc + $unit_l / 2.0 + 0.9975}]]
        incr first $units
    }
    return [dict create box [list $x1 $y1 $x2 $y2] entries $entries ux [array get ux]]
}

# BLOCK

proc bias::draw {} {
    variable finger_w
    variable finger_l
    variable finger_gap
    variable upper_order
    variable track_pitch
    variable slots
    variable drain_slot
    variable source_slot
    variable outputs

    load tilvox_bias

    # FLOORPLAN
    # The MIM capacitor sits at the lower left on the VSS rail, the resistor
    # array to its right, and the mirror rows with their channel above both.
    set pitch [expr {$finger_l + 0.58 + $finger_gap}]
    set ring_x1 1.2
    set x_first [expr {$ring_x1 + 1.2 + ($finger_l + 0.58) / 2.0}]
    for {set p -1} {$p <= 6} {incr p} {
        set upper_x($p) [expr {$x_first + ($p + 1) * $pitch}]
        set lower_x($p) [expr {$upper_x($p) + $pitch / 2.0}]
    }
    set ring_x2 [expr {$lower_x(6) + ($finger_l + 0.58) / 2.0 + 1.2}]
    set width [snap [expr {$ring_x2 + 1.6}]]

    set cap [draw::device cap_mim_m3_1 c1 1.0 1.0 w 30 l 30]
    set array [resistors [expr {[lindex $cap 2] + 2.5}] 0.5]
    lassign [dict get $array box] rx1 ry1 rx2 ry2
    if {$rx2 > $ring_x2} {
        error "bias: resistor array reaches past the mirror ring"
    }

    set ring_y1 [expr {$ry2 + 1.0}]
    set lower_d1 [expr {$ring_y1 + 0.8 + 0.39}]
    set lower_d2 [expr {$lower_d1 + $finger_w}]
    for {set s 0} {$s < $slots} {incr s} {
        set track($s) [expr {$lower_d2 + 1.0 + $s * $track_pitch}]
    }
    set upper_d1 [expr {$track([expr {$slots - 1}]) + 1.0}]
    set upper_d2 [expr {$upper_d1 + $finger_w}]
    set ring_y2 [expr {$upper_d2 + 0.39 + 0.8}]
    set height [snap [expr {$ring_y2 + 2.6}]]

    # FINGERS
    set lower_order [lreverse $upper_order]
    foreach row {upper lower} pads {up down} d1 [list $upper_d1 $lower_d1] {
        for {set p -1} {$p <= 6} {incr p} {
            if {$p < 0 || $p > 5} {
                set device D
            } elseif {$row eq "upper"} {
                set device [lindex $upper_order $p]
            } else {
                set device [lindex $lower_order $p]
            }
            set name [expr {$device eq "D" ? "dummy_${row}_[expr {$p < 0 ? "left" : "right"}]" : "m${device}_$row"}]
            set x [set ${row}_x($p)]
            set finger [finger $name $x $d1 $pads]
            dict set finger device $device
            dict set fingers $row $p $finger
        }
    }

    # GATE BARS, DIODE AND DUMMIES
    set pins [dict create]
    foreach row {upper lower} ring_side [list $ring_y2 $ring_y1] {
        set up [expr {$row eq "upper"}]
        set first [dict get $fingers $row 0]
        set last [dict get $fingers $row 5]
        set p1 [dict get $first p1]
        set p2 [dict get $first p2]
        rect metal1 [lindex [dict get $first pad] 0] $p1 [lindex [dict get $last pad] 1] $p2
        dict set bar $row [expr {($p1 + $p2) / 2.0}]
        for {set p -1} {$p <= 6} {incr p} {
            set finger [dict get $fingers $row $p]
            lassign [dict get $finger cols] source drain
            set d1 [dict get $finger d1]
            set d2 [dict get $finger d2]
            set device [dict get $finger device]
            if {$device eq "D"} {
                # gate, drain and source on the ring
                if {$up} {
                    rect metal1 [expr {$source - 0.115}] [expr {$d2 - 0.5}] [expr {$drain + 0.115}] $p2
                } else {
                    rect metal1 [expr {$source - 0.115}] $p1 [expr {$drain + 0.115}] [expr {$d1 + 0.5}]
                }
                set mid [expr {($d1 + $d2) / 2.0}]
                if {$p < 0} {
                    hwire metal1 [expr {$ring_x1 - 0.145}] [expr {$source + 0.115}] $mid 0.3
                } else {
                    hwire metal1 [expr {$drain - 0.115}] [expr {$ring_x2 + 0.145}] $mid 0.3
                }
                continue
            }
            if {$device == 0} {
                # diode: the drain column joins the gate bar
                if {$up} {
                    rect metal1 [expr {$drain - 0.3}] [expr {$d2 - 0.2}] [expr {$drain + 0.115}] $p2
                } else {
                    rect metal1 [expr {$drain - 0.3}] $p1 [expr {$drain + 0.115}] [expr {$d1 + 0.2}]
                }
            } else {
                dict lappend pins D$device [list $drain [expr {$up ? $d1 : $d2}]]
            }
            dict lappend pins S$device [list $source [expr {$up ? $d1 : $d2}]]
        }
    }

    # CHANNEL
    # Every net has its own metal2 track; the columns come in on metal1 from
    # both rows, which are half a pitch apart, so no two columns meet.
    set entries [dict get $array entries]
    foreach {device slot} $source_slot {
        set y $track($slot)
        set xs {}
        foreach point [dict get $pins S$device] {
            lassign $point x y_edge
            vwire metal1 $x $y_edge $y 0.3
            via metal1 metal2 $x $y
            lappend xs $x
        }
        lassign [dict get $entries $device] x_entry y_entry
        lappend xs $x_entry
        hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y 0.4
        via metal2 metal3 $x_entry $y
        vwire metal3 $x_entry $y_entry $y 0.4
        via metal1 metal3 $x_entry $y_entry
    }
    foreach {device slot} $drain_slot {
        set y $track($slot)
        set xs {}
        foreach point [dict get $pins D$device] {
            lassign $point x y_edge
            vwire metal1 $x $y_edge $y 0.3
            via metal1 metal2 $x $y
            lappend xs $x
        }
        hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$width - 0.5}] $y 0.4
        via metal2 metal3 [expr {$width - 1.0}] $y
        draw::pin [dict get $outputs $device] metal3 [snap [expr {$width - 2.0}]] [snap [expr {$y - 1.0}]] \
            $width [snap [expr {$y + 1.0}]]
    }

    # IBIAS
    # The two gate bars meet on a metal2 link left of every track, which
    # runs on metal3 to the pin and up on metal4 from the capacitor's top plate.
    set x_link [expr {$upper_x(0) - 4.8}]
    foreach row {upper lower} {
        set x_via [expr {[set ${row}_x(0)] - 3.0}]
        set y [dict get $bar $row]
        via metal1 metal2 $x_via $y
        hwire metal2 [expr {$x_link - 0.15}] [expr {$x_via + 0.2}] $y 0.3
    }
    vwire metal2 $x_link [dict get $bar lower] [dict get $bar upper] 0.3
    set y_ibias [expr {($track(0) + $track([expr {$slots - 1}])) / 2.0}]
    via metal2 metal3 $x_link $y_ibias
    hwire metal3 0 [expr {$x_link + 0.2}] $y_ibias 0.8
    draw::pin IBIAS metal3 0 [snap [expr {$y_ibias - 1.0}]] 2.0 [snap [expr {$y_ibias + 1.0}]]
    set x_plate [expr {[lindex $cap 0] + 8.0}]
    rect metal4 [expr {$x_plate - 1.0}] [expr {[lindex $cap 3] - 6.0}] [expr {$x_plate + 1.0}] [expr {$y_ibias + 0.6}]
    via metal3 metal4 $x_plate $y_ibias

    # RINGS AND SUPPLIES
    draw::ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2
    array set ux [dict get $array ux]
    foreach i {3 50} {
        vwire metal1 $ux($i) [expr {$ry2 - 0.38}] $ring_y1 0.3
    }
    for {set x [expr {$rx1 + 4.0}]} {$x < $rx2 - 3.0} {set x [expr {$x + 6.0}]} {
        via metal1 metal3 $x [expr {$ry1 + 0.265}]
    }
    draw::pin VSS metal3 0 0 $width 2.0
    draw::pin VDD metal3 0 [snap [expr {$height - 2.0}]] $width $height
    return [dict create width $width height $height]
}

bias::draw
load tilvox_bias
file mkdir [file dirname $bias::output]
gds write $bias::output
quit -noprompt
