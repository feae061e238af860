namespace eval feedback {
    # ARRAY
    variable columns 55             ;# 53 units a row and one dummy at each end
    variable rows 3
    variable rg_column 27           ;# the centre of the array
    variable rg_row 1
    variable rf_units 158

    # UNIT GEOMETRY FROM THE GENERATOR
    # res_high_po_1p41 with l 7.48, measured on the generated cell relative
    # to its corner. The draw proc checks the bounding box against them.
    variable pitch_x 1.89
    variable pitch_y 12.16
    variable margin 0.83            ;# cell edge to the first poly
    variable unit_width 1.41
    variable unit_height 11.64      ;# poly including both heads
    variable head_left 0.88         ;# metal1 of a head
    variable head_right 2.19
    variable bottom_head {0.86 2.965}
    variable top_head {10.335 12.44}
    variable ring_metal 0.15        ;# cell edge to the ring metal1

    # WIRING
    variable wire 0.4               ;# metal3 of OUT, SUM and REF
    variable bridge_width 0.3
    variable pin 2.0
}

proc feedback::centre_x {column} {
    variable pitch_x
    variable head_left
    variable head_right
    expr {$column * $pitch_x + ($head_left + $head_right) / 2.0}
}

# Metal1 of one head: {x1 y1 x2 y2}
proc feedback::head {row column side} {
    variable pitch_x
    variable pitch_y
    variable head_left
    variable head_right
    variable bottom_head
    variable top_head
    set span [expr {$side eq "top" ? $top_head : $bottom_head}]
    set offset_x [expr {$column * $pitch_x}]
    set offset_y [expr {$row * $pitch_y}]
    list [expr {$offset_x + $head_left}] [expr {$offset_y + [lindex $span 0]}] \
        [expr {$offset_x + $head_right}] [expr {$offset_y + [lindex $span 1]}]
}

