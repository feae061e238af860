package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 none
source [file join $root scripts model_bench.tcl]
source [file join $root scripts ber_noise.tcl]
source [file join $root scripts ber.tcl]

proc single_pole {gain edge} {
    set frequencies {}
    set magnitudes {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {10.0 * 10 ** ($k / 20.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {$gain / sqrt(1.0 + ($f / $edge) ** 2)}]
    }
    return [list $frequencies $magnitudes]
}

proc rounded {value digits} {
    return [format %.${digits}g $value]
}

# STAGE FIT

test stage-1 {a single pole gives its gain and gain-bandwidth back} -body {
    set fit [model_bench::stage_fit {*}[single_pole 150.0 50e3]]
    list [rounded [dict get $fit gain] 4] [rounded [dict get $fit gbw] 3]
} -result {150 7.5e+06}

test stage-2 {an edge twice as high doubles the gain-bandwidth} -body {
    set fit [model_bench::stage_fit {*}[single_pole 150.0 100e3]]
    rounded [dict get $fit gbw] 3
} -result {1.5e+07}

test stage-3 {a response flat to the end of the sweep is an error} -body {
    model_bench::stage_fit {10 100 1000 10000 100000} {159 159 159 159 159}
} -returnCodes error -match glob -result {the stage stays within 3 dB*}

# NOISE FIT

proc noise_points {white flicker} {
    set frequencies {}
    set densities {}
    foreach f {10 31.6 100 316 1000 3160 10000 31600} {
        lappend frequencies $f
        lappend densities [expr {sqrt($white ** 2 + $flicker / $f)}]
    }
    return [list $frequencies $densities]
}

test noise-1 {white and flicker parts come back, in either order of points} -body {
    lassign [noise_points 15e-9 4e-13] frequencies densities
    set fit [model_bench::noise_fit $frequencies $densities {100 20000}]
    set back [model_bench::noise_fit [lreverse $frequencies] [lreverse $densities] {100 20000}]
    list [rounded [dict get $fit vn_white] 3] [rounded [dict get $fit vn_flicker] 3] \
        [rounded [dict get $back vn_white] 3] [rounded [dict get $back vn_flicker] 3]
} -result {1.5e-08 4e-13 1.5e-08 4e-13}

test noise-2 {too few points in the band is an error} -body {
    lassign [noise_points 15e-9 4e-13] frequencies densities
    model_bench::noise_fit $frequencies $densities {5000 20000}
} -returnCodes error -match glob -result {fewer than three noise points*}

test noise-3 {a zero density is an error} -body {
    model_bench::noise_fit {100 1000 10000} {1e-8 0 1e-8} {100 20000}
} -returnCodes error -result {noise density 0 at 1000 Hz}

# NOISE SYNTHESIS

proc rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

test synthesis-1 {band-limited noise has the power of its spectrum, the second series its white} -body {
    # 20 nV/rtHz to 50 kHz, then 100 times lower: 4.47 uV rms; 1 nV white
    # lifted by the interpolation's sinc^2 over 500 kHz gives 1.02 uV
    lassign [ber_noise::synthesise 65536 1e-6 3 {1 50e3 50.1e3 1e6} {20e-9 20e-9 0.2e-9 0.2e-9} 1e-9] a b
    list [format %.1f [expr {[rms $a] * 1e6}]] [format %.1f [expr {[rms $b] * 1e6}]]
} -result {4.5 1.0}

test synthesis-2 {a fixed seed repeats, another does not} -body {
    set one [lindex [ber_noise::synthesise 1024 1e-6 7 {1 1e6} {1e-8 1e-8} 1e-9] 0]
    set again [lindex [ber_noise::synthesise 1024 1e-6 7 {1 1e6} {1e-8 1e-8} 1e-9] 0]
    set other [lindex [ber_noise::synthesise 1024 1e-6 8 {1 1e6} {1e-8 1e-8} 1e-9] 0]
    list [expr {$one eq $again}] [expr {$one eq $other}]
} -result {1 0}

test synthesis-3 {the FFT of a cosine has its two lines} -body {
    set re {}
    for {set n 0} {$n < 16} {incr n} {
        lappend re [expr {cos(2 * 3.14159265358979 * 3 * $n / 16)}]
    }
    lassign [ber_noise::fft $re [lrepeat 16 0.0]] real
    lmap value $real {expr {round($value)}}
} -result {0 0 0 8 0 0 0 0 0 0 0 0 0 8 0 0}

test synthesis-4 {an FFT length that is no power of two is an error} -body {
    ber_noise::fft {1 2 3} {0 0 0}
} -returnCodes error -result {FFT length 3 is not a power of two}

# SENSITIVITY

test sensitivity-1 {interpolated on log FER, in either order of points} -body {
    list [ber::sensitivity {{10e-6 1e-2} {12e-6 1e-4}} 1e-3] \
        [ber::sensitivity {{12e-6 1e-4} {10e-6 1e-2}} 1e-3]
} -result {{11.0 uV (interpolated)} {11.0 uV (interpolated)}}

test sensitivity-2 {bounded where the upper amplitude has no error} -body {
    ber::sensitivity {{10e-6 1e-2} {12e-6 0}} 1e-3
} -result {between 10.0 and 12.0 uV (no frame error at the upper one)}

test sensitivity-3 {bounded where the target is not crossed} -body {
    list [ber::sensitivity {{10e-6 1e-2} {12e-6 5e-3}} 1e-3] [ber::sensitivity {{10e-6 0} {12e-6 0}} 1e-3]
} -result {{above 12.0 uV} {at or below 10.0 uV}}

cleanupTests
