package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases]

proc slurp {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return $text
}

proc merged {} {
    set flat [slurp [file join $::cases merge_flat.spice]]
    set ports [merge::ports [slurp [file join $::cases merge_schematic.spice]] tilvox_case]
    return [merge::netlist $flat $ports tilvox_case]
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# KNOWN ANSWERS

test merge-1 {the schematic's ports, continuation lines joined, in its order} -body {
    merge::ports [slurp [file join $cases merge_schematic.spice]] tilvox_case
} -result {VDD VSS IN OUT}

test merge-2 {four fingers either way round become one device of m=4 and mult=4} -body {
    lassign [merged] text fingers devices
    list $fingers $devices [device $text X0]
} -result {7 4 {X0 OUT IN a_10# VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.435 ps=3.435 w=2 l=8 mult=4 m=4}}

test merge-3 {drain and source areas of the merged fingers add up to the drawn ones} -body {
    lassign [merged] text
    set line [device $text X0]
    regexp {ad=(\S+).*as=(\S+)} $line -> ad as
    expr {abs(4 * ($ad + $as) - (0.29 + 0.58 + 0.29 + 0.29 + 0.29 + 0.29 + 0.58 + 0.29)) < 1e-9}
} -result 1

test merge-4 {a lone device, a dummy and other lengths stay apart and unmultiplied} -body {
    lassign [merged] text
    list [device $text X4] [device $text X5] [string match *m=* [device $text X6]]
} -result {{X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5} {X5 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4} 0}

test merge-5 {resistors and capacitors are kept as written, and the header takes the schematic's order} -body {
    lassign [merged] text
    set lines [split [string trim $text] \n]
    list [lindex $lines 0] [device $text X7] [device $text C0] [device $text C1] [lindex $lines end]
} -result {{.subckt tilvox_case VDD VSS IN OUT} {X7 a_10# VSS VSS sky130_fd_pr__res_high_po_0p35 l=100} {C0 OUT IN 0.25f} {C1 a_10# VSS 1.5f} {.ends tilvox_case}}

test merge-6 {scale suffixes are read} -body {
    list [expr {abs([merge::number 2.5u] / 2.5e-6 - 1) < 1e-12}] [merge::number 3meg] [merge::number 0.29]
} -result {1 3000000.0 0.29}

# BROKEN INPUT

test merge-7 {a schematic port missing from the layout is an error} -body {
    set flat [slurp [file join $cases merge_flat.spice]]
    merge::netlist $flat {VDD VSS IN OUTB} tilvox_case
} -returnCodes error -match glob -result {schematic port OUTB is no port of the layout*}

test merge-8 {a schematic without the cell is an error} -body {
    merge::ports [slurp [file join $cases merge_schematic.spice]] tilvox_nocell
} -returnCodes error -result {no .subckt tilvox_nocell in the schematic}

test merge-9 {a transistor that is already multiplied is an error} -body {
    merge::netlist ".subckt c A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends\n" {A B} c
} -returnCodes error -result {X0 is already multiplied}

test merge-10 {an unreadable number is an error} -body {
    merge::netlist ".subckt c A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=1x l=1\n.ends\n" {A B} c
} -returnCodes error -result {not a number: 1x}

test merge-11 {a flat netlist without a subcircuit is an error} -body {
    merge::netlist "X0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=1\n" {A B} c
} -returnCodes error -result {no .subckt line in the flat netlist}

cleanupTests
