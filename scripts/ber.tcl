#!/usr/bin/env tclsh
# Frame and bit errors of the Verilog-A chain against EMF amplitude, with a
# seeded noise estimate from the transistor chain's .noise (make ber).
#   tclsh scripts/ber.tcl FOLDER
# Writes the table FOLDER/ber.txt, one row a corner, rate and amplitude,
# the summary FOLDER/ber_summary.md and the plot FOLDER/ber.png.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here waveform.tcl]
source [file join $here model_deck.tcl]
source [file join $here ber_noise.tcl]
source [file join $here frames.tcl]

namespace eval ber {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable rates {4000 2000}
    variable amplitudes {7e-6 9e-6 11e-6 13e-6 16e-6 20e-6 25e-6}
    variable batches 10
    variable frames_per_batch 100
    variable check_seed 9001
    variable check_duration 1.0
    variable check_tolerance 0.10
    variable target_fer 1e-3
    variable coil_resistance 10.0
    variable reference 4000.0
    # runs at once; BER_JOBS in the environment sets it (one ngspice thread each)
    variable jobs 2
    variable cpu_seconds 0.0
}

# Seed of one batch: 4001 to 4010 at 4 kbit/s, 2001 to 2010 at 2 kbit/s, the
# same at every corner.
proc ber::seed {rate batch} {
    return [expr {$rate + $batch + 1}]
}

# RUNNING
# Each command is written to LOG.sh and run by sh under /usr/bin/time, at
# most jobs at once, with its output in LOG, its CPU seconds in LOG.cpu and
# its exit status in LOG.status. A failed one stops the sweep.
proc ber::run_all {commands} {
    variable jobs
    variable cpu_seconds
    set waiting $commands
    set running {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $waiting] > 0} {
            set waiting [lassign $waiting entry]
            lassign $entry log command
            file delete $log.status $log.cpu
            set handle [open $log.sh w]
            puts $handle $command
            close $handle
            exec sh -c "/usr/bin/time -f %U+%S -o $log.cpu sh $log.sh > $log 2>&1; echo \$? > $log.status" &
            lappend running $log
        }
        after 500
        set still {}
        foreach log $running {
            if {![file exists $log.status]} {
                lappend still $log
                continue
            }
            set handle [open $log.status r]
            set status [string trim [read $handle]]
            close $handle
            if {$status eq ""} {
                lappend still $log
                continue
            }
            if {[file exists $log.cpu]} {
                set handle [open $log.cpu r]
                set text [string trim [read $handle]]
                close $handle
                if {[regexp {([0-9.]+)\+([0-9.]+)\s*$} $text -> user system]} {
                    set cpu_seconds [expr {$cpu_seconds + $user + $system}]
                }
            }
            if {$status != 0} {
                error "a run failed, see $log"
            }
        }
        set running $still
    }
}

# CORNERS
# The model bench at the corner through signoff, whose run folder is emptied
# by the next run, so its parameters, header and netlist are copied.
proc ber::model_bench {folder corner} {
    global root
    set log [file join $folder model_bench.log]
    run_all [list [list $log "cd '$root' && signoff sim signoff/tilvox.toml model --corner $corner"]]
    set run [file join $root build signoff tilvox.sim.model spec model $corner]
    foreach name {tilvox_chain_parameters.spice header.spice cells.spice command.log} {
        if {![file exists [file join $run $name]]} {
            error "the model bench at $corner left no $name, see $log"
        }
        file copy -force [file join $run $name] [file join $folder $name]
    }
    set spice [file join [file dirname $folder] spice]
    file mkdir $spice
    file copy -force [file join $root build signoff tilvox.sim.model spice .spiceinit] $spice

    # supply, reference and temperature alone, for the model decks
    set handle [open [file join $folder header.spice] r]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\.temp\s} $line] || [regexp {^\.param\s+(vdd|vref)\s*=} $line]} {
            lappend lines $line
        }
    }
    close $handle
    if {[llength $lines] != 3} {
        error "the header of $corner gives no temperature, vdd and vref"
    }
    set handle [open [file join $folder corner.spice] w]
    puts $handle [join $lines \n]
    close $handle
}

# The transistor noise deck of the corner, as a command for run_all.
proc ber::noise_command {folder} {
    global root
    set files [dict create header.spice [file join $folder header.spice] \
        cells.spice [file join $folder cells.spice]]
    set deck [model_deck::write benches/model/noise_spectrum.sp $folder $root $files]
    return [list [file join $folder noise_spectrum.log] "cd '$folder' && ngspice -b '$deck'"]
}

