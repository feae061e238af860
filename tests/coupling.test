package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts coupling.tcl]
set cases [file join $root tests cases]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-4}
}

# KNOWN ANSWERS

test coupling-1 {capacitors in both orders of their nets add up} -body {
    set f [coupling::evaluate [file join $cases coupling_macro.spice]]
    list [near [dict get $f out2_inp_ff] 0.5] [near [dict get $f dout_sum1_ff] 0.82] \
        [near [dict get $f d3_inp_ff] 0.06]
} -result {1 1 1}

test coupling-2 {the worst pair is the largest, wherever it stands} -body {
    set f [coupling::evaluate [file join $cases coupling_macro.spice]]
    list [near [dict get $f worst_ff] 1.5] [near [dict get $f d5_sum1_ff] 1.5]
} -result {1 1}

test coupling-3 {pairs without a capacitor read zero, and other cells are not read} -body {
    set f [coupling::evaluate [file join $cases coupling_macro.spice]]
    list [dict get $f hold_inp_ff] [dict get $f fast_sum1_ff] [expr {[dict get $f out2_inp_ff] < 1.0}]
} -result {0.0000 0.0000 1}

test coupling-4 {scale suffixes are read} -body {
    set values {}
    foreach text {0.7f 2p 1.5e-15 3fF 4meg} expected {7e-16 2e-12 1.5e-15 3e-15 4e6} {
        lappend values [expr {abs([coupling::number $text] / $expected - 1) < 1e-9}]
    }
    return $values
} -result {1 1 1 1 1}

# BROKEN INPUT

test coupling-5 {a net of the list missing from the netlist is an error} -body {
    coupling::evaluate [file join $cases coupling_no_sum1.spice]
} -returnCodes error -result {net sum1 is not in tilvox_analog}

test coupling-6 {a value that does not parse is an error} -body {
    coupling::evaluate [file join $cases coupling_garbled.spice]
} -returnCodes error -result {'1.2x-16' is not a capacitance}

test coupling-7 {a missing netlist is an error} -body {
    coupling::evaluate [file join $cases no_such.spice]
} -returnCodes error -match glob -result {no netlist *no_such.spice}

test coupling-8 {a netlist without the macro is an error} -body {
    coupling::evaluate [file join $cases datasheet_rows.toml]
} -returnCodes error -match glob -result {no subcircuit tilvox_analog in *}

cleanupTests
