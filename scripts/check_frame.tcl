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

        set delays [preamble_delays $times $dout $thresholds $frame]
        set correct 0
        set sent ""
        set sampled ""
        foreach level [dict get $frame levels] {
            append sent [expr {$level > 0}]
        }
        if {[llength $delays] > 0} {
            set delay [expr {[::tcl::mathop::+ {*}$delays] / [llength $delays]}]
            dict set figures delay_${name}_us [format %.2f [expr {$delay * 1e6}]]
            set k 0
            set samples {}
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
            set margin [edge_margin $times $dout $thresholds $samples $start \
                [expr {[dict get $frame stop] + $delay + $half}]]
            if {$margin ne ""} {
                dict set figures margin_${name}_us [format %.2f [expr {$margin * 1e6}]]
            }
        }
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

if {[file normalize $argv0] eq [file normalize [info script]]} {
    report::run check_frame $argv {
        set figures [check_frame::evaluate [waveform::read [file join $folder frame.dat]] decoded]
        set handle [open [file join $folder frame_halfbits.txt] w]
        puts $handle [join $decoded \n]
        close $handle
        set figures
    }
}
