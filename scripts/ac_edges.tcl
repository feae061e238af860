#!/usr/bin/env tclsh
# Chain gain at 4 kHz and the -3 dB edges on either side of it, from ac.dat
# (frequency and the linear gain from the EMF to out2).

set here [file dirname [info script]]
source [file join $here waveform.tcl]
source [file join $here report.tcl]

namespace eval ac_edges {
    variable reference 4000.0
    # the coil resonates near 105 kHz, above the 20 kHz that the band must reach
    variable band_top 20000.0
}

proc ac_edges::decibels {values} {
    set result {}
    foreach value $values {
        if {$value <= 0} {
            error "gain $value is not positive"
        }
        lappend result [expr {20.0 * log10($value)}]
    }
    return $result
}

# Gain in dB at one frequency, interpolated on a log frequency axis.
proc ac_edges::gain_db_at {columns frequency} {
    set logs {}
    foreach f [waveform::column $columns frequency] {
        if {$f <= 0} {
            error "frequencies must be positive"
        }
        lappend logs [expr {log10($f)}]
    }
    set gains [decibels [waveform::column $columns gain]]
    return [waveform::value_at $logs $gains [expr {log10($frequency)}]]
}

# Supply rejection referred to the EMF: the EMF's gain to out2 over the
# supply's, in dB.
proc ac_edges::rejection {emf supply frequency} {
    expr {[gain_db_at $emf $frequency] - [gain_db_at $supply $frequency]}
}

# Frequency where the gain in dB reaches level between points i and j,
# interpolated on a log frequency axis.
proc ac_edges::between {frequencies gains i j level} {
    set f0 [expr {log10([lindex $frequencies $i])}]
    set f1 [expr {log10([lindex $frequencies $j])}]
    set g0 [lindex $gains $i]
    set g1 [lindex $gains $j]
    return [expr {10 ** ($f0 + ($f1 - $f0) * ($level - $g0) / ($g1 - $g0))}]
}

# columns: the wide sweep; fine: an optional narrow sweep around the coil's
# resonance, whose peak is too narrow for the wide sweep's steps.
proc ac_edges::evaluate {columns {fine {}}} {
    variable reference
    variable band_top
    set frequencies [waveform::column $columns frequency]
    set gains [decibels [waveform::column $columns gain]]
    if {[lindex $frequencies 0] <= 0} {
        error "frequencies must be positive"
    }

    set at_reference [gain_db_at $columns $reference]
    set level [expr {$at_reference - 3.0}]
    set start [waveform::index_before $frequencies $reference]

    set upper ""
    for {set j [expr {$start + 1}]} {$j < [llength $frequencies]} {incr j} {
        if {[lindex $gains $j] < $level} {
            set upper [between $frequencies $gains [expr {$j - 1}] $j $level]
            break
        }
    }
    set lower ""
    for {set i $start} {$i >= 0} {incr i -1} {
        if {[lindex $gains $i] < $level} {
            set lower [between $frequencies $gains $i [expr {$i + 1}] $level]
            break
        }
    }
    if {$upper eq ""} {
        error "the gain stays within 3 dB of its 4 kHz value up to the end of the sweep"
    }
    if {$lower eq ""} {
        error "the gain stays within 3 dB of its 4 kHz value down to the start of the sweep"
    }

    # HIGHEST GAIN ABOVE THE BAND
    set peak ""
    set candidates [list $frequencies $gains]
    if {$fine ne ""} {
        lappend candidates [waveform::column $fine frequency] \
            [decibels [waveform::column $fine gain]]
    }
    foreach {sweep_frequencies sweep_gains} $candidates {
        foreach f $sweep_frequencies gain $sweep_gains {
            if {$f > $band_top && ($peak eq "" || $gain > [lindex $peak 1])} {
                set peak [list $f $gain]
            }
        }
    }
    if {$peak eq ""} {
        error "the sweep ends below [expr {$band_top / 1e3}] kHz"
    }
    lassign $peak peak_frequency peak_gain
    return [dict create gain_4k_db [format %.3f $at_reference] \
        upper_khz [format %.3f [expr {$upper / 1e3}]] lower_hz [format %.2f $lower] \
        peak_db [format %.2f [expr {$peak_gain - $at_reference}]] \
        peak_khz [format %.1f [expr {$peak_frequency / 1e3}]]]
}

# Every figure of the ac bench's run folder: the main sweeps, the sweeps with
# 2 fF from out2 to INP, the supply's sweep and the run with 2 Ohm in the
# VREF return.
proc ac_edges::report {folder} {
    variable reference
    foreach name {ac ac_peak ac_couple ac_couple_peak psr ac_return} {
        set data($name) [waveform::read [file join $folder $name.dat]]
    }
    set figures [evaluate $data(ac) $data(ac_peak)]
    set coupled [evaluate $data(ac_couple) $data(ac_couple_peak)]
    dict set figures peak_couple_db [dict get $coupled peak_db]
    dict set figures peak_couple_khz [dict get $coupled peak_khz]
    foreach frequency {4000 20000} {
        set rejection [rejection $data(ac) $data(psr) $frequency]
        dict set figures psr_[expr {$frequency / 1000}]k_db [format %.2f $rejection]
    }
    set shift [expr {[gain_db_at $data(ac_return) $reference] - [gain_db_at $data(ac) $reference]}]
    dict set figures return_shift_db [format %.4f $shift]
    return $figures
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    report::run ac_edges $argv {
        ac_edges::report $folder
    }
}
