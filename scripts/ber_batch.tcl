#!/usr/bin/env tclsh
# One batch of make ber in a corner folder that scripts/ber.tcl prepared:
#   tclsh scripts/ber_batch.tcl sweep FOLDER RATE BATCH SEED COUNT AMPLITUDE...
#   tclsh scripts/ber_batch.tcl check FOLDER SEED DURATION
# sweep writes FOLDER/RATE_BATCH.txt with a line an amplitude (amplitude,
# frames, frame errors, half-bit errors, bit errors); check writes
# FOLDER/check.txt with the rms of out2 under the noise alone.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here waveform.tcl]
source [file join $here frames.tcl]
source [file join $here check_frame.tcl]
source [file join $here model_deck.tcl]
source [file join $here ber_noise.tcl]

namespace eval ber_batch {
    variable step 1e-6
    variable first_frame 2e-3
    variable settle 10e-3
    variable coil_resistance 10.0
}

# The two noise series of a run of duration seconds, written beside the deck.
proc ber_batch::noise_files {folder work seed duration} {
    variable step
    variable coil_resistance
    set spectrum [waveform::read [file join $folder chain_noise.dat]]
    set count [expr {int(ceil($duration / $step)) + 2}]
    lassign [ber_noise::synthesise $count $step $seed [waveform::column $spectrum frequency] \
        [waveform::column $spectrum input] \
        [ber_noise::thermal $coil_resistance [model_deck::corner_value $folder temp]]] amp coil
    ber_noise::write_series [file join $work amp_noise.txt] $step $amp
    ber_noise::write_series [file join $work coil_noise.txt] $step $coil
}

proc ber_batch::run_deck {folder work points duration} {
    global root
    set handle [open [file join $work emf.txt] w]
    foreach {t v} $points {
        puts $handle "[format %.9g $t] [format %.6e $v]"
    }
    puts $handle "[format %.9g $duration] 0"
    close $handle
    set files [dict create corner.spice [file join $folder corner.spice] \
        tilvox_chain_parameters.spice [file join $folder tilvox_chain_parameters.spice]]
    set deck [model_deck::write benches/model/ber.sp $work $root $files \
        [list ".param stop_time = [format %.9g $duration]"]]
    model_deck::run $deck {}
    return [waveform::read [file join $work ber.dat]]
}

proc ber_batch::sweep {folder rate batch seed count amplitudes} {
    variable first_frame
    set work [file join $folder ${rate}_$batch]
    file mkdir $work
    set timing [frames::batch $count 1e-6 $rate $first_frame]
    set duration [expr {[dict get [lindex $timing end] stop] + 1e-3}]
    noise_files $folder $work $seed $duration
    set lines {}
    foreach amplitude $amplitudes {
        set frames [frames::batch $count $amplitude $rate $first_frame]
        set columns [run_deck $folder $work [frames::emf_points $frames] $duration]
        set result [check_frame::evaluate_model $columns $frames]
        lappend lines [join [list $amplitude [dict get $result frames] [dict get $result frame_errors] \
            [dict get $result halfbit_errors] [dict get $result bit_errors]]]
        file delete [file join $work ber.dat]
    }
    file delete [file join $work amp_noise.txt] [file join $work coil_noise.txt]
    set handle [open [file join $folder ${rate}_$batch.txt] w]
    puts $handle [join $lines \n]
    close $handle
}

proc ber_batch::check {folder seed duration} {
    variable settle
    set work [file join $folder check]
    file mkdir $work
    noise_files $folder $work $seed $duration
    set columns [run_deck $folder $work {0 0} $duration]
    set sum 0.0
    set span 0.0
    foreach t0 [lrange [waveform::column $columns time] 0 end-1] t1 [lrange [waveform::column $columns time] 1 end] \
            v0 [lrange [waveform::column $columns out2] 0 end-1] v1 [lrange [waveform::column $columns out2] 1 end] {
        if {$t0 < $settle} {
            continue
        }
        set sum [expr {$sum + ($t1 - $t0) * ($v0 * $v0 + $v0 * $v1 + $v1 * $v1) / 3.0}]
        set span [expr {$span + $t1 - $t0}]
    }
    if {$span <= 0} {
        error "the check run is shorter than its settling time"
    }
    file delete [file join $work amp_noise.txt] [file join $work coil_noise.txt] [file join $work ber.dat]
    set handle [open [file join $folder check.txt] w]
    puts $handle [format %.6g [expr {sqrt($sum / $span)}]]
    close $handle
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set arguments [lassign $argv mode folder]
        switch -- $mode {
            sweep {
                set amplitudes [lassign $arguments rate batch seed count]
                if {[llength $amplitudes] == 0} {
                    error "no amplitudes"
                }
                ber_batch::sweep $folder $rate $batch $seed $count $amplitudes
            }
            check {
                lassign $arguments seed duration
                ber_batch::check $folder $seed $duration
            }
            default {
                error "mode '$mode' is neither sweep nor check"
            }
        }
    } message]} {
        puts stderr "ber_batch: $message"
        exit 1
    }
}