proc feedback::head_centre {row column side} {
    lassign [head $row $column $side] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc feedback::opposite {side} {
    expr {$side eq "top" ? "bottom" : "top"}
}

# Chain order from the SUM end: a column snake, odd columns upwards, that
# steps over Rg in the centre column
proc feedback::chain_order {} {
    variable columns
    variable rows
    variable rg_column
    variable rg_row
    set order {}
    for {set column 1} {$column < $columns - 1} {incr column} {
        set sequence {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend sequence $row
        }
        if {$column % 2 == 0} {
            set sequence [lreverse $sequence]
        }
        foreach row $sequence {
            if {$row == $rg_row && $column == $rg_column} {
                continue
            }
            lappend order [list $row $column]
        }
    }
    return $order
}

# Metal2 past Rg, in the gap on its right
proc feedback::bridge {row_low row_high column} {
    variable pitch_x
    variable bridge_width
    set x [centre_x $column]
    set lane [expr {$x + $pitch_x / 2.0}]
    set half [expr {$bridge_width / 2.0}]
    set y_low [lindex [head_centre $row_low $column top] 1]
    set y_high [lindex [head_centre $row_high $column bottom] 1]
    draw::via metal1 metal2 $x $y_low
    draw::via metal1 metal2 $x $y_high
    draw::rect metal2 $x [expr {$y_low - $half}] [expr {$lane + $half}] [expr {$y_low + $half}]
    draw::rect metal2 $x [expr {$y_high - $half}] [expr {$lane + $half}] [expr {$y_high + $half}]
    draw::rect metal2 [expr {$lane - $half}] [expr {$y_low - $half}] [expr {$lane + $half}] [expr {$y_high + $half}]
}

# Jumper from the exit head of one unit to the entry head of the next
proc feedback::jumper {from exit to entry} {
    lassign $from row_a column_a
    lassign $to row_b column_b
    if {$column_a == $column_b} {
        set step [expr {$row_b - $row_a}]
        if {($step > 0) != ($exit eq "top")} {
            error "feedback: chain turns back at $from"
        }
        if {$step < 0} {
            return [jumper $to $entry $from $exit]
        }
        if {$step == 2} {
            return [bridge $row_a $row_b $column_a]
        }
        lassign [head $row_a $column_a top] x1 - x2 y1
        lassign [head $row_b $column_b bottom] - y2
        draw::rect metal1 $x1 $y1 $x2 $y2
        return
    }
    if {$row_a != $row_b || abs($column_b - $column_a) != 1 || $exit ne $entry} {
        error "feedback: no jumper from $from to $to"
    }
    set left [expr {min($column_a, $column_b)}]
    lassign [head $row_a $left $exit] - y1 x1 y2
    lassign [head $row_a [expr {$left + 1}] $exit] x2
    draw::rect metal1 $x1 $y1 $x2 $y2
}

# Via stack from a head up to metal3; returns its centre
proc feedback::tap {row column side} {
    set centre [head_centre $row $column $side]
    draw::via metal1 metal3 {*}$centre
    return $centre
}

proc feedback::draw {{cell tilvox_feedback}} {
    variable columns
    variable rows
    variable rg_column
    variable rg_row
    variable rf_units
    variable pitch_x
    variable pitch_y
    variable margin
    variable unit_width
    variable unit_height
    variable ring_metal
    variable head_right
    variable wire
    variable pin

    load $cell

    # ARRAY AND GUARD RING
    # Ring vias cover 90% of each side. At 100% the generator puts mcons
    # too close together in the corners (ct.2, m1.1).
    set bounds [draw::device res_high_po_1p41 array 0 0 w $unit_width l 7.48 \
        nx $columns m $rows guard 1 full_metal 1 \
        viagb 90 viagt 90 viagl 90 viagr 90]
    lassign $bounds - - width height
    set expected_width [expr {2 * $margin + ($columns - 1) * $pitch_x + $unit_width}]
    set expected_height [expr {2 * $margin + ($rows - 1) * $pitch_y + $unit_height}]
    if {abs($width - $expected_width) > 0.005 || abs($height - $expected_height) > 0.005} {
        error "feedback: generator drew $width x $height um, expected $expected_width x $expected_height"
    }

    # DUMMIES TO THE RING
    # Both heads of every end unit go to the ring metal1 beside them.
    set last [expr {$columns - 1}]
    for {set row 0} {$row < $rows} {incr row} {
        foreach side {bottom top} {
            lassign [head $row 0 $side] - y1 x2 y2
            draw::rect metal1 $ring_metal $y1 $x2 $y2
            lassign [head $row $last $side] x1 y1 - y2
            draw::rect metal1 $x1 $y1 [expr {$width - $ring_metal}] $y2
        }
    }

    # RF CHAIN
    set order [chain_order]
    if {[llength $order] != $rf_units} {
        error "feedback: chain has [llength $order] units, not $rf_units"
    }
    set sum_side bottom
    set exit [opposite $sum_side]
    set previous [lindex $order 0]
    foreach unit [lrange $order 1 end] {
        set entry [expr {[lindex $unit 1] == [lindex $previous 1] ? [opposite $exit] : $exit}]
        jumper $previous $exit $unit $entry
        set exit [opposite $entry]
        set previous $unit
    }

    # SUM
    set half [expr {$wire / 2.0}]
    set x_rg [centre_x $rg_column]
    lassign [tap {*}[lindex $order 0] $sum_side] x_end y_end
    draw::rect metal3 [expr {$x_end - $half}] 0 [expr {$x_end + $half}] $y_end
    draw::rect metal3 [expr {$x_end - $half}] 0 [expr {$x_rg + $half - $pin}] $wire
    lassign [tap $rg_row $rg_column bottom] - y_sum
    draw::rect metal3 [expr {$x_rg - $half}] 0 [expr {$x_rg + $half}] $y_sum

    # REF
    # Down the gap right of Rg, over the metal2 bridge.
    set x_ref [expr {$x_rg + $pitch_x / 2.0}]
    lassign [tap $rg_row $rg_column top] - y_ref
    draw::rect metal3 $x_rg [expr {$y_ref - $half}] [expr {$x_ref + $half}] [expr {$y_ref + $half}]
    draw::rect metal3 [expr {$x_ref - $half}] 0 [expr {$x_ref + $half}] [expr {$y_ref + $half}]

    # OUT
    # Down the right dummy column.
    lassign [tap {*}[lindex $order end] $exit] x_start y_start
    set x_out [centre_x $last]
    draw::rect metal3 $x_start [expr {$y_start - $half}] [expr {$x_out + $half}] [expr {$y_start + $half}]
    draw::rect metal3 [expr {$x_out - $half}] 0 [expr {$x_out + $half}] [expr {$y_start + $half}]

    # VSS
    for {set row 0} {$row < $rows} {incr row} {
        foreach side {bottom top} {
            tap $row 0 $side
        }
    }

    # PINS
    draw::pin OUT metal3 [expr {$x_out - $pin / 2.0}] 0 [expr {$x_out + $pin / 2.0}] $pin
    draw::pin SUM metal3 [expr {$x_rg + $half - $pin}] 0 [expr {$x_rg + $half}] $pin
    draw::pin REF metal3 [expr {$x_ref - $half}] 0 [expr {$x_ref - $half + $pin}] $pin
    draw::pin VSS metal3 0 0 [expr {$head_right + $half}] $height
}
