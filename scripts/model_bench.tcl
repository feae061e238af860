#!/usr/bin/env tclsh
# Command of the model bench of signoff/tilvox.toml. Prints its figures as
# name = number.

set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]
source [file join $here report.tcl]
source [file join $here ac_edges.tcl]
source [file join $here model_deck.tcl]

namespace eval model_bench {
    variable reference 4000.0
    variable noise_band {100.0 20000.0}
    variable model_name tilvox_chain_corner
    variable parameter_file tilvox_chain_parameters.spice
}

# Magnitude at f of a response given on a frequency list, interpolated on
# log frequency and log magnitude.
proc model_bench::magnitude_at {frequencies magnitudes f} {
    set logs {}
    set levels {}
    foreach x $frequencies y $magnitudes {
        if {$x <= 0 || $y <= 0} {
            error "response has a point at $x Hz of $y"
        }
        lappend logs [expr {log10($x)}]
        lappend levels [expr {log10($y)}]
    }
    return [expr {10 ** [waveform::value_at $logs $levels [expr {log10($f)}]]}]
}

# Gain and gain-bandwidth of one stage from its closed-loop response. The
# edge is read 3 dB below the gain at the reference frequency, as the ac bench
# reads the chain's, and the single pole that falls 3 dB from the reference
# to the edge is taken: pole^2 = edge^2 - 2 reference^2. So the model's stage
# meets the transistor stage at the reference and at the edge.
proc model_bench::stage_fit {frequencies magnitudes} {
    variable reference
    set at_reference [magnitude_at $frequencies $magnitudes $reference]
    set level [expr {$at_reference / sqrt(2.0)}]
    set edge ""
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            m0 [lrange $magnitudes 0 end-1] m1 [lrange $magnitudes 1 end] {
        if {$f0 >= $reference && $m0 >= $level && $m1 < $level} {
            set share [expr {log($m0 / $level) / log($m0 / $m1)}]
            set edge [expr {$f0 * ($f1 / $f0) ** $share}]
            break
        }
    }
    if {$edge eq ""} {
        error "the stage stays within 3 dB of its gain at $reference Hz to the end of the sweep"
    }
    set pole [expr {sqrt($edge ** 2 - 2.0 * $reference ** 2)}]
    set gain [expr {$at_reference * sqrt(1.0 + ($reference / $pole) ** 2)}]
    return [dict create gain $gain gbw [expr {$gain * $pole}] edge $edge]
}

