set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here amp1.tcl]
source [file join $here feedback.tcl]

namespace eval stage2 {
    variable output build/layout/tilvox_stage2.gds
    variable out_lane 2.5           ;# amp2's right edge to the OUT2 wire
    variable gap 5.5                ;# amp2's right edge to the array
    variable margin 1.5             ;# array to the right edge, for the last piece of VDD
    variable sum_drop 2.5           ;# array top to amp2's INN track
    variable wire 0.4
    variable notch 0.5              ;# rail to a pin in its gap
    variable inverted {}            ;# cell -> x y left bottom height
}

# The array stands upside down, so that its pins face the top edge.
proc stage2::place_inverted {parent cell x y} {
    variable inverted
    lassign [draw::extent $cell] left bottom right top
    load $parent
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    upsidedown
    select clear
    dict set inverted $cell [list $x $y $left $bottom [expr {$top - $bottom}]]
}

proc stage2::inverted_terminal {cell name} {
    variable inverted
    lassign [dict get $inverted $cell] x y left bottom height
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    select clear
    load tilvox_stage2
    set cx [expr {($x1 + $x2) / 400.0 - $left}]
    set cy [expr {($y1 + $y2) / 400.0 - $bottom}]
    list [expr {$x + $cx}] [expr {$y + $height - $cy}]
}

# A rail on one edge, cut around the pins that share the edge. Returns the
# pieces as {x1 x2} pairs.
proc stage2::rail {name x1 x2 y1 y2 pins} {
    variable notch
    set pieces {}
    set start $x1
    foreach pin_x [lsort -real $pins] {
        lappend pieces [list $start [expr {$pin_x - 1.0 - $notch}]]
        set start [expr {$pin_x + 1.0 + $notch}]
    }
    lappend pieces [list $start $x2]
    foreach piece $pieces {
        draw::rect metal3 [lindex $piece 0] $y1 [lindex $piece 1] $y2
    }
    box [draw::snap $x1]um [draw::snap $y1]um [draw::snap [expr {$x1 + 2.0}]]um [draw::snap $y2]um
    label $name c metal3
    port make
    return $pieces
}

proc stage2::draw {} {
    variable output
    variable out_lane
    variable gap
    variable sum_drop
    variable wire
    variable margin

    amp1::draw tilvox_amp2
    feedback::draw tilvox_feedback2

    # FLOORPLAN
    # amp2 on the left, the resistor array to its right at the height of
    # amp2's INN track.
    lassign [draw::extent tilvox_amp2] -> -> amp_width height
    lassign [draw::extent tilvox_feedback2] -> -> array_width array_height
    load tilvox_stage2
    draw::place tilvox_stage2 tilvox_amp2 0 0
    lassign [draw::terminal tilvox_stage2 tilvox_amp2 INN] inn_x inn_y
    set array_x [expr {$amp_width + $gap}]
    set array_y [draw::snap [expr {$inn_y - $sum_drop - $array_height}]]
    place_inverted tilvox_stage2 tilvox_feedback2 $array_x $array_y
    set width [expr {$array_x + $array_width + $margin}]
    set half [expr {$wire / 2.0}]

    # SUM2
    # Rg's summing end rises to INN's track, whose metal2 is carried on to it.
    lassign [inverted_terminal tilvox_feedback2 SUM] sum_x sum_y
    draw::vwire metal3 $sum_x $sum_y [expr {$inn_y + $half}] $wire
    draw::via metal2 metal3 $sum_x $inn_y
    draw::hwire metal2 $inn_x $sum_x $inn_y $wire

    # OUT2, FB2 AND VREF
    # amp2's output and the top of Rf leave apart at the top edge; the level
    # above joins them.
    set edge_pin [expr {$height - 2.0}]
    lassign [draw::terminal tilvox_stage2 tilvox_amp2 OUT] out_x out_y
    set out2_x [expr {$amp_width + $out_lane}]
    draw::path metal3 0.8 [list $out_x $out_y $out2_x $out_y $out2_x $edge_pin]
    draw::pin OUT2 metal3 [expr {$out2_x - 1.0}] $edge_pin [expr {$out2_x + 1.0}] $height
    lassign [inverted_terminal tilvox_feedback2 OUT] fb_x fb_y
    draw::vwire metal3 $fb_x $fb_y $edge_pin $wire
    draw::pin FB2 metal3 [expr {$fb_x - 1.0}] $edge_pin [expr {$fb_x + 1.0}] $height
    lassign [inverted_terminal tilvox_feedback2 REF] ref_x ref_y
    draw::vwire metal3 $ref_x $ref_y $edge_pin $wire
    draw::pin VREF metal3 [expr {$ref_x - 1.0}] $edge_pin [expr {$ref_x + 1.0}] $height

    # IN AND IB_AMP
    lassign [draw::terminal tilvox_stage2 tilvox_amp2 INP] in_x in_y
    draw::pin IN metal3 [expr {$in_x - 1.0}] [expr {$in_y - 1.0}] [expr {$in_x + 1.0}] [expr {$in_y + 1.0}]
    lassign [draw::terminal tilvox_stage2 tilvox_amp2 IB] ib_x ib_y
    draw::pin IB_AMP metal3 [expr {$ib_x - 1.0}] 0 [expr {$ib_x + 1.0}] 2.0

    # SUPPLIES
    # Pieces of each rail between the pins are joined underneath: the top one
    # by a metal2 strip beyond amp2, the bottom one by amp2's metal1 rail.
    set top_pins [list $out2_x $fb_x $ref_x]
    set pieces [rail VDD 0 $width $edge_pin $height $top_pins]
    set strap_y [expr {$height - 1.0}]
    draw::hwire metal2 [expr {$amp_width + 0.2}] [expr {$width - 0.2}] $strap_y 2.0
    draw::via metal2 metal3 [expr {$amp_width + 0.6}] $strap_y
    foreach piece [lrange $pieces 1 end] {
        draw::via metal2 metal3 [expr {([lindex $piece 0] + [lindex $piece 1]) / 2.0}] $strap_y
    }
    rail VSS 0 $width 0 2.0 [list $ib_x]
    for {set vx 6.0} {$vx < $ib_x - 3.0} {set vx [expr {$vx + 12.0}]} {
        draw::via metal1 metal3 $vx 1.6
    }
    set ring_width [expr {$feedback::head_right + $feedback::wire / 2.0}]
    draw::rect metal3 $array_x 0 [expr {$array_x + $ring_width}] [expr {$array_y + 1.0}]
}

stage2::draw
load tilvox_stage2
file mkdir [file dirname $stage2::output]
gds write $stage2::output
quit -noprompt
