set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here amp1.tcl]
source [file join $here feedback.tcl]
source [file join $here trimdac.tcl]

namespace eval stage1 {
    variable output build/layout/tilvox_stage1.gds
    variable gap 6.55               ;# amp1's right edge to the DAC and the array
    variable array_lift 6.44        ;# DAC top to the resistor array
    variable wire 0.8               ;# metal4 signals
    variable strap 2.0              ;# metal5 supplies
    variable damping_length 42.2    ;# res_high_po_1p41, 10.0 kOhm
    variable kelvin 1.6             ;# metal5 of VREFS
}

# Pin of the top cell on a block's own pin: a shape of the same metal, 2 um square.
proc stage1::block_pin {name cell label {layer metal3}} {
    lassign [draw::terminal tilvox_stage1 $cell $label] x y
    draw::pin $name $layer [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

proc stage1::draw {} {
    variable output
    variable gap
    variable array_lift
    variable wire
    variable strap

    amp1::draw
    feedback::draw
    trimdac::draw

    # FLOORPLAN
    # amp1 on the left, the DAC to its right at the bottom and the resistor
    # array above the DAC, flipped so that Rf's OUT end faces amp1's output.
    lassign [draw::extent tilvox_amp1] -> -> amp1_width amp1_height
    lassign [draw::extent tilvox_trimdac] -> -> dac_width dac_height
    lassign [draw::extent tilvox_feedback] -> -> array_width array_height
    set right_x [expr {$amp1_width + $gap}]
    set array_y [expr {$dac_height + $array_lift}]
    set top [expr {max($amp1_height, $array_y + $array_height)}]
    load tilvox_stage1
    draw::place tilvox_stage1 tilvox_amp1 0 0
    draw::place tilvox_stage1 tilvox_trimdac $right_x 0
    draw::place tilvox_stage1 tilvox_feedback $right_x $array_y 1

    # SUM1
    # One metal4 trunk in the gap joins amp1's INN, the DAC's output and Rg's
    # summing end, and runs on to the SUM1 pin at the bottom edge.
    lassign [draw::terminal tilvox_stage1 tilvox_amp1 INN] inn_x inn_y
    lassign [draw::terminal tilvox_stage1 tilvox_trimdac OUT] dac_x dac_y
    lassign [draw::terminal tilvox_stage1 tilvox_feedback SUM] sum_x sum_y
    set trunk_x [expr {$amp1_width + 4.05}]
    set under_array [expr {$array_y - 3.0}]
    draw::via metal3 metal4 $inn_x $inn_y
    draw::via metal3 metal4 $dac_x $dac_y
    draw::via metal3 metal4 $sum_x $sum_y
    draw::path metal4 $wire [list $inn_x $inn_y $trunk_x $inn_y $trunk_x 0]
    draw::path metal4 $wire [list $dac_x $dac_y $trunk_x $dac_y]
    draw::path metal4 $wire [list $sum_x $sum_y $sum_x $under_array $trunk_x $under_array]
    draw::pin SUM1 metal4 [expr {$trunk_x - 1.0}] 0 [expr {$trunk_x + 1.0}] 2.0

    # OUT1 AND FB1
    # amp1's output and the top of Rf leave apart at the top edge; the level
    # above joins them. OUT1 bridges the INN branch on metal5. Both pass under
    # VREFS, which runs along the top on metal5.
    set band_y [expr {$top + 2.0}]
    set edge [expr {$top + 4.0}]
    lassign [draw::terminal tilvox_stage1 tilvox_amp1 OUT] out_x out_y
    lassign [draw::terminal tilvox_stage1 tilvox_feedback OUT] fb_x fb_y
    set out1_x [expr {$amp1_width + 1.55}]
    set below [expr {$inn_y - 3.4}]
    set above [expr {$inn_y + 3.6}]
    draw::via metal3 metal4 $out_x $out_y
    draw::path metal4 $wire [list $out_x $out_y $out1_x $out_y $out1_x $below]
    draw::via metal4 metal5 $out1_x $below
    draw::path metal5 1.6 [list $out1_x $below $out1_x $above]
    draw::via metal4 metal5 $out1_x $above
    draw::path metal4 $wire [list $out1_x $above $out1_x $edge]
    draw::pin OUT1 metal4 [expr {$out1_x - 1.0}] [expr {$edge - 2.0}] [expr {$out1_x + 1.0}] $edge
    draw::via metal3 metal4 $fb_x $fb_y
    draw::path metal4 $wire [list $fb_x $fb_y $fb_x $edge]
    draw::pin FB1 metal4 [expr {$fb_x - 1.0}] [expr {$edge - 2.0}] [expr {$fb_x + 1.0}] $edge

    # INPUT DAMPING
    # The resistor stands left of amp1, its lower head on INP and its upper
    # head on VREFS; its guard ring goes down to amp1's VSS rail.
    variable damping_length
    variable kelvin
    lassign [draw::terminal tilvox_stage1 tilvox_amp1 INP] inp_x inp_y
    set damp_x -5.5
    set damp_y [expr {$inp_y - 1.9}]
    set damp [draw::device res_high_po_1p41 stage1_damping $damp_x $damp_y \
        w 1.41 l $damping_length nx 1 guard 1 full_metal 1]
    lassign $damp dx1 dy1 dx2 dy2
    set head_x [expr {$dx1 + 1.535}]
    set low_head [expr {$dy1 + 1.9125}]
    set high_head [expr {$dy2 - 1.9125}]
    draw::via metal1 metal3 $head_x $low_head
    draw::hwire metal3 $dx1 [expr {$inp_x + 1.0}] $inp_y 2.0
    draw::pin INP metal3 $dx1 [expr {$inp_y - 1.0}] [expr {$dx1 + 2.0}] [expr {$inp_y + 1.0}]
    set ring_x [expr {$dx1 + 0.265}]
    draw::via li metal1 [expr {$ring_x + 0.15}] [expr {$dy1 + 0.4}]
    draw::path metal1 0.3 [list [expr {$ring_x + 0.15}] [expr {$dy1 + 0.4}] [expr {$ring_x + 0.15}] 1.6 1.0 1.6]

    # VREFS
    # Rg1's return and the damping resistor's upper head share a net of their
    # own that carries no other current. It runs on metal5 along the top edge
    # and down the left edge to its pin above INP.
    lassign [draw::terminal tilvox_stage1 tilvox_feedback REF] ref_x ref_y
    set vrefs_y [expr {$inp_y + 4.5}]
    draw::via metal3 metal4 $ref_x $ref_y
    draw::path metal4 $wire [list $ref_x $ref_y $ref_x $band_y]
    draw::via metal4 metal5 $ref_x $band_y
    draw::via metal1 metal5 $head_x $high_head 0.5
    draw::via metal3 metal5 $head_x $vrefs_y
    draw::path metal5 $kelvin [list $ref_x $band_y $head_x $band_y $head_x $vrefs_y]
    draw::hwire metal3 $dx1 $head_x $vrefs_y 2.0
    draw::pin VREFS metal3 $dx1 [expr {$vrefs_y - 1.0}] [expr {$dx1 + 2.0}] [expr {$vrefs_y + 1.0}]

    # PINS ON THE BLOCKS' BOTTOM EDGES
    block_pin IB_AMP tilvox_amp1 IB
    block_pin IB_DAC tilvox_trimdac IB
    foreach bit {D5 D4 D3 D2 D1 D0} {
        block_pin $bit tilvox_trimdac $bit
    }

    # SUPPLIES
    # Metal5 straps join the DAC's rails to amp1's, and the array's ring to VSS.
    set right_edge [expr {$right_x + $dac_width}]
    set strap_x [expr {$right_edge - 4.5}]
    set vdd_y [expr {$array_y + 28.0}]
    lassign [draw::terminal tilvox_stage1 tilvox_amp1 VDD] -> amp1_vdd_y
    lassign [draw::terminal tilvox_stage1 tilvox_trimdac VDD] -> dac_vdd_y
    set amp1_tap_x [expr {$amp1_width - 11.45}]
    draw::via metal3 metal5 $strap_x $dac_vdd_y
    draw::via metal3 metal5 $amp1_tap_x $amp1_vdd_y
    draw::path metal5 $strap [list $strap_x $dac_vdd_y $strap_x $vdd_y $amp1_tap_x $vdd_y $amp1_tap_x $amp1_vdd_y]

    set vss_y 6.0
    lassign [draw::terminal tilvox_stage1 tilvox_trimdac VSS] -> dac_vss_y
    lassign [draw::terminal tilvox_stage1 tilvox_feedback VSS] ring_x ring_y
    set amp1_vss_y 1.0
    set dac_tap_x [expr {$right_edge - 2.5}]
    draw::via metal3 metal5 $amp1_tap_x $amp1_vss_y
    draw::via metal3 metal5 $dac_tap_x $dac_vss_y
    draw::via metal3 metal5 $ring_x $ring_y
    draw::path metal5 $strap [list $amp1_tap_x $amp1_vss_y $amp1_tap_x $vss_y $dac_tap_x $vss_y $dac_tap_x $dac_vss_y]
    draw::path metal5 $strap [list $ring_x $ring_y $ring_x $vss_y]

    block_pin VDD tilvox_amp1 VDD
    block_pin VSS tilvox_amp1 VSS
}

stage1::draw
load tilvox_stage1
file mkdir [file dirname $stage1::output]
gds write $stage1::output
quit -noprompt
