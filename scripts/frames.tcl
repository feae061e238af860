namespace eval frames {
    # FRAME CONTENT
    # Data word 0x7F16: a run of seven 1s, the longest the scrambler allows,
    # a run of three 0s and single bits of both values.
    variable preamble {1 1 1 1 1 1 1 1 0}
    variable word     {0 1 1 1 1 1 1 1 0 0 0 1 0 1 1 0}
    variable edge     10e-6

    # SEQUENCE
    # Times in seconds from the start of the VDD ramp.
    variable vdd_ramp      100e-6
    variable reset_release 0.5e-3
    variable start_rise    0.6e-3
    variable start_fall    3.4e-3
    variable clock_delay   50e-6
    variable clock_period  100e-6
    variable clock_stop    10.6e-3
    variable idle_from     11.0e-3
    variable idle_to       11.8e-3
    variable first_frame   12.0e-3
    variable frame_gap     1.0e-3
    variable tail          0.5e-3

    # name, EMF amplitude, bit rate
    variable frame_list {
        {20u_4k 20e-6 4000}
        {20u_2k 20e-6 2000}
        {50u_4k 50e-6 4000}
        {50u_2k 50e-6 2000}
    }
}

proc frames::bits {} {
    variable preamble
    variable word
    return [concat $preamble $word]
}

# Differential Manchester: a transition in the middle of every bit and one
# more at the start of every 0. Returns +1 or -1 for each half-bit.
proc frames::halfbit_levels {bits {level -1}} {
    set levels {}
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "bit '$bit' is neither 0 nor 1"
        }
        if {$bit == 0} {
            set level [expr {-$level}]
        }
        lappend levels $level
        set level [expr {-$level}]
        lappend levels $level
    }
    return $levels
}

# One dict per entry {name amplitude rate}: name, amplitude, rate, start,
# half (half-bit time), levels and stop. The first frame starts at first, and
# the others follow with frame_gap between them.
proc frames::sequence {entries first} {
    variable frame_gap
    set levels [halfbit_levels [bits]]
    set start $first
    set result {}
    foreach entry $entries {
        lassign $entry name amplitude rate
        set half [expr {0.5 / $rate}]
        set stop [expr {$start + [llength $levels] * $half}]
        lappend result [dict create name $name amplitude $amplitude rate $rate \
            start $start half $half levels $levels stop $stop]
        set start [expr {$stop + $frame_gap}]
    }
    return $result
}

# The frames of the transistor benches.
proc frames::schedule {} {
    variable frame_list
    variable first_frame
    return [sequence $frame_list $first_frame]
}

# A batch of count frames of one amplitude and bit rate for model runs,
# named by their index from 0.
proc frames::batch {count amplitude rate first} {
    if {$count < 1 || $amplitude <= 0 || $rate <= 0} {
        error "a batch needs frames, an amplitude and a rate"
    }
    set entries {}
    for {set k 0} {$k < $count} {incr k} {
        lappend entries [list $k $amplitude $rate]
    }
    return [sequence $entries $first]
}

# Bits of a differential Manchester frame from its half-bits (+1 or -1),
# inverse to halfbit_levels: 1 where a bit starts on the level of the half
# before it, 0 where it starts on the other. A bit without its transition in
# the middle is a code violation and decodes as x.
proc frames::decode {levels {level -1}} {
    if {[llength $levels] % 2 != 0} {
        error "[llength $levels] half-bits are no whole number of bits"
    }
    set bits {}
    foreach {first second} $levels {
        if {$first == $second} {
            lappend bits x
        } else {
            lappend bits [expr {$first == $level ? 1 : 0}]
        }
        set level $second
    }
    return $bits
}

proc frames::end_time {} {
    variable tail
    return [expr {[dict get [lindex [schedule] end] stop] + $tail}]
}

# Times at which the EMF changes sign inside the preamble, measured from the
# middle of each 10 us edge. The first step from zero is not one of them.
proc frames::preamble_edges {frame} {
    variable preamble
    set half [dict get $frame half]
    set start [dict get $frame start]
    set levels [dict get $frame levels]
    set edges {}
    set count [expr {2 * [llength $preamble]}]
    for {set k 1} {$k < $count} {incr k} {
        set before [lindex $levels [expr {$k - 1}]]
        set after [lindex $levels $k]
        if {$before != $after} {
            lappend edges [list [expr {$start + $k * $half}] $after]
        }
    }
    return $edges
}

# PWL points of the EMF for every frame of the schedule (or of a batch):
# zero between frames, straight edges of length edge centred on each
# half-bit boundary.
proc frames::emf_points {{frames ""}} {
    variable edge
    if {$frames eq ""} {
        set frames [schedule]
    }
    set points [list 0 0]
    foreach frame $frames {
        set amplitude [dict get $frame amplitude]
        set half [dict get $frame half]
        set start [dict get $frame start]
        set previous 0
        set k 0
        foreach level [dict get $frame levels] {
            set value [expr {$level * $amplitude}]
            if {$value != $previous} {
                set t [expr {$start + $k * $half}]
                lappend points [expr {$t - $edge / 2}] $previous [expr {$t + $edge / 2}] $value
            }
            set previous $value
            incr k
        }
        set t [dict get $frame stop]
        lappend points [expr {$t - $edge / 2}] $previous [expr {$t + $edge / 2}] 0
    }
    return $points
}

# Supplies, reference, bias, CLK, RST_N and TRIM_START of the sequence above,
# as SPICE lines (needs stimulus.tcl).
proc frames::sequence_lines {} {
    variable vdd_ramp
    variable clock_delay
    variable clock_period
    variable clock_stop
    variable reset_release
    variable start_rise
    variable start_fall
    set lines [list "* SUPPLY AND REFERENCE RAMPS"]
    lappend lines {*}[stimulus::ramps $vdd_ramp]
    lappend lines "* CONTROL"
    lappend lines [stimulus::clock $clock_delay $clock_period $clock_stop]
    lappend lines [stimulus::logic_pwl vreset reset_source [list $reset_release]]
    lappend lines [stimulus::logic_pwl vstart start_source [list $start_rise $start_fall]]
    return $lines
}
