set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

namespace eval analog {
    variable output build/layout/tilvox_analog.gds
    variable lef build/lef/tilvox_analog.lef
    variable blocks {tilvox_stage1 tilvox_stage2 tilvox_servo tilvox_slicer tilvox_bias}

    # RING
    variable ring 4.0               ;# width of each supply ring
    variable ring_gap 2.0
    variable core 14.0              ;# boundary to the first block

    # CHANNELS
    variable left_channel 22.0      ;# room for the input pair, its shields and VREF
    variable bottom_channel 20.0    ;# sum1 and the bias lines under stage1
    variable middle_channel 30.0
    variable top_channel 18.0
    variable right_channel 30.0
    variable block_gap 24.0         ;# columns of vertical tracks between blocks
    variable pitch 2.0              ;# signal tracks on metal3 and metal4
    variable signal 0.6
    variable vref_width 3.0         ;# 16 Ohm a millimetre, against Rg2's 2 kOhm
    variable strap 3.0              ;# metal5 supply straps

    # SHEET RESISTANCE IN OHM A SQUARE, FOR THE KELVIN BUDGET
    variable sheet {metal3 0.047 metal4 0.047 metal5 0.0285}
    variable lengths {}             ;# net layer width length of every drawn wire
}

# WIRES
# Horizontal runs on metal3 and vertical runs on metal4, with a via at every
# bend, so that wires of different nets cross freely. Pins of the blocks are
# metal3; the end layers say where a route starts and ends.
proc analog::route {net points {start metal3} {end metal3} {width 0}} {
    variable signal
    variable lengths
    if {$width == 0} {
        set width $signal
    }
    set layers {}
    set last [expr {[llength $points] / 2 - 2}]
    set index 0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        if {abs($y2 - $y1) < 1e-6} {
            set layer metal3
            set length [expr {abs($x2 - $x1)}]
        } elseif {abs($x2 - $x1) < 1e-6} {
            set layer metal4
            set length [expr {abs($y2 - $y1)}]
        } else {
            error "$net: segment $x1 $y1 to $x2 $y2 is not Manhattan"
        }
        lappend layers $layer
        # a wide wire narrows to the pin's 2 um where it meets a block
        set drawn $width
        if {$index == 0 || $index == $last} {
            set drawn [expr {min($width, 2.0)}]
        }
        draw::path $layer $drawn [list $x1 $y1 $x2 $y2]
        lappend lengths [list $net $layer $drawn $length]
        incr index
    }
    set previous $start
    set index 0
    foreach {x y} $points {
        if {$index < [llength $layers]} {
            set layer [lindex $layers $index]
        } else {
            set layer $end
        }
        if {$layer ne $previous} {
            lassign [lsort -command analog::layer_order [list $previous $layer]] lower upper
            draw::via $lower $upper $x $y [expr {min(max(0.5, $width - 0.2), 1.4)}]
        }
        set previous $layer
        incr index
    }
}

proc analog::layer_order {a b} {
    set stack {li metal1 metal2 metal3 metal4 metal5}
    expr {[lsearch $stack $a] - [lsearch $stack $b]}
}

# A block's pin in the top cell's um.
proc analog::at {block name} {
    draw::terminal tilvox_analog $block $name
}

# A port of the macro on its boundary, 2 um square.
proc analog::port {name layer x y} {
    set x1 [expr {$x - 1.0}]
    set y1 [expr {$y - 1.0}]
    draw::pin $name $layer $x1 $y1 [expr {$x1 + 2.0}] [expr {$y1 + 2.0}]
}

# A metal5 supply strap, and the via from a block's metal3 rail under it.
proc analog::strap {net x1 x2 y} {
    variable strap
    variable lengths
    draw::hwire metal5 $x1 $x2 $y $strap
    lappend lengths [list $net metal5 $strap [expr {abs($x2 - $x1)}]]
}

proc analog::tap {x y} {
    draw::via metal3 metal5 $x $y 1.2
}