# out2 noise of the transistor chain from 1 Hz to 10 MHz, the coil resistor's
# share (4kTR through the EMF's gain) added to the chain's own, the gain at
# the reference frequency, and their ratio: the EMF that equals the noise.
proc ber::noise_figures {folder} {
    variable coil_resistance
    variable reference
    set noise [waveform::read [file join $folder chain_noise.dat]]
    set gain [waveform::read [file join $folder emf_gain.dat]]
    set frequencies [waveform::column $noise frequency]
    if {$frequencies ne [waveform::column $gain frequency]} {
        error "the noise and gain runs of $folder have different frequencies"
    }
    set out2 [waveform::column $noise out2]
    set gains [waveform::column $gain gain]
    set thermal [expr {[ber_noise::thermal $coil_resistance [model_deck::corner_value $folder temp]] ** 2}]
    set power 0.0
    set band 0.0
    set count [llength $frequencies]
    for {set i 0} {$i < $count - 1} {incr i} {
        set f0 [lindex $frequencies $i]
        set f1 [lindex $frequencies [expr {$i + 1}]]
        set p0 [expr {[lindex $out2 $i] ** 2 + $thermal * [lindex $gains $i] ** 2}]
        set p1 [expr {[lindex $out2 [expr {$i + 1}]] ** 2 + $thermal * [lindex $gains [expr {$i + 1}]] ** 2}]
        set piece [expr {($f1 - $f0) * ($p0 + $p1) / 2.0}]
        set power [expr {$power + $piece}]
        if {$f0 >= 500.0 && $f1 <= 20000.0} {
            set band [expr {$band + $piece}]
        }
    }
    set logs {}
    foreach f $frequencies {
        lappend logs [expr {log10($f)}]
    }
    set gain_4k [waveform::value_at $logs $gains [expr {log10($reference)}]]
    set rms [expr {sqrt($power)}]
    return [dict create out2_rms $rms out2_band_rms [expr {sqrt($band)}] gain_4k $gain_4k \
        equivalent_emf [expr {$rms / $gain_4k}]]
}

# RESULTS
# Amplitude at which the frame error rate falls through target, interpolated
# on log FER between the amplitudes around it; bounded where the one above
# has no error, or where the target is not crossed.
proc ber::sensitivity {points target} {
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] first_amplitude first_rate
    if {$first_rate <= $target} {
        return "at or below [format %.1f [expr {$first_amplitude * 1e6}]] uV"
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low a0 r0
        lassign $high a1 r1
        if {$r0 > $target && $r1 <= $target} {
            if {$r1 == 0} {
                return "between [format %.1f [expr {$a0 * 1e6}]] and [format %.1f [expr {$a1 * 1e6}]] uV (no frame error at the upper one)"
            }
            set share [expr {(log10($r0) - log10($target)) / (log10($r0) - log10($r1))}]
            return "[format %.1f [expr {($a0 + $share * ($a1 - $a0)) * 1e6}]] uV (interpolated)"
        }
    }
    lassign [lindex $points end] last_amplitude
    return "above [format %.1f [expr {$last_amplitude * 1e6}]] uV"
}

proc ber::plot {folder rows} {
    set data [file join $folder ber_plot.dat]
    set handle [open $data w]
    set series {}
    foreach corner [lsort -unique [lmap row $rows {lindex $row 2}]] {
        foreach rate {4000 2000} {
            set lines {}
            foreach row $rows {
                lassign $row amplitude row_rate row_corner frames frame_errors
                if {$row_corner eq $corner && $row_rate == $rate && $frame_errors > 0} {
                    lappend lines "[expr {$amplitude * 1e6}] [expr {double($frame_errors) / $frames}]"
                }
            }
            if {[llength $lines] > 0} {
                puts $handle "# $corner [expr {$rate / 1000}] kbit/s"
                puts $handle [join $lines \n]
                puts $handle "\n"
                lappend series "$corner, [expr {$rate / 1000}] kbit/s"
            }
        }
    }
    close $handle
    set commands [list \
        "set terminal pngcairo size 900,600 noenhanced" \
        "set output '[file join $folder ber.png]'" \
        "set title \"Frame error rate of the Verilog-A chain, noise estimated from .noise\\nGenerated by scripts/ber.tcl (make ber); amplitudes without a frame error are not drawn\"" \
        "set xlabel 'EMF amplitude (uV)'" \
        "set ylabel 'frame error rate'" \
        "set logscale y" \
        "set yrange \[1e-4:1\]" \
        "set grid" \
        "set offsets graph 0.05, graph 0.05, 0, 0" \
        "set key top right"]
    set plots {}
    set index 0
    foreach name $series {
        lappend plots "'$data' index $index with linespoints title '$name'"
        incr index
    }
    lappend plots "1e-3 with lines dashtype 2 title 'FER 1e-3'"
    lappend commands "plot [join $plots {, }]"
    set script [file join $folder ber.gnuplot]
    set handle [open $script w]
    puts $handle [join $commands \n]
    close $handle
    # gnuplot's warnings go to stderr, so only its exit status and the picture count
    if {[catch {exec -ignorestderr gnuplot $script} message]} {
        error "gnuplot failed: $message"
    }
    if {![file exists [file join $folder ber.png]] || [file size [file join $folder ber.png]] == 0} {
        error "gnuplot wrote no [file join $folder ber.png]"
    }
}

