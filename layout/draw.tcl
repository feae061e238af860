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
    variable places
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    select clear
    load $parent
    lassign [dict get $places $parent $cell] x y left bottom right flipped
    set cx [expr {($x1 + $x2) / 400.0 - $left}]
    set cy [expr {($y1 + $y2) / 400.0 - $bottom}]
    if {$flipped} {
        set cx [expr {$right - $left - $cx}]
    }
    list [expr {$x + $cx}] [expr {$y + $cy}]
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
