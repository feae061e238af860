#!/usr/bin/env tclsh
# Half-bit checker of the frame bench. Reads frame.dat from SIGNOFF_DIR (or
# the folder given as argument) and prints its figures as name = number.

set here [file dirname [info script]]
source [file join $here waveform.tcl]
source [file join $here frames.tcl]
source [file join $here report.tcl]

namespace eval check_frame {}

proc check_frame::logic_at {times values vdd t} {
    set v [waveform::value_at $times $values $t]
    set half [expr {[waveform::value_at $times $vdd $t] / 2.0}]
    return [expr {$v > $half}]
}

# Chain delay of one frame: mean time from each sign change of the EMF in the
# preamble to the first crossing of DOUT in the same direction within that
# half-bit. Returns the delays found, one an edge that DOUT followed.
proc check_frame::preamble_delays {times dout thresholds frame} {
    set half [dict get $frame half]
    set delays {}
    foreach edge [frames::preamble_edges $frame] {
        lassign $edge t direction
        set crossing [waveform::first_crossing $times $dout $thresholds $direction $t [expr {$t + $half}]]
        if {$crossing ne ""} {
            lappend delays [expr {$crossing - $t}]
        }
    }
    return $delays
}

# Time that hold spends below half the supply from the fourth CLK edge after
# TRIM_START rises, one cycle after the search has taken hold, until
# TRIM_START falls.
proc check_frame::hold_gap {times hold vdd} {
    set from [expr {$frames::start_rise + 4 * $frames::clock_period + $frames::clock_delay}]
    set to $frames::start_fall
    set gap 0.0
    set last [expr {[llength $times] - 1}]
    for {set i [waveform::index_before $times $from]} {$i < $last} {incr i} {
        set t0 [expr {max([lindex $times $i], $from)}]
        set t1 [expr {min([lindex $times [expr {$i + 1}]], $to)}]
        if {[lindex $times $i] >= $to} {
            break
        }
        if {$t1 <= $t0} {
            continue
        }
        set d0 [expr {[waveform::value_at $times $hold $t0] - [waveform::value_at $times $vdd $t0] / 2.0}]
        set d1 [expr {[waveform::value_at $times $hold $t1] - [waveform::value_at $times $vdd $t1] / 2.0}]
        if {$d0 < 0 && $d1 < 0} {
            set gap [expr {$gap + $t1 - $t0}]
        } elseif {$d0 < 0 || $d1 < 0} {
            set low [expr {min($d0, $d1)}]
            set gap [expr {$gap + ($t1 - $t0) * $low / ($low - max($d0, $d1))}]
        }
    }
    return $gap
}

# Smallest distance from any of the sample times to an edge of DOUT between
# from and to, or an empty string where DOUT has no edge there.
proc check_frame::edge_margin {times dout thresholds samples from to} {
    set edges {}
    set last [expr {[llength $times] - 1}]
    for {set i [waveform::index_before $times $from]} {$i < $last && [lindex $times $i] <= $to} {incr i} {
        foreach direction {1 -1} {
            set t [waveform::crossing_after $times $dout $thresholds $direction $i]
            if {$t ne ""} {
                lappend edges $t
            }
        }
    }
    if {[llength $edges] == 0} {
        return ""
    }
    set margin Inf
    foreach sample $samples {
        foreach edge $edges {
            set margin [expr {min($margin, abs($sample - $edge))}]
        }
    }
    return $margin
}

# One frame of a run: the EMF checked at every half-bit centre against the
# frame's levels, the chain delay from its preamble, and DOUT sampled at each
# half-bit centre after that delay. Returns a dict with correct (half-bits
# right), sent and sampled (strings of 0 and 1, sampled empty where DOUT did
# not follow the preamble at all), and delay and margin (seconds) where found.
proc check_frame::frame {times dout emf vdd thresholds frame} {
    set name [dict get $frame name]
    set half [dict get $frame half]
    set start [dict get $frame start]
    set amplitude [dict get $frame amplitude]

    set k 0
    foreach level [dict get $frame levels] {
        set t [expr {$start + ($k + 0.5) * $half}]
        set value [waveform::value_at $times $emf $t]
        if {abs($value - $level * $amplitude) > 0.05 * $amplitude} {
            error "EMF in frame $name half-bit $k is $value, not [expr {$level * $amplitude}]"
        }
        incr k
    }

    set result [dict create correct 0 sampled ""]
    set sent ""
    foreach level [dict get $frame levels] {
        append sent [expr {$level > 0}]
    }
    dict set result sent $sent
    set delays [preamble_delays $times $dout $thresholds $frame]
    if {[llength $delays] == 0} {
        return $result
    }
    set delay [expr {[::tcl::mathop::+ {*}$delays] / [llength $delays]}]
    dict set result delay $delay
    set correct 0
    set sampled ""
    set samples {}
    set k 0
    foreach level [dict get $frame levels] {
        set t [expr {$start + ($k + 0.5) * $half + $delay}]
        lappend samples $t
        set bit [logic_at $times $dout $vdd $t]
        append sampled $bit
        if {$bit == ($level > 0)} {
            incr correct
        }
        incr k
    }
    dict set result correct $correct
    dict set result sampled $sampled
    set margin [edge_margin $times $dout $thresholds $samples $start \
        [expr {[dict get $frame stop] + $delay + $half}]]
    if {$margin ne ""} {
        dict set result margin $margin
    }
    return $result
}

