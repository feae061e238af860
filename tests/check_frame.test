package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts check_frame.tcl]
set cases [file join $root tests cases]

# SYNTHETIC FRAME RUN
# The EMF comes from the same schedule as the bench. DOUT follows the sign of
# the EMF after a delay that may differ from frame to frame, with 1 us edges
# centred on the delayed middle of each 10 us EMF edge.
# flips lists {frame half-bit} pairs where DOUT is wrong around its sample.

proc pwl_at {points t} {
    set t0 [lindex $points 0]
    set v0 [lindex $points 1]
    if {$t <= $t0} {
        return $v0
    }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

proc frame_of {t} {
    foreach frame [frames::schedule] {
        if {$t >= [dict get $frame start] - 0.5e-3 && $t < [dict get $frame stop] + 0.5e-3} {
            return $frame
        }
    }
    return ""
}

proc synthetic {delays {options {}}} {
    set invert [expr {[dict exists $options invert] ? [dict get $options invert] : 0}]
    set flips [expr {[dict exists $options flips] ? [dict get $options flips] : {}}]
    set done_high [expr {[dict exists $options done] ? [dict get $options done] : 1}]
    set done_at [expr {[dict exists $options done_at] ? [dict get $options done_at] : 10.0e-3}]
    set hold_drop [expr {[dict exists $options hold_drop] ? [dict get $options hold_drop] : {}}]
    set emf_scale [expr {[dict exists $options emf_scale] ? [dict get $options emf_scale] : 1.0}]
    set vdd 1.8
    set emf_points [frames::emf_points]

    set windows {}
    foreach flip $flips {
        lassign $flip name k
        foreach frame [frames::schedule] {
            if {[dict get $frame name] eq $name} {
                set t [expr {[dict get $frame start] + ($k + 0.5) * [dict get $frame half] + [dict get $delays $name]}]
                lappend windows [list [expr {$t - 15e-6}] [expr {$t + 15e-6}]]
            }
        }
    }

    # regular points keep 1 us away from every edge, so that no point falls
    # where the delayed EMF is exactly zero
    set edges {}
    foreach {t v} $emf_points {
        lappend edges $t
        set frame [frame_of $t]
        if {$frame ne ""} {
            set d [dict get $delays [dict get $frame name]]
            foreach shift {-5e-6 0 5e-6} {
                lappend edges [expr {$t + $shift + $d - 0.5e-6}] [expr {$t + $shift + $d + 0.5e-6}]
            }
        }
    }
    foreach window $windows {
        lassign $window a b
        lappend edges $a [expr {$a + 1e-6}] $b [expr {$b + 1e-6}]
    }
    for {set k 0} {$k < 105} {incr k} {
        set rise [expr {50e-6 + $k * 100e-6}]
        lappend edges [expr {$rise - 0.5e-6}] [expr {$rise + 0.5e-6}]
    }
    lappend edges [expr {$done_at - 0.5e-6}] [expr {$done_at + 0.5e-6}]
    foreach t [concat {0.95e-3 3.55e-3} $hold_drop] {
        lappend edges [expr {$t - 0.5e-6}] [expr {$t + 0.5e-6}]
    }
    set edges [lsort -real $edges]
    set grid $edges
    set next 0
    for {set t 0.0} {$t <= [frames::end_time]} {set t [expr {$t + 20e-6}]} {
        while {$next < [llength $edges] && [lindex $edges $next] < $t - 1e-6} {
            incr next
        }
        if {$next < [llength $edges] && abs([lindex $edges $next] - $t) < 1e-6} {
            continue
        }
        lappend grid $t
    }
    set grid [lsort -real -unique $grid]

    set times {}
    set dout {}
    set emf {}
    set supply {}
    set done {}
    set clock {}
    set hold {}
    foreach t $grid {
        if {$t < 0 || $t > [frames::end_time]} {
            continue
        }
        set frame [frame_of $t]
        set d [expr {$frame eq "" ? 0.0 : [dict get $delays [dict get $frame name]]}]
        set late [pwl_at $emf_points [expr {$t - $d}]]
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
        lappend emf [expr {$emf_scale * [pwl_at $emf_points $t]}]
        lappend supply $vdd
        lappend done [expr {($done_high && $t > $done_at) ? $vdd : 0.0}]
        # hold from the start of the search until TRIM_START falls, unless
        # hold_drop gives the span {from to} where it is released
        set held [expr {$t > 0.95e-3 && $t < 3.55e-3}]
        if {[llength $hold_drop] == 2 && $t > [lindex $hold_drop 0] && $t < [lindex $hold_drop 1]} {
            set held 0
        }
        lappend hold [expr {$held ? $vdd : 0.0}]
        set phase [expr {fmod($t - 50e-6, 100e-6)}]
        lappend clock [expr {$t > 50e-6 && $t < 10.5e-3 && $phase < 50e-6 ? $vdd : 0.0}]
    }
    return [dict create time $times dout $dout emf $emf vdd $supply done $done clk $clock hold $hold]
}

proc same_delays {d} {
    return [dict create 20u_4k $d 20u_2k $d 50u_4k $d 50u_2k $d]
}

# KNOWN ANSWERS

test frame-1 {every half-bit right, delay read back} -body {
    set f [check_frame::evaluate [synthetic [same_delays 30e-6]]]
    list [dict get $f halfbits_ok] [dict get $f ok_20u_4k] [dict get $f ok_20u_2k] \
        [dict get $f delay_20u_4k_us] [dict get $f delay_50u_2k_us]
} -result {200 50 50 30.00 30.00}

test frame-2 {a delay twice as long is read as such} -body {
    set f [check_frame::evaluate [synthetic [same_delays 60e-6]]]
    list [dict get $f halfbits_ok] [dict get $f delay_20u_2k_us]
} -result {200 60.00}

test frame-3 {each frame keeps its own delay} -body {
    set f [check_frame::evaluate [synthetic [dict create 20u_4k 45e-6 20u_2k 40e-6 50u_4k 12e-6 50u_2k 8e-6]]]
    list [dict get $f delay_20u_4k_us] [dict get $f delay_20u_2k_us] \
        [dict get $f delay_50u_4k_us] [dict get $f delay_50u_2k_us] [dict get $f halfbits_ok]
} -result {45.00 40.00 12.00 8.00 200}

test frame-4 {an inverted output receives nothing} -body {
    set f [check_frame::evaluate [synthetic [same_delays 30e-6] {invert 1}]]
    list [dict get $f halfbits_ok] [dict exists $f delay_20u_4k_us]
} -result {0 0}

test frame-5 {one wrong half-bit at 20 uV and 2 kbit/s} -body {
    set f [check_frame::evaluate [synthetic [same_delays 30e-6] {flips {{20u_2k 31}}}]]
    list [dict get $f halfbits_ok] [dict get $f ok_20u_4k] [dict get $f ok_20u_2k]
} -result {199 50 49}

test frame-6 {wrong half-bits in two frames, in the other order} -body {
    set f [check_frame::evaluate [synthetic [same_delays 30e-6] {flips {{50u_2k 2} {20u_4k 40} {20u_4k 41}}}]]
    list [dict get $f halfbits_ok] [dict get $f ok_20u_4k] [dict get $f ok_20u_2k] \
        [dict get $f ok_50u_4k] [dict get $f ok_50u_2k]
} -result {197 48 50 50 49}

test frame-7 {a delay near a half-bit puts the samples on the next half-bit} -body {
    set f [check_frame::evaluate [synthetic [same_delays 30e-6]]]
    set g [check_frame::evaluate [synthetic [dict create 20u_4k 30e-6 20u_2k 30e-6 50u_4k 30e-6 50u_2k 30e-6]]]
    expr {[dict get $f halfbits_ok] == [dict get $g halfbits_ok]}
} -result 1

test frame-16 {the decoded half-bits show the wrong one} -body {
    check_frame::evaluate [synthetic [same_delays 30e-6] {flips {{20u_2k 3}}}] decoded
    set sent [lindex [lindex $decoded 3] 2]
    set sampled [lindex [lindex $decoded 4] 2]
    list [string length $sent] [string range $sent 0 5] [string range $sampled 0 5] [lindex $decoded 5]
} -result {50 011001 011101 {20u_2k 49 of 50 right}}

test frame-17 {the margin is the distance from a sample to the nearest edge of DOUT} -body {
    set f [check_frame::evaluate [synthetic [same_delays 30e-6]]]
    set g [check_frame::evaluate [synthetic [same_delays 30e-6] {flips {{20u_2k 31}}}]]
    # DOUT edges lie on the delayed half-bit boundaries, half a half-bit from
    # each sample; a flip switches DOUT over the 1 us after 15 us before its sample
    list [dict get $f margin_20u_4k_us] [dict get $f margin_20u_2k_us] \
        [dict get $g margin_20u_2k_us] [dict get $g margin_20u_4k_us]
} -result {62.50 125.00 14.50 62.50}

# BROKEN RUNS

test frame-8 {TRIM_DONE rising after CLK stops gives a negative lead} -body {
    list [dict get [check_frame::evaluate [synthetic [same_delays 30e-6]]] done_lead_ms] \
        [dict get [check_frame::evaluate [synthetic [same_delays 30e-6] {done_at 10.7e-3}]] done_lead_ms]
} -result {0.450 -0.250}

test frame-18 {hold released before TRIM_START falls is timed} -body {
    list [dict get [check_frame::evaluate [synthetic [same_delays 30e-6]]] hold_gap_ms] \
        [dict get [check_frame::evaluate [synthetic [same_delays 30e-6] {hold_drop {3.2e-3 3.6e-3}}]] hold_gap_ms] \
        [dict get [check_frame::evaluate [synthetic [same_delays 30e-6] {hold_drop {1.5e-3 1.6e-3}}]] hold_gap_ms]
} -result {0.000 0.200 0.100}

test frame-8b {TRIM_DONE that never rises is an error} -body {
    check_frame::evaluate [synthetic [same_delays 30e-6] {done 0}]
} -returnCodes error -result {TRIM_DONE never rises}

test frame-9 {an EMF that is not the schedule's is an error} -body {
    check_frame::evaluate [synthetic [same_delays 30e-6] {emf_scale 2.0}]
} -returnCodes error -match glob -result {EMF in frame 20u_4k*}

test frame-10 {a missing column is an error} -body {
    check_frame::evaluate [waveform::read [file join $cases frame_no_dout.dat]]
} -returnCodes error -result {the waveform has no column 'dout'}

test frame-11 {a garbled number is an error} -body {
    waveform::read [file join $cases frame_garbled.dat]
} -returnCodes error -match glob -result {*line 4: 'nan-ish' is not a number}

test frame-12 {a short row is an error} -body {
    waveform::read [file join $cases frame_short_row.dat]
} -returnCodes error -match glob -result {*line 3 has 4 fields, not 5}

test frame-13 {a file with no header is an error} -body {
    waveform::read [file join $cases frame_no_header.dat]
} -returnCodes error -match glob -result {*has no header of names}

test frame-14 {a scale that goes back is an error} -body {
    waveform::read [file join $cases frame_time_back.dat]
} -returnCodes error -match glob -result {*the scale goes back}

test frame-15 {a missing file makes the command fail} -body {
    set status [catch {exec tclsh [file join $root scripts check_frame.tcl] [file join $cases no_such_folder]} message]
    list $status [string match *frame.dat* $message]
} -result {1 1}

# WAVEFORM HELPERS

test waveform-1 {crossings in either direction, with a varying level} -body {
    set times {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [waveform::first_crossing $times $values 1 1 0 4] \
        [waveform::first_crossing $times $values 1 -1 0 4] \
        [waveform::first_crossing $times $values {1.5 1.5 1.5 0.5 0.5} -1 2 4] \
        [waveform::first_crossing $times $values 1 1 3.2 4]
} -result {0.5 1.5 3.75 {}}

test waveform-2 {interpolation and its range} -body {
    list [waveform::value_at {0 1 2} {0 10 30} 1.5] \
        [catch {waveform::value_at {0 1 2} {0 10 30} 2.5}]
} -result {20.0 1}

cleanupTests