# White and flicker parts of an input noise density, density^2 = white^2 +
# flicker / f, fitted by least squares on the relative error of the power
# between the frequencies of band.
proc model_bench::noise_fit {frequencies densities band} {
    lassign $band low high
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set r1 0.0
    set r2 0.0
    set count 0
    foreach f $frequencies v $densities {
        if {$f < $low || $f > $high} {
            continue
        }
        if {$v <= 0} {
            error "noise density $v at $f Hz"
        }
        # rows (1/p, 1/(p f)) against 1, so that each point counts by its share
        set p [expr {$v * $v}]
        set a [expr {1.0 / $p}]
        set b [expr {1.0 / ($p * $f)}]
        set s11 [expr {$s11 + $a * $a}]
        set s12 [expr {$s12 + $a * $b}]
        set s22 [expr {$s22 + $b * $b}]
        set r1 [expr {$r1 + $a}]
        set r2 [expr {$r2 + $b}]
        incr count
    }
    if {$count < 3} {
        error "fewer than three noise points between $low and $high Hz"
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    set white [expr {($r1 * $s22 - $r2 * $s12) / $determinant}]
    set flicker [expr {($s11 * $r2 - $s12 * $r1) / $determinant}]
    if {$white <= 0} {
        error "the noise fit gives no white part"
    }
    if {$flicker < 0} {
        set flicker 0.0
        set white [expr {$r1 / $s11}]
    }
    return [dict create vn_white [expr {sqrt($white)}] vn_flicker $flicker]
}

# Model parameters from the figures of the decks (SI units). Stage1 takes
# stage2's output limits, because amp1 has amp2's output stage and reaches its
# rails in no bench; an operating point of stage1 overdriven would cost more
# than the whole slicer run.
proc model_bench::parameters {blocks stages noise slicer chain} {
    foreach name {gm1 gm1_pole gm2 cservo rsum1} {
        if {[dict get $blocks $name] <= 0} {
            error "the servo loop reads $name = [dict get $blocks $name], so it does not feed back negatively"
        }
    }
    # without a leak the model's capacitor node has no DC path of its own
    if {[dict get $blocks gout1] <= 0} {
        error "the servo's capacitor node reads a leak of [dict get $blocks gout1] S"
    }
    set stage1 [stage_fit [waveform::column $stages frequency] [waveform::column $stages h1]]
    set stage2 [stage_fit [waveform::column $stages frequency] [waveform::column $stages h2]]
    set gain1 [dict get $stage1 gain]
    set fit [noise_fit [waveform::column $noise frequency] [waveform::column $noise density] \
        $model_bench::noise_band]
    set high [dict get $slicer threshold_high]
    set low [dict get $slicer threshold_low]
    if {$high <= $low} {
        error "the slicer has no hysteresis: thresholds $low and $high V"
    }
    set delay [expr {([dict get $slicer delay_rise] + [dict get $slicer delay_fall]) / 2.0}]
    if {$delay <= 0} {
        error "the slicer delay reads $delay s"
    }
    return [dict create \
        gain1 $gain1 gbw1 [dict get $stage1 gbw] \
        gain2 [dict get $stage2 gain] gbw2 [dict get $stage2 gbw] \
        rsum1 [dict get $blocks rsum1] \
        out1_low [dict get $slicer out2_low] out1_high [dict get $slicer out2_high] \
        out2_low [dict get $slicer out2_low] out2_high [dict get $slicer out2_high] \
        vos_untrimmed [expr {[dict get $chain out1_untrimmed] / $gain1}] \
        vos_trimmed [expr {[dict get $chain out1_trimmed] / $gain1}] \
        vn_white [dict get $fit vn_white] vn_flicker [dict get $fit vn_flicker] \
        gm1 [dict get $blocks gm1] gm1_pole [dict get $blocks gm1_pole] \
        cservo [dict get $blocks cservo] \
        gout1 [dict get $blocks gout1] gm2 [dict get $blocks gm2] \
        hysteresis [expr {$high - $low}] slicer_offset [expr {($high + $low) / 2.0}] \
        slicer_delay $delay]
}

# The .model card of the corner.
proc model_bench::card {parameters corner} {
    variable model_name
    set lines [list "* Written by scripts/model_bench.tcl from the block runs at $corner." \
        ".model $model_name tilvox_chain"]
    dict for {name value} $parameters {
        lappend lines "+ $name=[format %.6g $value]"
    }
    return [join $lines \n]
}

# Parameters as printed figures, in the units of their names.
proc model_bench::printed {parameters} {
    set scales {
        gain1 {gain1 1} gbw1 {gbw1_mhz 1e-6} gain2 {gain2 1} gbw2 {gbw2_mhz 1e-6}
        rsum1 {rsum1_kohm 1e-3} out1_low {out1_low_v 1} out1_high {out1_high_v 1}
        out2_low {out2_low_v 1} out2_high {out2_high_v 1}
        vos_untrimmed {vos_untrimmed_uv 1e6} vos_trimmed {vos_trimmed_uv 1e6}
        vn_white {vn_white_nv 1e9} gm1 {gm1_ns 1e9} gm1_pole {gm1_pole_khz 1e-3}
        cservo {cservo_pf 1e12}
        gout1 {gout1_ps 1e12} gm2 {gm2_us 1e6} hysteresis {hysteresis_mv 1e3}
        slicer_offset {slicer_offset_mv 1e3} slicer_delay {slicer_delay_us 1e6}
    }
    set figures [dict create]
    dict for {name value} $parameters {
        if {$name eq "vn_flicker"} {
            # flicker as its density at 1 Hz
            dict set figures vn_flicker_1hz_nv [format %.4g [expr {sqrt($value) * 1e9}]]
            continue
        }
        lassign [dict get $scales $name] label scale
        dict set figures $label [format %.5g [expr {$value * $scale}]]
    }
    return $figures
}

proc model_bench::main {root} {
    variable parameter_file
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set files [dict create header.spice $::env(SIGNOFF_HEADER) cells.spice $::env(SIGNOFF_NETLIST)]

    # BLOCKS AND TRANSISTOR CHAIN
    set blocks [model_deck::run [model_deck::write benches/model/blocks.sp $folder $root $files] \
        {gm1 gm1_pole cservo gout1 gm2 rsum1}]
    set slicer [model_deck::run [model_deck::write benches/model/slicer.sp $folder $root $files] \
        {threshold_high threshold_low delay_rise delay_fall out2_low out2_high}]
    set chain [model_deck::run [model_deck::write benches/model/chain.sp $folder $root $files] \
        {trim_code out1_untrimmed out1_trimmed}]
    set stages [waveform::read [file join $folder stages.dat]]
    set noise [waveform::read [file join $folder stage1_noise.dat]]

    # MODEL CHAIN
    set parameters [parameters $blocks $stages $noise $slicer $chain]
    set card [file join $folder $parameter_file]
    set handle [open $card w]
    puts $handle [card $parameters $::env(SIGNOFF_CORNER)]
    close $handle
    dict set files $parameter_file $card
    set model [model_deck::run [model_deck::write benches/model/model_ac.sp $folder $root $files] \
        {model_vn_4k}]

    # COMPARISON
    set transistors [ac_edges::evaluate [waveform::read [file join $folder chain_ac.dat]]]
    set chain_model [ac_edges::evaluate [waveform::read [file join $folder model_ac.dat]]]
    set gain_model [dict get $chain_model gain_4k_db]
    set gain_transistors [dict get $transistors gain_4k_db]
    set figures [dict create \
        gain_error_db [format %.4f [expr {abs($gain_model - $gain_transistors)}]] \
        gain_4k_db $gain_model \
        transistor_gain_4k_db $gain_transistors \
        lower_edge_hz [dict get $chain_model lower_hz] \
        transistor_lower_hz [dict get $transistors lower_hz] \
        upper_edge_khz [dict get $chain_model upper_khz] \
        transistor_upper_khz [dict get $transistors upper_khz] \
        vn_4k_nv [format %.3f [expr {[dict get $model model_vn_4k] * 1e9}]] \
        trim_code [dict get $chain trim_code]]
    return [dict merge $figures [printed $parameters]]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    report::run model_bench {} {
        model_bench::main [file dirname [file dirname [file normalize [info script]]]]
    }
}
