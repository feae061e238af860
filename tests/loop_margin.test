package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_margin.tcl]

# SYNTHETIC PROBE DATA
# A loop gain T(f) = A0 / ((1 + jf/p1)(1 + jf/p2)), put into a two-port with
# y11 = 1, y21 = 0, y22 = 0.25 and y12 = T (y11 + y22), and the two probe runs
# solved by hand: voltage injection va = (y12 + y22)/S, vb = -y11/S; current
# injection ip = -(y11 + y12)/S, with S = y11 + y12 + y22.

proc loop_gain {f a0 p1 p2} {
    set z [loop_margin::multiply [list 1 [expr {$f / $p1}]] [list 1 [expr {$f / $p2}]]]
    return [loop_margin::divide [list $a0 0] $z]
}

proc probes {f a0 p1 p2} {
    set t [loop_gain $f $a0 $p1 $p2]
    set y11 {1 0}
    set y22 {0.25 0}
    set y12 [loop_margin::multiply $t [loop_margin::add $y11 $y22]]
    set s [loop_margin::add [loop_margin::add $y11 $y12] $y22]
    set va [loop_margin::divide [loop_margin::add $y12 $y22] $s]
    set vb [loop_margin::divide {-1 0} $s]
    set ip [loop_margin::divide [loop_margin::multiply {-1 0} [loop_margin::add $y11 $y12]] $s]
    return [list $va $vb $ip]
}

proc runs {a0 p1 p2} {
    set voltage [dict create frequency {} va_re {} va_im {} vb_re {} vb_im {}]
    set current [dict create frequency {} ip_re {} ip_im {}]
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {100.0 * 10 ** ($k / 40.0)}]
        lassign [probes $f $a0 $p1 $p2] va vb ip
        dict lappend voltage frequency $f
        dict lappend voltage va_re [lindex $va 0]
        dict lappend voltage va_im [lindex $va 1]
        dict lappend voltage vb_re [lindex $vb 0]
        dict lappend voltage vb_im [lindex $vb 1]
        dict lappend current frequency $f
        dict lappend current ip_re [lindex $ip 0]
        dict lappend current ip_im [lindex $ip 1]
    }
    return [list $voltage $current]
}

# Phase margin straight from the formula, crossing found by bisection.
proc expected {a0 p1 p2} {
    set a 2.0
    set b 9.0
    for {set n 0} {$n < 100} {incr n} {
        set m [expr {($a + $b) / 2}]
        lassign [loop_gain [expr {10 ** $m}] $a0 $p1 $p2] re im
        if {hypot($re, $im) > 1} {
            set a $m
        } else {
            set b $m
        }
    }
    set fc [expr {10 ** $a}]
    return [list [expr {180 - atan($fc / $p1) * 180 / acos(-1) - atan($fc / $p2) * 180 / acos(-1)}] $fc]
}

proc write_runs {folder name runs} {
    foreach suffix {v i} data $runs {
        set handle [open [file join $folder loop_${name}_$suffix.dat] w]
        set names [dict keys $data]
        puts $handle $names
        set count [llength [dict get $data frequency]]
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            foreach n $names {
                lappend row [format %.12e [lindex [dict get $data $n] $i]]
            }
            puts $handle $row
        }
        close $handle
    }
}

# KNOWN ANSWERS

test loop-1 {the margin of a two-pole loop} -body {
    lassign [loop_margin::evaluate {*}[runs 1000.0 1000.0 2e6]] margin crossing
    lassign [expected 1000.0 1000.0 2e6] want_margin want_crossing
    list [expr {abs($margin - $want_margin) < 0.2}] [expr {abs($crossing / $want_crossing - 1) < 0.01}]
} -result {1 1}

test loop-2 {a second pole four times lower takes the margin down} -body {
    lassign [loop_margin::evaluate {*}[runs 1000.0 1000.0 0.5e6]] margin
    lassign [expected 1000.0 1000.0 0.5e6] want
    list [expr {abs($margin - $want) < 0.2}] [expr {$want < 45}]
} -result {1 1}

test loop-3 {the command reports each amplifier from its own files, either way round} -body {
    set folder [makeDirectory loop_runs]
    write_runs $folder amp1 [runs 1000.0 1000.0 2e6]
    write_runs $folder amp2 [runs 1000.0 1000.0 0.5e6]
    set first [exec tclsh [file join $root scripts loop_margin.tcl] $folder]
    write_runs $folder amp1 [runs 1000.0 1000.0 0.5e6]
    write_runs $folder amp2 [runs 1000.0 1000.0 2e6]
    set second [exec tclsh [file join $root scripts loop_margin.tcl] $folder]
    regexp {pm_amp1_deg = ([0-9.]+)} $first -> a1
    regexp {pm_amp2_deg = ([0-9.]+)} $first -> a2
    regexp {pm_amp1_deg = ([0-9.]+)} $second -> b1
    regexp {pm_amp2_deg = ([0-9.]+)} $second -> b2
    list [expr {$a1 > $a2}] [expr {$b1 < $b2}] [expr {abs($a1 - $b2) < 0.01}]
} -cleanup {
    removeDirectory loop_runs
} -result {1 1 1}

test loop-9 {an amplifier named alone is read alone, and its files must be there} -body {
    set folder [makeDirectory loop_amp1_only]
    write_runs $folder amp1 [runs 1000.0 1000.0 0.5e6]
    set alone [exec tclsh [file join $root scripts loop_margin.tcl] amp1 $folder]
    set both [catch {exec tclsh [file join $root scripts loop_margin.tcl] $folder} message]
    set other [catch {exec tclsh [file join $root scripts loop_margin.tcl] amp2 $folder}]
    lassign [expected 1000.0 1000.0 0.5e6] want
    regexp {pm_amp1_deg = ([0-9.]+)} $alone -> margin
    list [expr {abs($margin - $want) < 0.2}] [string match *amp2* $alone] $both \
        [string match *loop_amp2_v.dat* $message] $other
} -cleanup {
    removeDirectory loop_amp1_only
} -result {1 0 1 1 1}

test loop-8 {a driver with no output impedance gives the voltage ratio} -body {
    # ip = -1: all injected current flows into the driver, so T = -va/vb
    lassign [loop_margin::loop_gain {2.0 1.0} {-0.01 0.0} {-1 0}] re im
    list [expr {abs($re - 200.0) < 1e-9}] [expr {abs($im - 100.0) < 1e-9}]
} -result {1 1}

# BROKEN RUNS

test loop-4 {a loop gain below 1 at the start is an error} -body {
    loop_margin::evaluate {*}[runs 0.5 1000.0 2e6]
} -returnCodes error -match glob -result {*below 1 at the lowest frequency}

test loop-5 {a loop that never falls to 1 is an error} -body {
    loop_margin::evaluate {*}[runs 1e9 1e9 1e9]
} -returnCodes error -match glob -result {*does not fall to 1 within the sweep}

test loop-6 {runs at different frequencies are an error} -body {
    lassign [runs 1000.0 1000.0 2e6] voltage current
    dict set current frequency [lreplace [dict get $current frequency] 0 0 99.0]
    loop_margin::evaluate $voltage $current
} -returnCodes error -match glob -result {*not run at the same frequencies}

test loop-7 {a missing file makes the command fail} -body {
    set folder [makeDirectory loop_empty]
    list [catch {exec tclsh [file join $root scripts loop_margin.tcl] $folder} message] \
        [string match *loop_amp1_v.dat* $message]
} -cleanup {
    removeDirectory loop_empty
} -result {1 1}

cleanupTests