proc ber::main {folder} {
    variable jobs
    if {[info exists ::env(BER_JOBS)]} {
        if {![string is integer -strict $::env(BER_JOBS)] || $::env(BER_JOBS) < 1} {
            error "BER_JOBS must be a whole number of at least 1, not '$::env(BER_JOBS)'"
        }
        set jobs $::env(BER_JOBS)
    }
    variable corners
    variable rates
    variable amplitudes
    variable batches
    variable frames_per_batch
    variable check_seed
    variable check_duration
    variable check_tolerance
    variable target_fer
    variable cpu_seconds
    global root here
    set started [clock seconds]
    file delete -force $folder
    file mkdir $folder
    set ::env(SPICE_USERINIT_DIR) [file join $folder spice]

    # PARAMETERS AND NOISE AT EVERY CORNER
    set noise_runs {}
    foreach corner $corners {
        set corner_folder [file join $folder $corner]
        file mkdir $corner_folder
        model_bench $corner_folder $corner
        lappend noise_runs [noise_command $corner_folder]
    }
    run_all $noise_runs
    set figures [dict create]
    foreach corner $corners {
        dict set figures $corner [noise_figures [file join $folder $corner]]
    }

    # WORST CORNER
    # the corner whose out2 noise is largest against its gain
    set worst ""
    foreach corner $corners {
        if {$corner eq "tt"} {
            continue
        }
        set value [dict get $figures $corner equivalent_emf]
        if {$worst eq "" || $value > [dict get $figures $worst equivalent_emf]} {
            set worst $corner
        }
    }
    set swept [list tt $worst]

    # CHECK OF THE SYNTHESISED NOISE
    set checks {}
    foreach corner $swept {
        set corner_folder [file join $folder $corner]
        lappend checks [list [file join $corner_folder check.log] \
            "tclsh '[file join $here ber_batch.tcl]' check '$corner_folder' $check_seed $check_duration"]
    }
    run_all $checks
    set check_lines {}
    set failed_checks {}
    foreach corner $swept {
        set handle [open [file join $folder $corner check.txt] r]
        set synthesised [string trim [read $handle]]
        close $handle
        set reference [dict get $figures $corner out2_rms]
        set ratio [expr {$synthesised / $reference}]
        dict set figures $corner synthesised $synthesised
        dict set figures $corner ratio $ratio
        if {abs($ratio - 1.0) > $check_tolerance} {
            lappend failed_checks $corner
        }
    }

    # SWEEP
    if {[llength $failed_checks] == 0} {
        set commands {}
        foreach rate [lsort -integer $rates] {
            foreach corner $swept {
                for {set batch 0} {$batch < $batches} {incr batch} {
                    set corner_folder [file join $folder $corner]
                    lappend commands [list [file join $corner_folder ${rate}_$batch.log] \
                        "tclsh '[file join $here ber_batch.tcl]' sweep '$corner_folder' $rate $batch [seed $rate $batch] $frames_per_batch $amplitudes"]
                }
            }
        }
        run_all $commands
    }

    # TABLE
    set rows {}
    if {[llength $failed_checks] == 0} {
        foreach corner $swept {
            foreach rate $rates {
                set sums [dict create]
                set seeds {}
                for {set batch 0} {$batch < $batches} {incr batch} {
                    lappend seeds [seed $rate $batch]
                    set handle [open [file join $folder $corner ${rate}_$batch.txt] r]
                    set lines [split [string trim [read $handle]] \n]
                    close $handle
                    if {[llength $lines] != [llength $amplitudes]} {
                        error "$corner ${rate}_$batch has [llength $lines] results, not [llength $amplitudes]"
                    }
                    foreach line $lines amplitude $amplitudes {
                        lassign $line value frames frame_errors halfbit_errors bit_errors
                        if {$value != $amplitude} {
                            error "$corner ${rate}_$batch reads amplitude $value, not $amplitude"
                        }
                        foreach name {frames frame_errors halfbit_errors bit_errors} {
                            dict incr sums "$amplitude $name" [set $name]
                        }
                    }
                }
                foreach amplitude $amplitudes {
                    lappend rows [list $amplitude $rate $corner [dict get $sums "$amplitude frames"] \
                        [dict get $sums "$amplitude frame_errors"] [dict get $sums "$amplitude bit_errors"] \
                        [dict get $sums "$amplitude halfbit_errors"] "[lindex $seeds 0]-[lindex $seeds end]"]
                }
            }
        }
        set bits_per_frame [llength [frames::bits]]
        set handle [open [file join $folder ber.txt] w]
        puts $handle [format "%-8s %5s %12s %6s %12s %10s %14s %16s %14s %s" corner rate amplitude_uv \
            frames frame_errors bit_errors halfbit_errors frame_error_rate bit_error_rate seeds]
        foreach row $rows {
            lassign $row amplitude rate corner frames frame_errors bit_errors halfbit_errors seeds
            puts $handle [format "%-8s %5d %12.1f %6d %12d %10d %14d %16.4g %14.4g %s" $corner $rate \
                [expr {$amplitude * 1e6}] $frames $frame_errors $bit_errors $halfbit_errors \
                [expr {double($frame_errors) / $frames}] \
                [expr {double($bit_errors) / ($frames * $bits_per_frame)}] $seeds]
        }
        close $handle
    }

    # SUMMARY
    set text [list "# Frame errors of the Verilog-A chain (make ber)" "" \
        "Generated by scripts/ber.tcl. The noise is an estimate: the transistor chain's .noise at out2," \
        "referred to amp1's input and synthesised from fixed seeds at 1 us points, with the coil" \
        "resistor's 4kTR at the EMF. $frames_per_batch frames a batch, $batches batches an amplitude and rate." "" \
        "## Noise at each corner" "" \
        "| corner | out2 rms 1 Hz to 10 MHz (mV) | out2 rms 500 Hz to 20 kHz (mV) | gain at 4 kHz (dB) | equal EMF (uV) | synthesised out2 rms (mV) | ratio |" \
        "|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set entry [dict get $figures $corner]
        set synthesised -
        set ratio -
        if {[dict exists $entry ratio]} {
            set synthesised [format %.2f [expr {[dict get $entry synthesised] * 1e3}]]
            set ratio [format %.3f [dict get $entry ratio]]
        }
        lappend text "| $corner | [format %.2f [expr {[dict get $entry out2_rms] * 1e3}]] | [format %.2f [expr {[dict get $entry out2_band_rms] * 1e3}]] | [format %.3f [expr {20 * log10([dict get $entry gain_4k])}]] | [format %.3f [expr {[dict get $entry equivalent_emf] * 1e6}]] | $synthesised | $ratio |"
    }
    lappend text "" "The worst corner, with the largest out2 noise against its gain, is $worst." \
        "The synthesised noise is checked at tt and $worst on a noise-only run of $check_duration s (seed $check_seed) against the .noise figure, to within [expr {int($check_tolerance * 100)}]%."
    if {[llength $failed_checks] > 0} {
        lappend text "" "The check failed at [join $failed_checks {, }], so no sweep was run."
    } else {
        lappend text "" "## Frame error rate of 1e-3" "" "| corner | rate (kbit/s) | amplitude |" "|---|---|---|"
        foreach corner $swept {
            foreach rate $rates {
                set points {}
                foreach row $rows {
                    lassign $row amplitude row_rate row_corner frames frame_errors
                    if {$row_corner eq $corner && $row_rate == $rate} {
                        lappend points [list $amplitude [expr {double($frame_errors) / $frames}]]
                    }
                }
                lappend text "| $corner | [expr {$rate / 1000}] | [sensitivity $points $target_fer] |"
            }
        }
        lappend text "" "## Errors" "" "| amplitude (uV) | rate (kbit/s) | corner | frames | frame errors | bit errors | half-bit errors | seeds |" "|---|---|---|---|---|---|---|---|"
        foreach row $rows {
            lassign $row amplitude rate corner frames frame_errors bit_errors halfbit_errors seeds
            lappend text "| [format %.1f [expr {$amplitude * 1e6}]] | [expr {$rate / 1000}] | $corner | $frames | $frame_errors | $bit_errors | $halfbit_errors | $seeds |"
        }
    }
    lappend text "" "CPU time of every run: [format %.0f $cpu_seconds] s; wall time [expr {[clock seconds] - $started}] s."
    set handle [open [file join $folder ber_summary.md] w]
    puts $handle [join $text \n]
    close $handle
    if {[llength $failed_checks] > 0} {
        puts [join $text \n]
        error "the synthesised noise misses the .noise figure by more than [expr {int($check_tolerance * 100)}]% at [join $failed_checks {, }]"
    }
    plot $folder $rows
    puts [join $text \n]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/ber.tcl FOLDER"
        exit 2
    }
    if {[catch {ber::main [file normalize [lindex $argv 0]]} message]} {
        puts stderr "ber: $message"
        exit 1
    }
}
