package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ac_edges.tcl]

# SYNTHETIC RESPONSES
# Band-pass with one pole at each edge, times an optional coil resonance.

proc response {f gain low high {resonance 0} {q 1}} {
    set x [expr {$f / $low}]
    set y [expr {$f / $high}]
    # |jx / (1 + jx)| / |1 + jy|
    set m [expr {$gain * $x / hypot(1, $x) / hypot(1, $y)}]
    if {$resonance > 0} {
        set r [expr {$f / $resonance}]
        set m [expr {$m / hypot(1 - $r * $r, $r / $q)}]
    }
    return $m
}

proc sweep {args} {
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 280} {incr k} {
        set f [expr {10 ** ($k / 40.0)}]
        lappend frequencies $f
        lappend gains [response $f {*}$args]
    }
    return [dict create frequency $frequencies gain $gains]
}

# Edge found by bisection on the formula itself, for comparison.
proc bisect {low high target args} {
    set a [expr {log10($low)}]
    set b [expr {log10($high)}]
    set fa [expr {20 * log10([response $low {*}$args]) - $target}]
    for {set n 0} {$n < 80} {incr n} {
        set m [expr {($a + $b) / 2}]
        set fm [expr {20 * log10([response [expr {10 ** $m}] {*}$args]) - $target}]
        if {($fm < 0) == ($fa < 0)} {
            set a $m
            set fa $fm
        } else {
            set b $m
        }
    }
    return [expr {10 ** (($a + $b) / 2)}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS

test ac-1 {far edges are read at their poles} -body {
    set f [ac_edges::evaluate [sweep 25000.0 10.0 1e6]]
    # -3.00 dB rather than -3.01 dB puts the upper edge at 0.9977 of its pole
    list [near [dict get $f gain_4k_db] 87.959 0.002] [near [dict get $f lower_hz] 10.0 0.05] \
        [near [dict get $f upper_khz] 997.7 0.5]
} -result {1 1 1}

test ac-2 {a lower edge twice as high is read as such} -body {
    set f [ac_edges::evaluate [sweep 25000.0 20.0 1e6]]
    near [dict get $f lower_hz] 20.0 0.1
} -result 1

test ac-3 {close edges against the gain at 4 kHz} -body {
    set args {25000.0 150.0 32000.0}
    set target [expr {20 * log10([response 4000.0 {*}$args]) - 3}]
    set f [ac_edges::evaluate [sweep {*}$args]]
    list [near [dict get $f lower_hz] [bisect 10.0 4000.0 $target {*}$args] 0.5] \
        [near [dict get $f upper_khz] [expr {[bisect 4000.0 1e6 $target {*}$args] / 1e3}] 0.05]
} -result {1 1}

test ac-4 {a coil peak beyond the upper edge does not move it} -body {
    set args {25000.0 150.0 32000.0 107000.0 67.0}
    set target [expr {20 * log10([response 4000.0 {*}$args]) - 3}]
    set f [ac_edges::evaluate [sweep {*}$args]]
    near [dict get $f upper_khz] [expr {[bisect 4000.0 80000.0 $target {*}$args] / 1e3}] 0.05
} -result 1

test ac-8 {the coil peak above the band is read against 4 kHz} -body {
    set args {25000.0 150.0 32000.0 107000.0 67.0}
    set f [ac_edges::evaluate [sweep {*}$args]]
    set expected 0
    set at 0
    for {set k 0} {$k <= 280} {incr k} {
        set x [expr {10 ** ($k / 40.0)}]
        set gain [response $x {*}$args]
        if {$x > 20000.0 && $gain > $expected} {
            set expected $gain
            set at $x
        }
    }
    set relative [expr {20 * log10($expected / [response 4000.0 {*}$args])}]
    list [near [dict get $f peak_db] $relative 0.01] [near [dict get $f peak_khz] [expr {$at / 1e3}] 0.1] \
        [expr {[dict get $f peak_db] > 10}] [expr {abs([dict get $f peak_khz] - 107) < 3}]
} -result {1 1 1 1}

test ac-11 {a fine sweep around the resonance finds the peak that the wide steps miss} -body {
    set args {25000.0 150.0 32000.0 107000.0 67.0}
    set frequencies {}
    set gains {}
    for {set f 100000.0} {$f <= 114000.0} {set f [expr {$f + 100.0}]} {
        lappend frequencies $f
        lappend gains [response $f {*}$args]
    }
    set wide [ac_edges::evaluate [sweep {*}$args]]
    set both [ac_edges::evaluate [sweep {*}$args] [dict create frequency $frequencies gain $gains]]
    set true [expr {20 * log10([response 107000.0 {*}$args] / [response 4000.0 {*}$args])}]
    list [near [dict get $both peak_db] $true 0.05] [near [dict get $both peak_khz] 107.0 0.1] \
        [expr {[dict get $wide peak_db] < [dict get $both peak_db] - 1}]
} -result {1 1 1}

test ac-9 {with no resonance the peak is the first point above the band and lies below 4 kHz} -body {
    set f [ac_edges::evaluate [sweep 25000.0 150.0 32000.0]]
    list [expr {[dict get $f peak_db] < -1.0}] [near [dict get $f peak_khz] 21.1 0.1]
} -result {1 1}

# BROKEN RUNS

test ac-5 {a sweep that ends inside the band is an error} -body {
    set data [sweep 25000.0 150.0 1e9]
    ac_edges::evaluate $data
} -returnCodes error -match glob -result {*up to the end of the sweep}

test ac-6 {a gain of zero is an error} -body {
    ac_edges::evaluate [dict create frequency {1 10 100 1000 10000} gain {1 1 0 1 1}]
} -returnCodes error -result {gain 0 is not positive}

test ac-10 {a sweep that stops below 20 kHz has no peak above the band} -body {
    set frequencies {}
    set gains {}
    foreach f {1 10 100 1000 4000 10000 15000} {
        lappend frequencies $f
        lappend gains [response $f 1000.0 150.0 8000.0]
    }
    ac_edges::evaluate [dict create frequency $frequencies gain $gains]
} -returnCodes error -result {the sweep ends below 20.0 kHz}

test ac-7 {a missing gain column is an error} -body {
    ac_edges::evaluate [dict create frequency {1 10 100}]
} -returnCodes error -result {the waveform has no column 'gain'}

# SUPPLY REJECTION, KELVIN RUN AND COUPLED RUN

# Writes a sweep in wrdata's form.
proc write_sweep {path data} {
    set handle [open $path w]
    puts $handle "frequency gain"
    foreach f [dict get $data frequency] g [dict get $data gain] {
        puts $handle "$f $g"
    }
    close $handle
}

# Supply gain rising 20 dB a decade from 1/100 of the EMF's band gain at 1 kHz.
proc supply_sweep {gain} {
    set frequencies {}
    set gains {}
    for {set k 80} {$k <= 240} {incr k} {
        set f [expr {10 ** ($k / 40.0)}]
        lappend frequencies $f
        lappend gains [expr {$gain / 100.0 * $f / 1000.0}]
    }
    return [dict create frequency $frequencies gain $gains]
}

proc run_folder {args} {
    set folder [makeDirectory ac_run]
    set main [sweep 25000.0 150.0 32000.0 107000.0 67.0]
    set peak {}
    set fine_f {}
    set fine_g {}
    for {set f 60000.0} {$f <= 180000.0} {set f [expr {$f + 250.0}]} {
        lappend fine_f $f
        lappend fine_g [response $f 25000.0 150.0 32000.0 107000.0 67.0]
    }
    write_sweep [file join $folder ac.dat] $main
    write_sweep [file join $folder ac_peak.dat] [dict create frequency $fine_f gain $fine_g]
    # a damped peak stands for the coupled run
    write_sweep [file join $folder ac_couple.dat] [sweep 25000.0 150.0 32000.0 107000.0 5.0]
    set fine_g {}
    foreach f $fine_f {
        lappend fine_g [response $f 25000.0 150.0 32000.0 107000.0 5.0]
    }
    write_sweep [file join $folder ac_couple_peak.dat] [dict create frequency $fine_f gain $fine_g]
    write_sweep [file join $folder psr.dat] [supply_sweep 25000.0]
    # the return run loses 1% of the gain
    set lower {}
    foreach g [dict get $main gain] {
        lappend lower [expr {$g * 0.99}]
    }
    write_sweep [file join $folder ac_return.dat] [dict create frequency [dict get $main frequency] gain $lower]
    foreach name $args {
        file delete [file join $folder $name]
    }
    return $folder
}

test ac-12 {supply rejection at 4 and 20 kHz against the EMF's gain} -body {
    set f [ac_edges::report [run_folder]]
    # EMF: 25000 times the band shape; supply: 250 x f / 1 kHz
    set at4 [expr {20 * log10([response 4000.0 25000.0 150.0 32000.0 107000.0 67.0] / (250.0 * 4.0))}]
    set at20 [expr {20 * log10([response 20000.0 25000.0 150.0 32000.0 107000.0 67.0] / (250.0 * 20.0))}]
    list [near [dict get $f psr_4k_db] $at4 0.01] [near [dict get $f psr_20k_db] $at20 0.01] \
        [expr {[dict get $f psr_4k_db] > [dict get $f psr_20k_db] + 10}]
} -cleanup {removeDirectory ac_run} -result {1 1 1}

test ac-13 {the return run's loss is negative and read at 4 kHz} -body {
    set f [ac_edges::report [run_folder]]
    near [dict get $f return_shift_db] [expr {20 * log10(0.99)}] 0.0002
} -cleanup {removeDirectory ac_run} -result 1

test ac-14 {the coupled run's peak is read from its own sweeps} -body {
    set f [ac_edges::report [run_folder]]
    # a peak as broad as Q 5 has its highest point on the fine grid, below 107 kHz
    set highest 0
    for {set x 60000.0} {$x <= 180000.0} {set x [expr {$x + 250.0}]} {
        set highest [expr {max($highest, [response $x 25000.0 150.0 32000.0 107000.0 5.0])}]
    }
    set true [expr {20 * log10($highest / [response 4000.0 25000.0 150.0 32000.0 107000.0 5.0])}]
    list [near [dict get $f peak_couple_db] $true 0.01] [expr {[dict get $f peak_db] > [dict get $f peak_couple_db] + 15}]
} -cleanup {removeDirectory ac_run} -result {1 1}

test ac-15 {a missing sweep of the supply is an error} -body {
    ac_edges::report [run_folder psr.dat]
} -cleanup {removeDirectory ac_run} -returnCodes error -match glob -result {no waveform file *psr.dat}

test ac-16 {a missing return run is an error} -body {
    ac_edges::report [run_folder ac_return.dat]
} -cleanup {removeDirectory ac_run} -returnCodes error -match glob -result {no waveform file *ac_return.dat}

cleanupTests
