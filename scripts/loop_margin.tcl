#!/usr/bin/env tclsh
# Phase margin of amp1 and amp2 by Tian's method. For each amplifier the bench
# writes loop_ampN_v.dat (voltage injection: va on the amplifier side of the
# probe, vb on the load side) and loop_ampN_i.dat (current injection into the
# load side: ip, the current through the probe from the amplifier side).

set here [file dirname [info script]]
source [file join $here waveform.tcl]
source [file join $here report.tcl]

namespace eval loop_margin {}

proc loop_margin::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc loop_margin::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br * $br + $bi * $bi)}]
    if {$d == 0} {
        error "division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc loop_margin::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# Tv = -va/vb and Ti = -ip/(ip + 1) give T = (Tv Ti - 1)/(Tv + Ti + 2). Both
# halves are multiplied by (ip + 1) here, so that a driver with no output
# impedance (ip = -1, Ti infinite) gives T = Tv instead of a division by zero.
proc loop_margin::loop_gain {va vb ip} {
    set tv [divide [list [expr {-[lindex $va 0]}] [expr {-[lindex $va 1]}]] $vb]
    set ip1 [add $ip {1 0}]
    set numerator [add [multiply [multiply $tv $ip] {-1 0}] [multiply $ip1 {-1 0}]]
    set denominator [add [add [multiply $tv $ip1] $ip] {2 0}]
    return [divide $numerator $denominator]
}

# Returns the phase margin in degrees and the crossing frequency in Hz, from
# the first point where |T| falls through 1. The phase is unwrapped from the
# first frequency on.
proc loop_margin::margin {frequencies gains} {
    set magnitudes {}
    set phases {}
    set previous ""
    foreach t $gains {
        lassign $t re im
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1} {
        error "the loop gain is below 1 at the lowest frequency"
    }
    for {set j 1} {$j < [llength $frequencies]} {incr j} {
        if {[lindex $magnitudes $j] <= 1} {
            set i [expr {$j - 1}]
            set m0 [expr {log10([lindex $magnitudes $i])}]
            set m1 [expr {log10([lindex $magnitudes $j])}]
            set share [expr {$m0 / ($m0 - $m1)}]
            set f0 [expr {log10([lindex $frequencies $i])}]
            set f1 [expr {log10([lindex $frequencies $j])}]
            set crossing [expr {10 ** ($f0 + ($f1 - $f0) * $share)}]
            set phase [expr {[lindex $phases $i] + ([lindex $phases $j] - [lindex $phases $i]) * $share}]
            return [list [expr {180.0 + $phase}] $crossing]
        }
    }
    error "the loop gain does not fall to 1 within the sweep"
}

proc loop_margin::evaluate {voltage current} {
    set frequencies [waveform::column $voltage frequency]
    if {$frequencies ne [waveform::column $current frequency]} {
        error "the two injections were not run at the same frequencies"
    }
    set gains {}
    foreach var [waveform::column $voltage va_re] vai [waveform::column $voltage va_im] \
            vbr [waveform::column $voltage vb_re] vbi [waveform::column $voltage vb_im] \
            ipr [waveform::column $current ip_re] ipi [waveform::column $current ip_im] {
        lappend gains [loop_gain [list $var $vai] [list $vbr $vbi] [list $ipr $ipi]]
    }
    return [margin $frequencies $gains]
}

# Arguments: the amplifiers to read (amp1, amp2; both where none is named),
# then an optional run folder.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    set amplifiers {}
    while {[llength $argv] > 0 && [regexp {^amp[0-9]$} [lindex $argv 0]]} {
        lappend amplifiers [lindex $argv 0]
        set argv [lrange $argv 1 end]
    }
    if {[llength $amplifiers] == 0} {
        set amplifiers {amp1 amp2}
    }
    report::run loop_margin $argv {
        set figures [dict create]
        foreach amplifier $::amplifiers {
            lassign [loop_margin::evaluate \
                [waveform::read [file join $folder loop_${amplifier}_v.dat]] \
                [waveform::read [file join $folder loop_${amplifier}_i.dat]]] margin crossing
            dict set figures pm_${amplifier}_deg [format %.2f $margin]
            dict set figures crossing_${amplifier}_khz [format %.2f [expr {$crossing / 1e3}]]
        }
        set figures
    }
}
