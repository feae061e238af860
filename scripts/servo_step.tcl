#!/usr/bin/env tclsh
# Overshoot of out2 after an EMF step, from servo.dat (time, out2 and emf, both
# against VREF, TRIM_DONE and vdd). The final value is the mean of the last
# 0.5 ms, and the record must have settled there to within 0.1% of the peak.

set here [file dirname [info script]]
source [file join $here waveform.tcl]
source [file join $here report.tcl]

namespace eval servo_step {
    variable final_window 0.5e-3
    variable after_done 1e-3   ;# TRIM_DONE to the start of the quiet window
}

proc servo_step::mean {times values from} {
    set area 0.0
    set span 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from} {
            continue
        }
        set t0 [expr {max($t0, $from)}]
        set v0 [waveform::value_at $times $values $t0]
        set v1 [lindex $values $i]
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set span [expr {$span + $t1 - $t0}]
    }
    if {$span <= 0} {
        error "no points in the final window"
    }
    return [expr {$area / $span}]
}

proc servo_step::evaluate {columns} {
    variable final_window
    set times [waveform::column $columns time]
    set out2 [waveform::column $columns out2]
    set emf [waveform::column $columns emf]

    set step [expr {[lindex $emf end] - [lindex $emf 0]}]
    if {$step == 0} {
        error "the EMF has no step"
    }
    set direction [expr {$step > 0 ? 1 : -1}]
    set half [expr {[lindex $emf 0] + $step / 2.0}]
    set t_step [waveform::first_crossing $times $emf $half $direction [lindex $times 0] [lindex $times end]]
    if {$t_step eq ""} {
        error "the EMF step was not found"
    }

    set end [lindex $times end]
    set final [mean $times $out2 [expr {$end - $final_window}]]

    set peak_index ""
    set peak 0.0
    for {set i 0} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < $t_step} {
            continue
        }
        set excursion [expr {$direction * ([lindex $out2 $i] - $final)}]
        if {$peak_index eq "" || $excursion > $peak} {
            set peak $excursion
            set peak_index $i
        }
    }
    if {$peak <= 0} {
        error "out2 did not move in the direction of the step"
    }

    set early [waveform::value_at $times $out2 [expr {$end - $final_window}]]
    if {abs($early - [lindex $out2 end]) > 1e-3 * $peak} {
        error "out2 has not settled by the end of the record"
    }

    set past 0.0
    for {set i $peak_index} {$i < [llength $times]} {incr i} {
        set past [expr {max($past, -$direction * ([lindex $out2 $i] - $final))}]
    }
    return [dict create overshoot_pct [format %.3f [expr {100.0 * $past / $peak}]] \
        peak_mv [format %.2f [expr {1e3 * $peak}]]]
}

# Largest distance of out2 from VREF between 1 ms after TRIM_DONE rises and
# the start of the EMF step: acquisition is over when TRIM_DONE is high.
proc servo_step::after_done {columns} {
    variable after_done
    set times [waveform::column $columns time]
    set out2 [waveform::column $columns out2]
    set emf [waveform::column $columns emf]
    set done [waveform::column $columns done]
    set vdd [waveform::column $columns vdd]

    set rise [waveform::first_crossing $times $done [waveform::halves $vdd] 1 [lindex $times 0] [lindex $times end]]
    if {$rise eq ""} {
        error "TRIM_DONE never rises"
    }
    set from [expr {$rise + $after_done}]
    set step [expr {[lindex $emf end] - [lindex $emf 0]}]
    if {$step == 0} {
        error "the EMF has no step"
    }
    set onset [expr {[lindex $emf 0] + 0.05 * $step}]
    set to [waveform::first_crossing $times $emf $onset [expr {$step > 0 ? 1 : -1}] \
        [lindex $times 0] [lindex $times end]]
    if {$to eq "" || $to <= $from} {
        error "the EMF steps before acquisition is over"
    }
    set worst 0.0
    foreach t $times v $out2 {
        if {$t >= $from && $t <= $to} {
            set worst [expr {max($worst, abs($v))}]
        }
    }
    return [dict create after_done_mv [format %.2f [expr {1e3 * $worst}]]]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    report::run servo_step $argv {
        set columns [waveform::read [file join $folder servo.dat]]
        dict merge [servo_step::evaluate $columns] [servo_step::after_done $columns]
    }
}
