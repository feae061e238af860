namespace eval ber_noise {
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979
}

# In-place radix-2 FFT of two lists of equal power-of-two length (real and
# imaginary parts), e^(-j 2 pi k n / N). Returns the two lists.
proc ber_noise::fft {re im} {
    variable pi
    set n [llength $re]
    if {$n < 2 || ($n & ($n - 1)) != 0 || [llength $im] != $n} {
        error "FFT length $n is not a power of two"
    }
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $t
            set t [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} {
            set j [expr {$j - $k}]
            set k [expr {$k >> 1}]
        }
        set j [expr {$j + $k}]
    }
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set i $k} {$i < $n} {incr i $size} {
                set m [expr {$i + $half}]
                set xr [lindex $re $m]
                set xi [lindex $im $m]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ar [lindex $re $i]
                set ai [lindex $im $i]
                lset re $m [expr {$ar - $tr}]
                lset im $m [expr {$ai - $ti}]
                lset re $i [expr {$ar + $tr}]
                lset im $i [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# A pair of independent standard normal numbers from Tcl's seeded rand()
# (Box-Muller).
proc ber_noise::normal_pair {} {
    variable pi
    set u [expr {1.0 - rand()}]
    set radius [expr {sqrt(-2.0 * log($u))}]
    set angle [expr {2.0 * $pi * rand()}]
    return [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
}

# Two independent noise series of count points at step seconds, drawn from
# seed: the first with the one-sided density spectrum (V/rtHz) given at the
# ascending frequencies, the second white at white (V/rtHz). Each bin of one
# FFT carries both, one as its real and one as its imaginary part. The series
# are PWL points, and linear interpolation between points scales the density
# by sinc^2(f step), so each bin is raised by that much: up to the Nyquist
# frequency of 1/(2 step) the interpolated series has the density asked for,
# and above it only the interpolation's images remain.
proc ber_noise::synthesise {count step seed frequencies spectrum white} {
    variable pi
    set size 2
    while {$size < $count} {
        set size [expr {$size * 2}]
    }
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $spectrum]} {
        error "the noise spectrum needs two or more points"
    }
    set logs {}
    set levels {}
    foreach f $frequencies v $spectrum {
        if {$f <= 0 || $v <= 0} {
            error "noise spectrum point $f Hz, $v V/rtHz"
        }
        lappend logs [expr {log($f)}]
        lappend levels [expr {log($v)}]
    }
    expr {srand($seed)}

    set re [lrepeat $size 0.0]
    set im [lrepeat $size 0.0]
    set resolution [expr {1.0 / ($size * $step)}]
    set scale [expr {sqrt($size / (2.0 * $step))}]
    set last [expr {[llength $logs] - 1}]
    set point 0
    set nyquist [expr {$size / 2}]
    for {set k 1} {$k <= $nyquist} {incr k} {
        set f [expr {$k * $resolution}]
        set x [expr {log($f)}]
        while {$point < $last - 1 && [lindex $logs [expr {$point + 1}]] < $x} {
            incr point
        }
        # flat beyond the ends of the spectrum
        set x0 [lindex $logs $point]
        set x1 [lindex $logs [expr {$point + 1}]]
        set share [expr {min(max(($x - $x0) / ($x1 - $x0), 0.0), 1.0)}]
        set density [expr {exp([lindex $levels $point] + $share * ([lindex $levels [expr {$point + 1}]] - [lindex $levels $point]))}]
        set argument [expr {$pi * $f * $step}]
        set lift [expr {($argument / sin($argument)) ** 2}]
        set first [expr {$scale * $density * $lift}]
        set second [expr {$scale * $white * $lift}]
        lassign [normal_pair] g1 g2
        lassign [normal_pair] g3 g4
        if {$k == $nyquist} {
            # the Nyquist bin is real in each series
            lset re $k [expr {$first * $g1}]
            lset im $k [expr {$second * $g3}]
            continue
        }
        set ar [expr {$first * $g1 / sqrt(2.0)}]
        set ai [expr {$first * $g2 / sqrt(2.0)}]
        set br [expr {$second * $g3 / sqrt(2.0)}]
        set bi [expr {$second * $g4 / sqrt(2.0)}]
        # bin k is A + jB, bin N-k is conj(A) + j conj(B)
        lset re $k [expr {$ar - $bi}]
        lset im $k [expr {$ai + $br}]
        set mirror [expr {$size - $k}]
        lset re $mirror [expr {$ar + $bi}]
        lset im $mirror [expr {$br - $ai}]
    }

    # inverse transform as the conjugate of the forward one of the conjugate
    set negated {}
    foreach value $im {
        lappend negated [expr {-$value}]
    }
    lassign [fft $re $negated] out_re out_im
    set first_series {}
    set second_series {}
    foreach a [lrange $out_re 0 [expr {$count - 1}]] b [lrange $out_im 0 [expr {$count - 1}]] {
        lappend first_series [expr {$a / $size}]
        lappend second_series [expr {-$b / $size}]
    }
    return [list $first_series $second_series]
}

# Density of the thermal noise of resistance at temperature (C), V/rtHz.
proc ber_noise::thermal {resistance temperature} {
    variable boltzmann
    return [expr {sqrt(4.0 * $boltzmann * ($temperature + 273.15) * $resistance)}]
}

# Writes a series as the time and value lines of an XSPICE filesource.
proc ber_noise::write_series {path step values} {
    set handle [open $path w]
    fconfigure $handle -buffersize 1000000
    set k 0
    foreach value $values {
        puts $handle "[format %.8g [expr {$k * $step}]] [format %.6e $value]"
        incr k
    }
    close $handle
}