# Returns a dict of figures. A frame whose preamble DOUT did not follow at all
# was not received: all its half-bits count as wrong and it has no delay.
# Where decoded_name is given, that variable of the caller gets a line a frame
# with the half-bits sent and those sampled on DOUT.
proc check_frame::evaluate {columns {decoded_name ""}} {
    if {$decoded_name ne ""} {
        upvar 1 $decoded_name decoded
    }
    set decoded {}
    set times [waveform::column $columns time]
    set dout [waveform::column $columns dout]
    set emf [waveform::column $columns emf]
    set vdd [waveform::column $columns vdd]
    set thresholds [waveform::halves $vdd]

    set figures [dict create]
    dict set figures hold_gap_ms [format %.3f [expr {1e3 * [hold_gap $times \
        [waveform::column $columns hold] $vdd]}]]
    dict set figures done_lead_ms [format %.3f [expr {1e3 * [waveform::lead_before_clock_stop \
        $times [waveform::column $columns done] [waveform::column $columns clk] $vdd]}]]
    set total 0
    foreach frame [frames::schedule] {
        set name [dict get $frame name]
        set result [frame $times $dout $emf $vdd $thresholds $frame]
        if {[dict exists $result delay]} {
            dict set figures delay_${name}_us [format %.2f [expr {[dict get $result delay] * 1e6}]]
        }
        if {[dict exists $result margin]} {
            dict set figures margin_${name}_us [format %.2f [expr {[dict get $result margin] * 1e6}]]
        }
        set correct [dict get $result correct]
        set sent [dict get $result sent]
        set sampled [dict get $result sampled]
        dict set figures ok_$name $correct
        incr total $correct
        if {$sampled eq ""} {
            set sampled "(not received)"
        }
        lappend decoded "$name sent    $sent" "$name sampled $sampled" "$name $correct of [string length $sent] right"
    }
    dict set figures halfbits_ok $total
    return $figures
}

# Entry for runs of the Verilog-A chain: columns time, dout, emf (the clean
# EMF, without the noise that the run adds behind it) and vdd, and frames a
# list of frame dicts (frames::batch). No TRIM_DONE, CLK or hold is read.
# Bits are decoded from the sampled half-bits; a frame not received has every
# half-bit and bit wrong. Returns frames, frame_errors (frames with any
# half-bit wrong), halfbit_errors and bit_errors, and a list of the delays
# found under delays.
proc check_frame::evaluate_model {columns frames} {
    set times [waveform::column $columns time]
    set dout [waveform::column $columns dout]
    set emf [waveform::column $columns emf]
    set vdd [waveform::column $columns vdd]
    set thresholds [waveform::halves $vdd]
    if {[llength $frames] == 0} {
        error "no frames to check"
    }
    if {[dict get [lindex $frames end] stop] + [dict get [lindex $frames end] half] > [lindex $times end]} {
        error "the run ends at [lindex $times end] s, before its last frame"
    }

    set frame_errors 0
    set halfbit_errors 0
    set bit_errors 0
    set delays {}
    set bits [frames::bits]
    foreach frame $frames {
        set result [frame $times $dout $emf $vdd $thresholds $frame]
        set sent [dict get $result sent]
        set sampled [dict get $result sampled]
        if {$sampled eq ""} {
            incr frame_errors
            incr halfbit_errors [string length $sent]
            incr bit_errors [llength $bits]
            continue
        }
        lappend delays [dict get $result delay]
        set wrong [expr {[string length $sent] - [dict get $result correct]}]
        if {$wrong > 0} {
            incr frame_errors
            incr halfbit_errors $wrong
        }
        set levels {}
        foreach bit [split $sampled ""] {
            lappend levels [expr {$bit ? 1 : -1}]
        }
        foreach decoded [frames::decode $levels] bit $bits {
            if {$decoded ne $bit} {
                incr bit_errors
            }
        }
    }
    return [dict create frames [llength $frames] frame_errors $frame_errors \
        halfbit_errors $halfbit_errors bit_errors $bit_errors delays $delays]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    report::run check_frame $argv {
        set figures [check_frame::evaluate [waveform::read [file join $folder frame.dat]] decoded]
        set handle [open [file join $folder frame_halfbits.txt] w]
        puts $handle [join $decoded \n]
        close $handle
        set figures
    }
}
