#!/usr/bin/env tclsh
# Overshoot of out2 after the EMF step of the FAST-window bench, from
# servo_fast.dat (time, out2 and emf, both against VREF), measured as in the
# servo bench.

set here [file dirname [info script]]
source [file join $here servo_step.tcl]

report::run servo_fast_step $argv {
    servo_step::evaluate [waveform::read [file join $folder servo_fast.dat]]
}
