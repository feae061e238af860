package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts servo_step.tcl]

# SYNTHETIC STEP RESPONSES
# out2 rises to a peak, falls past zero by the given undershoot, returns to
# zero and stays there; the EMF steps at 0.55 ms. sign -1 mirrors both.

proc step {peak undershoot {sign 1} {final 0.0}} {
    set times {0 0.5e-3 0.6e-3 0.7e-3 3e-3 4e-3 6e-3 15e-3}
    set out2 [list 0 0 [expr {0.5 * $peak}] $peak [expr {-$undershoot}] 0 0 0]
    set emf {0 0 10e-6 10e-6 10e-6 10e-6 10e-6 10e-6}
    set scaled_out {}
    set scaled_emf {}
    foreach v $out2 e $emf {
        lappend scaled_out [expr {$sign * $v + $final}]
        lappend scaled_emf [expr {$sign * $e}]
    }
    return [dict create time $times out2 $scaled_out emf $scaled_emf]
}

# KNOWN ANSWERS

test servo-1 {no undershoot} -body {
    dict get [servo_step::evaluate [step 0.25 0]] overshoot_pct
} -result 0.000

test servo-2 {an undershoot of 2% of the peak} -body {
    set f [servo_step::evaluate [step 0.25 0.005]]
    list [dict get $f overshoot_pct] [dict get $f peak_mv]
} -result {2.000 250.00}

test servo-3 {twice the undershoot reads twice as much} -body {
    dict get [servo_step::evaluate [step 0.25 0.01]] overshoot_pct
} -result 4.000

test servo-4 {a falling step is measured the same way} -body {
    dict get [servo_step::evaluate [step 0.25 0.005 -1]] overshoot_pct
} -result 2.000

test servo-5 {the final value is taken from the end, not from zero} -body {
    dict get [servo_step::evaluate [step 0.25 0.005 1 0.02]] overshoot_pct
} -result 2.000

# ACQUISITION OVER AT TRIM_DONE
# TRIM_DONE rises at 2 ms and the EMF steps at 8 ms; out2 jumps by kick at 4 ms
# and decays back with a 0.5 ms time constant.

proc quiet {kick {done_at 2e-3}} {
    set columns [dict create time {} out2 {} emf {} done {} vdd {}]
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 10e-6}]
        set v [expr {$t >= 4e-3 ? $kick * exp(-($t - 4e-3) / 0.5e-3) : 0.0}]
        dict lappend columns time $t
        dict lappend columns out2 $v
        dict lappend columns emf [expr {$t >= 8e-3 ? 10e-6 : 0.0}]
        dict lappend columns done [expr {$t >= $done_at ? 1.8 : 0.0}]
        dict lappend columns vdd 1.8
    }
    return $columns
}

test servo-9 {a kick after TRIM_DONE is read at its size, either sign} -body {
    list [dict get [servo_step::after_done [quiet 0.18]] after_done_mv] \
        [dict get [servo_step::after_done [quiet -0.09]] after_done_mv] \
        [dict get [servo_step::after_done [quiet 0.0]] after_done_mv]
} -result {180.00 90.00 0.00}

test servo-10 {only the part of a kick inside the window counts (e to the -1 of 180 mV)} -body {
    dict get [servo_step::after_done [quiet 0.18 3.5e-3]] after_done_mv
} -result 66.22

# BROKEN RUNS

test servo-11 {TRIM_DONE that never rises is an error} -body {
    servo_step::after_done [quiet 0.18 20e-3]
} -returnCodes error -result {TRIM_DONE never rises}

test servo-12 {a step before the window is an error} -body {
    servo_step::after_done [quiet 0.18 7.5e-3]
} -returnCodes error -result {the EMF steps before acquisition is over}

test servo-6 {a record that has not settled is an error} -body {
    set data [step 0.25 0.005]
    dict set data out2 [lreplace [dict get $data out2] end end 0.01]
    servo_step::evaluate $data
} -returnCodes error -match glob -result {*not settled*}

test servo-7 {an EMF with no step is an error} -body {
    set data [step 0.25 0]
    dict set data emf {0 0 0 0 0 0 0 0}
    servo_step::evaluate $data
} -returnCodes error -result {the EMF has no step}

test servo-8 {out2 moving against the step is an error} -body {
    set data [step 0.25 0]
    dict set data emf {0 0 -10e-6 -10e-6 -10e-6 -10e-6 -10e-6 -10e-6}
    servo_step::evaluate $data
} -returnCodes error -match glob -result {*did not move in the direction*}

test servo-13 {an EMF with no step is an error for the quiet window too} -body {
    set data [quiet 0.18]
    dict set data emf [lrepeat [llength [dict get $data time]] 0.0]
    servo_step::after_done $data
} -returnCodes error -result {the EMF has no step}

# FAST-WINDOW BENCH
# Its script reads servo_fast.dat from the run folder and measures it as the
# servo bench's record is measured.

proc write_record {folder name data} {
    file mkdir $folder
    set handle [open [file join $folder $name] w]
    puts $handle "time out2 emf"
    foreach t [dict get $data time] v [dict get $data out2] e [dict get $data emf] {
        puts $handle "$t $v $e"
    }
    close $handle
}

test servo-14 {the FAST-window script reads its own record} -body {
    set folder [makeDirectory fast_run]
    write_record $folder servo_fast.dat [step 0.25 0.005]
    exec tclsh [file join $root scripts servo_fast_step.tcl] $folder
} -cleanup {
    removeDirectory fast_run
} -result "overshoot_pct = 2.000\npeak_mv = 250.00"

test servo-15 {the FAST-window script fails without its record} -body {
    set folder [makeDirectory fast_empty]
    write_record $folder servo.dat [step 0.25 0.005]
    list [catch {exec tclsh [file join $root scripts servo_fast_step.tcl] $folder} message] \
        [string match "*no waveform file*servo_fast.dat*" $message]
} -cleanup {
    removeDirectory fast_empty
} -result {1 1}

cleanupTests
