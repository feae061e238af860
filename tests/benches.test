package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Subcircuit names of every instance line (x...) in a SPICE file, with its
# continuation lines joined.
proc instances {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match -nocase x* $line]} {
            set words [regexp -all -inline {\S+} $line]
            set last ""
            foreach word $words {
                if {[string first = $word] < 0} {
                    set last $word
                }
            }
            lappend result $last
        }
    }
    return $result
}

# Stage1 and stage2 are drawn and extracted flat, so only tilvox_stage1 and
# tilvox_stage2 themselves may hold their children; a bench that placed them
# would simulate their schematics.
set drawn_children {tilvox_amp1 tilvox_trimdac tilvox_feedback tilvox_amp2 tilvox_feedback2}

test benches-1 {no bench or upper level places a child of a drawn stage} -body {
    set found {}
    set files [concat [glob -directory [file join $root benches] *.sp] \
        [glob -directory [file join $root cells] *.spice]]
    foreach path $files {
        if {[file tail $path] in {tilvox_stage1.spice tilvox_stage2.spice}} {
            continue
        }
        foreach cell [instances $path] {
            if {$cell in $drawn_children} {
                lappend found "[file tail $path]: $cell"
            }
        }
    }
    set found
} -result {}

test benches-2 {the reader finds the children in each stage and the stages in the loop bench} -body {
    list [lsort [instances [file join $root cells tilvox_stage1.spice]]] \
        [lsort [instances [file join $root cells tilvox_stage2.spice]]] \
        [expr {"tilvox_stage1" in [instances [file join $root benches loop.sp]]}] \
        [expr {"tilvox_stage2" in [instances [file join $root benches loop.sp]]}]
} -result {{sky130_fd_pr__res_high_po_1p41 tilvox_amp1 tilvox_feedback tilvox_trimdac} {tilvox_amp2 tilvox_feedback2} 1 1}

test benches-3 {a placed child is found, written on one line or two} -setup {
    set path [makeFile "* deck\nxa vdd 0 in sum out ib tilvox_amp1\nxb vdd 0 sum ib d5 d4\n+ d3 d2 d1 d0 tilvox_trimdac l=1\n" placed.sp]
} -body {
    instances $path
} -cleanup {
    removeFile placed.sp
} -result {tilvox_amp1 tilvox_trimdac}

cleanupTests