# DRAWING

proc analog::draw {} {
    variable blocks
    variable ring
    variable ring_gap
    variable core
    variable left_channel
    variable bottom_channel
    variable middle_channel
    variable top_channel
    variable right_channel
    variable block_gap
    variable pitch

    foreach block $blocks {
        gds read build/layout/$block.gds
    }
    foreach block $blocks {
        lassign [draw::extent $block] left bottom right_edge top
        set size($block) [list [expr {$right_edge - $left}] [expr {$top - $bottom}]]
    }
    lassign $size(tilvox_stage1) stage1_w stage1_h
    lassign $size(tilvox_stage2) stage2_w stage2_h
    lassign $size(tilvox_servo) servo_w servo_h
    lassign $size(tilvox_slicer) slicer_w slicer_h
    lassign $size(tilvox_bias) bias_w bias_h

    # FLOORPLAN
    # Row A holds stage1 with the servo to its right, so that sum1 stays
    # short. Row B holds the bias above stage1's input end, stage2 above its
    # output and the slicer to the right. The input pair enters on the left,
    # the logic pins leave at the bottom right, and out2 and DOUT stay on the
    # right, away from INP and sum1.
    set x_a [expr {$core + $left_channel}]
    set y_a [expr {$core + $bottom_channel}]
    set x_servo [expr {$x_a + $stage1_w + $block_gap}]
    set row_a_h [expr {max($stage1_h, $servo_h)}]
    set y_b [expr {$y_a + $row_a_h + $middle_channel}]
    set x_stage2 [expr {$x_a + $bias_w + $block_gap}]
    set x_slicer [expr {$x_stage2 + $stage2_w + $block_gap}]
    set row_b_h [expr {max($stage2_h, $bias_h, $slicer_h)}]
    set right [expr {max($x_servo + $servo_w, $x_slicer + $slicer_w) + $right_channel}]
    set width [expr {$right + $core}]
    set height [expr {$y_b + $row_b_h + $top_channel + $core}]

    load tilvox_analog
    draw::place tilvox_analog tilvox_stage1 $x_a $y_a
    draw::place tilvox_analog tilvox_servo $x_servo $y_a
    draw::place tilvox_analog tilvox_bias $x_a $y_b
    draw::place tilvox_analog tilvox_stage2 $x_stage2 $y_b
    draw::place tilvox_analog tilvox_slicer $x_slicer $y_b

    # TRACKS
    # Each channel's tracks are counted from the edge of the block below it.
    set low(0) [expr {$y_a - 4.0}]
    for {set i 1} {$i < 8} {incr i} {
        set low($i) [expr {$low(0) - $i * $pitch}]
    }
    set mid(0) [expr {$y_a + $row_a_h + 4.0}]
    for {set i 1} {$i < 12} {incr i} {
        set mid($i) [expr {$mid(0) + $i * $pitch}]
    }
    set high(0) [expr {$y_b + $row_b_h + 4.0}]
    for {set i 1} {$i < 6} {incr i} {
        set high($i) [expr {$high(0) + $i * $pitch}]
    }
    set east(0) [expr {$right - $right_channel + 4.0}]
    for {set i 1} {$i < 10} {incr i} {
        set east($i) [expr {$east(0) + $i * $pitch}]
    }
    set gap_x [expr {$x_a + $stage1_w + 8.0}]
    set west_b [expr {$x_stage2 - 6.0}]
    set west [expr {$core + 4.0}]

    # INPUT PAIR
    # INP and VREFS run side by side from the boundary to stage1, with a VSS
    # shield above and below on the same metal.
    lassign [at tilvox_stage1 INP] inp_x inp_y
    lassign [at tilvox_stage1 VREFS] vrefs_x vrefs_y
    draw::hwire metal3 0 $inp_x $inp_y 2.0
    draw::hwire metal3 0 $vrefs_x $vrefs_y 2.0
    port INP metal3 1.0 $inp_y
    port VREFS metal3 1.0 $vrefs_y
    variable lengths
    lappend lengths [list VREFS metal3 2.0 [expr {$vrefs_x}]]
    foreach y [list [expr {$inp_y - 3.0}] [expr {$vrefs_y + 3.0}]] {
        draw::hwire metal3 2.5 [expr {$inp_x - 2.0}] $y 1.0
        draw::via metal3 metal4 2.5 $y 0.5
    }

    # OUT1
    # amp1's output and Rf1's far end are joined here, on the loop's break.
    lassign [at tilvox_stage1 OUT1] out1_x out1_y
    lassign [at tilvox_stage1 FB1] fb1_x fb1_y
    lassign [at tilvox_stage2 IN] in2_x in2_y
    route out1 [list $fb1_x $fb1_y $fb1_x $mid(0) $out1_x $mid(0)] metal4 metal4
    route out1 [list $out1_x $out1_y $out1_x $mid(0) $west_b $mid(0) $west_b $in2_y $in2_x $in2_y] metal4

    # SUM1
    lassign [at tilvox_stage1 SUM1] sum1_x sum1_y
    lassign [at tilvox_servo OUT] servo_out_x servo_out_y
    route sum1 [list $sum1_x $sum1_y $sum1_x $low(0) $gap_x $low(0) $gap_x $servo_out_y $servo_out_x $servo_out_y] metal4

    # OUT2
    # OUT2 and FB2 are joined above stage2; out2 runs to the slicer and down
    # the right channel to the servo's sense input.
    lassign [at tilvox_stage2 OUT2] out2_x out2_y
    lassign [at tilvox_stage2 FB2] fb2_x fb2_y
    lassign [at tilvox_slicer INP] slicer_inp_x slicer_inp_y
    lassign [at tilvox_servo SENSE] sense_x sense_y
    set slicer_west [expr {$x_slicer - $block_gap / 2.0}]
    route out2 [list $fb2_x $fb2_y $fb2_x $high(0) $out2_x $high(0)] metal3 metal4
    route out2 [list $out2_x $out2_y $out2_x $high(0) $slicer_west $high(0) $slicer_west $slicer_inp_y $slicer_inp_x $slicer_inp_y]
    route out2 [list $slicer_west $high(0) $east(0) $high(0) $east(0) $sense_y $sense_x $sense_y] metal4

    # VREF
    # From its pin on the left, along the middle channel, up beside stage2 to
    # its pin, and over to the slicer and down to the servo. Rg2 returns on
    # it, so it is drawn wide.
    variable vref_width
    lassign [at tilvox_stage2 VREF] vref2_x vref2_y
    lassign [at tilvox_slicer INN] inn_x inn_y
    lassign [at tilvox_servo VREF] vref_servo_x vref_servo_y
    set vref_y $mid(2)
    set vref_west [expr {$west_b - 4.0}]
    set slicer_vref_x [expr {$slicer_west - 4.0}]
    draw::hwire metal3 0 1.0 $vref_y 2.0
    port VREF metal3 1.0 $vref_y
    route VREF [list 1.0 $vref_y $vref_west $vref_y $vref_west $high(2) $vref2_x $high(2) $vref2_x $vref2_y] metal3 metal3 $vref_width
    route VREF_slicer [list $vref2_x $high(2) $slicer_vref_x $high(2) $slicer_vref_x $inn_y $inn_x $inn_y] metal4 metal3 $vref_width
    route VREF_servo [list $slicer_vref_x $high(2) $east(2) $high(2) $east(2) $vref_servo_y $vref_servo_x $vref_servo_y] metal4 metal3 $vref_width

    # BIAS
    lassign [at tilvox_bias IBIAS] ibias_x ibias_y
    draw::hwire metal3 0 $ibias_x $ibias_y 0.6
    port IBIAS metal3 1.0 $ibias_y
    set lines {IB_AMP1 IB_AMP2 IB_DAC IB_SERVO IB_SLICER}
    set turn [expr {$x_a + $bias_w + 2.0}]
    set track 4
    foreach line $lines {
        lassign [at tilvox_bias $line] bx($line) by($line)
        set tx($line) $turn
        set turn [expr {$turn + $pitch}]
        set ty($line) $mid($track)
        incr track
    }
    lassign [at tilvox_stage2 IB_AMP] x y
    route ib_amp2 [list $bx(IB_AMP2) $by(IB_AMP2) $tx(IB_AMP2) $by(IB_AMP2) $tx(IB_AMP2) $ty(IB_AMP2) $x $ty(IB_AMP2) $x $y]
    lassign [at tilvox_slicer IB] x y
    route ib_slicer [list $bx(IB_SLICER) $by(IB_SLICER) $tx(IB_SLICER) $by(IB_SLICER) $tx(IB_SLICER) $ty(IB_SLICER) $x $ty(IB_SLICER) $x $y]
    lassign [at tilvox_servo IB] x y
    route ib_servo [list $bx(IB_SERVO) $by(IB_SERVO) $tx(IB_SERVO) $by(IB_SERVO) $tx(IB_SERVO) $ty(IB_SERVO) $east(4) $ty(IB_SERVO) $east(4) $y $x $y]
    set down [expr {$gap_x + 2.0 * $pitch}]
    lassign [at tilvox_stage1 IB_DAC] x y
    route ib_dac [list $bx(IB_DAC) $by(IB_DAC) $tx(IB_DAC) $by(IB_DAC) $tx(IB_DAC) $ty(IB_DAC) $down $ty(IB_DAC) $down $low(2) $x $low(2) $x $y]
    set down [expr {$gap_x + 3.0 * $pitch}]
    lassign [at tilvox_stage1 IB_AMP] x y
    route ib_amp1 [list $bx(IB_AMP1) $by(IB_AMP1) $tx(IB_AMP1) $by(IB_AMP1) $tx(IB_AMP1) $ty(IB_AMP1) $down $ty(IB_AMP1) $down $low(3) $x $low(3) $x $y]

    # LOGIC PINS
    # The code lines, HOLD, FAST and DOUT leave at the bottom edge on metal4.
    foreach bit {D5 D4 D3 D2 D1 D0} {
        lassign [at tilvox_stage1 $bit] x y
        draw::vwire metal4 $x 0 $y 0.6
        draw::via metal3 metal4 $x $y 0.5
        port $bit metal4 $x 1.0
    }
    foreach name {HOLD FAST} {
        lassign [at tilvox_servo $name] x y
        draw::vwire metal4 $x 0 $y 0.6
        draw::via metal3 metal4 $x $y 0.5
        port $name metal4 $x 1.0
    }
    lassign [at tilvox_slicer OUT] dout_x dout_y
    route DOUT [list $dout_x $dout_y $east(8) $dout_y $east(8) 0] metal3 metal4
    port DOUT metal4 $east(8) 1.0

    # SUPPLY RING
    # VSS outside, VDD inside; sides on metal4, top and bottom on metal5.
    set outer [expr {$ring / 2.0}]
    set inner [expr {$ring + $ring_gap + $ring / 2.0}]
    foreach {net offset} [list VSS $outer VDD $inner] {
        set x1 $offset
        set y1 $offset
        set x2 [expr {$width - $offset}]
        set y2 [expr {$height - $offset}]
        draw::hwire metal5 [expr {$x1 - $ring / 2.0}] [expr {$x2 + $ring / 2.0}] $y1 $ring
        draw::hwire metal5 [expr {$x1 - $ring / 2.0}] [expr {$x2 + $ring / 2.0}] $y2 $ring
        draw::vwire metal4 $x1 [expr {$y1 - $ring / 2.0}] [expr {$y2 + $ring / 2.0}] $ring
        draw::vwire metal4 $x2 [expr {$y1 - $ring / 2.0}] [expr {$y2 + $ring / 2.0}] $ring
        foreach x [list $x1 $x2] {
            foreach y [list $y1 $y2] {
                draw::via metal4 metal5 $x $y 2.6
            }
        }
    }
    # VDD reaches the top edge on metal4, under the outer ring.
    set middle [expr {$width / 2.0}]
    draw::pin VSS metal5 [expr {$middle - 10.0}] 0 [expr {$middle + 10.0}] $ring
    draw::rect metal4 [expr {$middle - 5.0}] [expr {$height - $inner - $ring / 2.0}] \
        [expr {$middle + 5.0}] $height
    foreach dx {-3.0 0.0 3.0} {
        draw::via metal4 metal5 [expr {$middle + $dx}] [expr {$height - $inner}] 1.2
    }
    draw::pin VDD metal4 [expr {$middle - 5.0}] [expr {$height - 2.0}] [expr {$middle + 5.0}] $height

    # STRAPS
    # Each block's metal3 rails are tapped up to a metal5 strap that runs to
    # the nearer side of the ring clear of stage1's own metal5: VDD ends on the
    # inner ring, VSS passes over it to the outer one. Full-width rails are
    # tapped just outside the block, since a MIM capacitor may lie under a
    # rail.
    # Stage1's own metal5 (VREFS on its left, the array's VSS strap) crosses
    # amp1's VDD rail, so stage1 is fed on the trim DAC's VDD rail, which ends
    # on stage1's right edge, DAC_VDD_RAIL below the DAC's top.
    lassign [draw::extent tilvox_stage1] -> stage1_bottom stage1_right
    lassign [draw::extent tilvox_trimdac] -> dac_bottom -> dac_top
    set dac_rail [expr {$y_a - $stage1_bottom + $dac_top - $dac_bottom - 1.0}]
    set dac_edge [expr {$x_a + $stage1_w}]
    foreach {block side} {tilvox_stage1 right tilvox_servo right tilvox_slicer right
                          tilvox_bias left tilvox_stage2 left} {
        foreach {net ring_x} [list VDD $inner VSS $outer] {
            lassign [at $block $net] x y
            lassign [draw::terminal_box tilvox_analog $block $net] x1 -> x2
            if {$block eq "tilvox_stage1" && $net eq "VDD"} {
                lassign [list [expr {$dac_edge - 20.0}] $dac_rail $dac_edge] x1 y x2
            }
            if {$x2 - $x1 > 10.0} {
                # a full-width rail is carried 1.5 um out of the block
                if {$side eq "left"} {
                    set x [expr {$x1 - 1.5}]
                    draw::hwire metal3 $x $x1 $y 2.0
                } else {
                    set x [expr {$x2 + 1.5}]
                    draw::hwire metal3 $x2 $x $y 2.0
                }
            }
            if {$side eq "left"} {
                strap $net $ring_x $x $y
                draw::via metal4 metal5 $ring_x $y 1.2
            } else {
                set far [expr {$width - $ring_x}]
                strap $net $x $far $y
                draw::via metal4 metal5 $far $y 1.2
            }
            tap $x $y
        }
    }
}

# KELVIN BUDGET
# Resistance of the drawn VREF and VREFS wiring from the pins, from widths and
# lengths: VREFS to stage1, VREF to stage2's pin (Rg2's return) and on to the
# slicer and the servo. No piece is shared between VREFS and VREF.
proc analog::budget {} {
    variable lengths
    variable sheet
    foreach net {VREFS VREF VREF_slicer VREF_servo} {
        set total 0.0
        foreach entry $lengths {
            lassign $entry name layer width length
            if {$name eq $net} {
                set total [expr {$total + [dict get $sheet $layer] * $length / $width}]
            }
        }
        puts [format "%s_ohm = %.4f" [string tolower $net] $total]
    }
}

analog::draw
analog::budget
load tilvox_analog
file mkdir [file dirname $analog::output]
gds write $analog::output
file mkdir [file dirname $analog::lef]
lef write $analog::lef -hide
quit -noprompt
