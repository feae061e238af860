package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts check_frame.tcl]
set cases [file join $root tests cases]

# SYNTHETIC MODEL RUN
# A batch of frames on a 1 us grid, as the ber deck writes it: the clean EMF,
# DOUT following its sign after delay on the grid, and a constant supply.
# flips lists {frame half-bit} pairs where DOUT is wrong for 30 us around its
# sample.

proc model_run {frames delay {options {}}} {
    set flips [expr {[dict exists $options flips] ? [dict get $options flips] : {}}]
    set invert [expr {[dict exists $options invert] ? [dict get $options invert] : 0}]
    set emf_noise [expr {[dict exists $options emf_noise] ? [dict get $options emf_noise] : 0.0}]
    set vdd 1.8
    set points [frames::emf_points $frames]
    set windows {}
    foreach flip $flips {
        lassign $flip index k
        set frame [lindex $frames $index]
        set t [expr {[dict get $frame start] + ($k + 0.5) * [dict get $frame half] + $delay}]
        lappend windows [list [expr {$t - 15e-6}] [expr {$t + 15e-6}]]
    }
    set stop [expr {[dict get [lindex $frames end] stop] + 1e-3}]
    set times {}
    set dout {}
    set emf {}
    set supply {}
    set segment 0
    set late_segment 0
    expr {srand(5)}
    for {set i 0} {$i * 1e-6 <= $stop} {incr i} {
        set t [expr {$i * 1e-6}]
        set value [pwl $points $t segment]
        set late [pwl $points [expr {$t - $delay}] late_segment]
        set bit [expr {$late > 0}]
        foreach window $windows {
            lassign $window a b
            if {$t > $a && $t <= $b} {
                set bit [expr {!$bit}]
            }
        }
        if {$invert} {
            set bit [expr {!$bit}]
        }
        lappend times $t
        lappend dout [expr {$bit ? $vdd : 0.0}]
        lappend emf [expr {$value + $emf_noise * (rand() - 0.5)}]
        lappend supply $vdd
    }
    return [dict create time $times dout $dout emf $emf vdd $supply]
}

# Value at t of PWL points given as a flat list, for times that only grow;
# the variable named by segment keeps the place between calls.
proc pwl {points t segment} {
    upvar 1 $segment k
    set last [expr {[llength $points] / 2 - 1}]
    if {$t <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    while {$k < $last && [lindex $points [expr {2 * $k + 2}]] < $t} {
        incr k
    }
    if {$k >= $last} {
        return [lindex $points end]
    }
    set t0 [lindex $points [expr {2 * $k}]]
    set v0 [lindex $points [expr {2 * $k + 1}]]
    set t1 [lindex $points [expr {2 * $k + 2}]]
    set v1 [lindex $points [expr {2 * $k + 3}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc counts {result} {
    return [list [dict get $result frames] [dict get $result frame_errors] \
        [dict get $result halfbit_errors] [dict get $result bit_errors]]
}

set batch4k [frames::batch 3 20e-6 4000 2e-3]
set batch2k [frames::batch 2 10e-6 2000 2e-3]

# KNOWN ANSWERS

test model-1 {every half-bit right at 4 kbit/s, delay read back} -body {
    set result [check_frame::evaluate_model [model_run $batch4k 5.3e-6] $batch4k]
    list {*}[counts $result] [lmap d [dict get $result delays] {format %.1f [expr {$d * 1e6}]}]
} -result {3 0 0 0 {5.5 5.5 5.5}}

test model-2 {every half-bit right at 2 kbit/s with a delay twice as long} -body {
    set result [check_frame::evaluate_model [model_run $batch2k 10.3e-6] $batch2k]
    list {*}[counts $result] [lmap d [dict get $result delays] {format %.1f [expr {$d * 1e6}]}]
} -result {2 0 0 0 {10.5 10.5}}

test model-3 {a wrong second half breaks its own bit and the next} -body {
    counts [check_frame::evaluate_model [model_run $batch4k 5.3e-6 {flips {{1 21}}}] $batch4k]
} -result {3 1 1 2}

test model-4 {a wrong first half breaks its own bit alone} -body {
    counts [check_frame::evaluate_model [model_run $batch4k 5.3e-6 {flips {{1 20}}}] $batch4k]
} -result {3 1 1 1}

test model-5 {wrong half-bits in two frames, in either order; a wrong pair breaks both bits} -body {
    list [counts [check_frame::evaluate_model [model_run $batch4k 5.3e-6 {flips {{0 30} {2 11} {2 12}}}] $batch4k]] \
        [counts [check_frame::evaluate_model [model_run $batch4k 5.3e-6 {flips {{2 12} {2 11} {0 30}}}] $batch4k]]
} -result {{3 2 3 3} {3 2 3 3}}

test model-6 {an inverted output receives nothing: every half-bit and bit wrong} -body {
    set result [check_frame::evaluate_model [model_run $batch4k 5.3e-6 {invert 1}] $batch4k]
    list {*}[counts $result] [llength [dict get $result delays]]
} -result {3 3 150 75 0}

test model-7 {the last half-bit of a frame is checked} -body {
    counts [check_frame::evaluate_model [model_run $batch2k 10.3e-6 {flips {{1 49}}}] $batch2k]
} -result {2 1 1 1}

# DECODING AND BATCHES

test model-8 {decoding inverts the half-bits of a frame} -body {
    set bits [frames::bits]
    expr {[frames::decode [frames::halfbit_levels $bits]] eq $bits}
} -result 1

test model-9 {a bit without its middle transition decodes as x} -body {
    frames::decode {-1 1 1 1 -1 1}
} -result {1 x 0}

test model-10 {an odd number of half-bits is an error} -body {
    frames::decode {1 -1 1}
} -returnCodes error -result {3 half-bits are no whole number of bits}

test model-11 {a batch spaces its frames by the frame gap} -body {
    lmap frame [frames::batch 3 1e-6 4000 2e-3] {
        format %.2f [expr {[dict get $frame start] * 1e3}]
    }
} -result {2.00 9.25 16.50}

test model-12 {a batch needs frames, amplitude and rate} -body {
    frames::batch 0 1e-6 4000 2e-3
} -returnCodes error -result {a batch needs frames, an amplitude and a rate}

# BROKEN RUNS

test model-13 {an EMF with noise on it is not the clean column} -body {
    check_frame::evaluate_model [model_run $batch4k 5.3e-6 {emf_noise 10e-6}] $batch4k
} -returnCodes error -match glob -result {EMF in frame 0 half-bit *}

test model-14 {a run that ends before its last frame is an error} -body {
    check_frame::evaluate_model [waveform::read [file join $cases model_short.dat]] $batch4k
} -returnCodes error -match glob -result {the run ends at 3.0e-3 s, before its last frame}

test model-15 {a missing DOUT column is an error} -body {
    check_frame::evaluate_model [waveform::read [file join $cases model_no_dout.dat]] $batch4k
} -returnCodes error -result {the waveform has no column 'dout'}

test model-16 {a garbled number is an error} -body {
    waveform::read [file join $cases model_garbled.dat]
} -returnCodes error -match glob -result {*line 4: '2,0e-05' is not a number}

test model-17 {no frames is an error} -body {
    check_frame::evaluate_model [model_run $batch4k 5.3e-6] {}
} -returnCodes error -result {no frames to check}

cleanupTests
