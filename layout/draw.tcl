namespace eval draw {
    namespace export snap rect hwire vwire via
    variable places [dict create]   ;# parent cell -> cell: x y width height flipped

    # contact type between each layer and the one above, with the smallest
    # square that the rules allow and the enclosure of both metals
    variable contacts {
        li      {mcon 0.17 0.0  0.06}
        metal1  {via1 0.26 0.06 0.065}
        metal2  {via2 0.28 0.045 0.065}
        metal3  {via3 0.32 0.065 0.065}
        metal4  {via4 1.18 0.19 0.31}
    }
    variable stack {li metal1 metal2 metal3 metal4 metal5}
}

# Nearest point of Magic's internal grid, 5 nm.
proc draw::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc draw::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via stack from layer "from" up to layer "to", centred on x y. Each cut is
# painted as an array of minimum squares filling size by size um, so that a
# wide wire gets several cuts.
proc draw::via {from to x y {size 0}} {
    variable contacts
    variable stack
    set x [snap $x]
    set y [snap $y]
    set first [lsearch $stack $from]
    set last [lsearch $stack $to]
    if {$first < 0 || $last < 0 || $first >= $last} {
        error "no via stack from $from to $to"
    }
    for {set i $first} {$i < $last} {incr i} {
        set lower [lindex $stack $i]
        set upper [lindex $stack [expr {$i + 1}]]
        lassign [dict get $contacts $lower] cut side enclose_low enclose_high
        set half [expr {max($size, $side) / 2.0}]
        set low_half [expr {$half + $enclose_low}]
        set high_half [expr {$half + $enclose_high}]
        rect $lower [expr {$x - $low_half}] [expr {$y - $low_half}] [expr {$x + $low_half}] [expr {$y + $low_half}]
        rect $upper [expr {$x - $high_half}] [expr {$y - $high_half}] [expr {$x + $high_half}] [expr {$y + $high_half}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A port: the shape on its metal, its label and its port number.
proc draw::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# One device from the kit's generator, with its lower left corner at x y.
# Returns the bounding box of the placed subcell in um.
proc draw::device {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    set bounds [box values]
    lassign $bounds left bottom right top
    # move the subcell so that its bounding box starts at x y
    set dx [expr {$x * 200 - $left}]
    set dy [expr {$y * 200 - $bottom}]
    move e ${dx}i
    move n ${dy}i
    set result {}
    foreach value [box values] {
        lappend result [expr {$value / 200.0}]
    }
    select clear
    return $result
}

# BLOCKS IN A PARENT CELL

# Bounding box of a cell in its own um.
proc draw::extent {cell} {
    load $cell
    select top cell
    set result {}
    foreach value [box values] {
        lappend result [expr {$value / 200.0}]
    }
    select clear
    return $result
}

# Places cell in parent with the lower left corner of its bounding box at
# x y, mirrored left to right when flipped.
proc draw::place {parent cell x y {flipped 0}} {
    variable places
    lassign [extent $cell] left bottom right top
    load $parent
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    if {$flipped} {
        sideways
    }
    select clear
    dict set places $parent $cell [list $x $y $left $bottom $right $flipped]
}

# Centre of a placed cell's port label, in the parent's um.
proc draw::terminal {parent cell name} {
    lassign [terminal_box $parent $cell $name] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Manhattan path through the points, with square ends so that corners join.
proc draw::path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Box of a placed cell's port label, in the parent's um: x1 y1 x2 y2.
proc draw::terminal_box {parent cell name} {
    variable places
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    select clear
    load $parent
    lassign [dict get $places $parent $cell] x y left bottom right flipped
    set a [expr {$x1 / 200.0 - $left}]
    set b [expr {$x2 / 200.0 - $left}]
    if {$flipped} {
        lassign [list [expr {$right - $left - $b}] [expr {$right - $left - $a}]] a b
    }
    list [expr {$x + $a}] [expr {$y + $y1 / 200.0 - $bottom}] \
        [expr {$x + $b}] [expr {$y + $y2 / 200.0 - $bottom}]
}

# Moves a placed subcell by dx, dy um, on the 5 nm grid.
proc draw::shift {name dx dy} {
    set ix [expr {round($dx * 200.0)}]
    set iy [expr {round($dy * 200.0)}]
    if {$ix == 0 && $iy == 0} {
        return
    }
    select cell $name
    if {$ix > 0} {move e ${ix}i} elseif {$ix < 0} {move w [expr {-$ix}]i}
    if {$iy > 0} {move n ${iy}i} elseif {$iy < 0} {move s [expr {-$iy}]i}
    select clear
}

# One MOS from the kit's generator. Returns its geometry in um: origin, diffusion,
# gate pads, contact columns and, with a guard ring, the ring's centreline.
# pads is "up" or "down"; y is the lower edge, or the upper edge with anchor top.
proc draw::mos {name type w l nf x y {pads up} {guard 1} {anchor bottom} {wide_pads 0}} {
    set topc [expr {$pads eq "up" ? 1 : 0}]
    set bbox [draw::device $type $name $x $y w $w l $l nf $nf guard $guard \
        topc $topc botc [expr {1 - $topc}] full_metal 1]
    if {$anchor eq "top"} {
        set dy [expr {$y - [lindex $bbox 3]}]
        shift $name 0 $dy
        lset bbox 1 [expr {[lindex $bbox 1] + $dy}]
        lset bbox 3 [expr {[lindex $bbox 3] + $dy}]
    }
    lassign $bbox x1 y1 x2 y2
    set pmos [string match pfet* $type]
    set ox [expr {($x1 + $x2) / 2.0}]
    set oy [expr {($y1 + $y2) / 2.0}]
    # Without a ring the well of a PMOS is not centred on the cell origin.
    if {$pmos && !$guard} {
        set oy [expr {$oy + ($topc ? 0.085 : -0.085)}]
    }
    set offset [expr {$pmos ? 0.18 : 0.155}]
    set pad_gap [expr {$pmos ? 0.205 : 0.16}]
    if {$topc} {
        set d1 [expr {$oy - $w / 2.0 - $offset}]
        set d2 [expr {$d1 + $w}]
        set p1 [expr {$d2 + $pad_gap}]
        set p2 [expr {$p1 + 0.23}]
    } else {
        set d2 [expr {$oy + $w / 2.0 + $offset}]
        set d1 [expr {$d2 - $w}]
        set p2 [expr {$d1 - $pad_gap}]
        set p1 [expr {$p2 - 0.23}]
    }
    set pitch [expr {$l + 0.29}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$ox + ($i - $nf / 2.0) * $pitch}]
    }
    # With wide_pads, short gates get a pad as wide as the generator's poly
    # contact.
    set half_pad [expr {$wide_pads ? max(0.0, (0.37 - $l) / 2.0) : 0.0}]
    set padx {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend padx [list [expr {[lindex $cols $i] + 0.165 - $half_pad}] \
            [expr {[lindex $cols [expr {$i + 1}]] - 0.165 + $half_pad}]]
    }
    set geometry [dict create name $name ox $ox oy $oy nf $nf w $w l $l \
        d1 $d1 d2 $d2 p1 $p1 p2 $p2 cols $cols padx $padx bbox $bbox]
    # the generator's ring centreline is 0.265 um inside its bounding box
    if {$guard} {
        dict set geometry ring [list [expr {$x1 + 0.265}] [expr {$y1 + 0.265}] \
            [expr {$x2 - 0.265}] [expr {$y2 - 0.265}]]
    }
    return $geometry
}

# Tap ring of kind p (substrate) or n (well) on its centreline, with a full
# locali and metal1 ring. Contacts stop short of the corners so that the cut
# arrays of two sides never meet.
proc draw::ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }
    set h 0.085
    set sides [list \
        [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]] \
        [list [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]]]
    set inner [list \
        [list [expr {$x1 + 0.4}] [expr {$y1 - $h}] [expr {$x2 - 0.4}] [expr {$y1 + $h}]] \
        [list [expr {$x1 + 0.4}] [expr {$y2 - $h}] [expr {$x2 - 0.4}] [expr {$y2 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y1 + 0.4}] [expr {$x1 + $h}] [expr {$y2 - 0.4}]] \
        [list [expr {$x2 - $h}] [expr {$y1 + 0.4}] [expr {$x2 + $h}] [expr {$y2 - 0.4}]]]
    foreach side $sides {
        rect $tap {*}$side
        rect li {*}$side
    }
    foreach side $sides {
        lassign $side a b c d
        rect metal1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]
    }
    foreach side $inner {
        rect $contact {*}$side
        rect mcon {*}$side
    }
}

# Tracks of one routing channel. pins holds {channel net x layer y} entries;
# each net of the channel spans its pins, and spans are given tracks in
# left-edge order, 0.8 um apart at their ends. Returns the channel's nets (a
# dict of their pins as {x layer y}), a list of {net lo hi track} and the
# number of tracks used.
proc draw::channel_tracks {owner channel pins capacity} {
    set nets [dict create]
    foreach p $pins {
        lassign $p ch net x layer y
        if {$ch eq $channel} {
            dict lappend nets $net [list $x $layer $y]
        }
    }
    set spans {}
    dict for {net list} $nets {
        set xs {}
        foreach p $list {
            lappend xs [lindex $p 0]
        }
        if {[llength $list] < 2} {
            error "$owner: $net has a single pin in $channel"
        }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    set assigned {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net lo hi
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $lo - 0.8} {
            incr t
        }
        if {$t == [llength $ends]} {
            lappend ends $hi
        } else {
            lset ends $t $hi
        }
        if {$t >= $capacity} {
            error "$owner: $channel needs more than $capacity tracks"
        }
        lappend assigned [list $net $lo $hi $t]
    }
    return [list $nets $assigned [llength $ends]]
}
