#!/usr/bin/env tclsh
# Coupling capacitance from the macro's switching and large-swing nets to its
# two most sensitive nets, read from the capacitors of an extracted netlist.

set here [file dirname [info script]]
source [file join $here report.tcl]
source [file join $here spice.tcl]

namespace eval coupling {
    variable cell tilvox_analog
    variable aggressors {out2 DOUT D5 D4 D3 D2 D1 D0 HOLD FAST}
    variable victims {INP sum1}
    variable budget_ff 1.0
}

# A capacitance as a SPICE number (scripts/spice.tcl).
proc coupling::number {text} {
    if {[catch {spice::number $text} value]} {
        error "'$text' is not a capacitance"
    }
    return $value
}

# Capacitors of one subcircuit as a list of {net net farads}, and every net
# that any of its elements names.
proc coupling::read {path cell} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set inside 0
    set found 0
    set capacitors {}
    set nets [dict create]
    foreach line [spice::lines $text] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            if {$inside} {
                set found 1
                foreach port [lrange $words 2 end] {
                    dict set nets [string tolower $port] 1
                }
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "c"} {
            if {[llength $words] < 4} {
                error "capacitor line '$line' has no value"
            }
            lassign $words - a b value
            lappend capacitors [list [string tolower $a] [string tolower $b] [number $value]]
            dict set nets [string tolower $a] 1
            dict set nets [string tolower $b] 1
        } elseif {[string index $first 0] in {x m r d}} {
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} {
                    dict set nets [string tolower $word] 1
                }
            }
        }
    }
    if {!$found} {
        error "no subcircuit $cell in $path"
    }
    if {[llength $capacitors] == 0} {
        error "subcircuit $cell in $path has no capacitors"
    }
    return [list $capacitors $nets]
}

# Coupling in fF of every aggressor to every victim, the worst pair and the
# budget it is held to.
proc coupling::evaluate {path} {
    variable cell
    variable aggressors
    variable victims
    variable budget_ff
    lassign [read $path $cell] capacitors nets
    foreach net [concat $aggressors $victims] {
        if {![dict exists $nets [string tolower $net]]} {
            error "net $net is not in $cell"
        }
    }
    set figures [dict create]
    set worst -1
    set worst_pair ""
    foreach aggressor $aggressors {
        foreach victim $victims {
            set a [string tolower $aggressor]
            set v [string tolower $victim]
            set sum 0.0
            foreach capacitor $capacitors {
                lassign $capacitor x y farads
                if {($x eq $a && $y eq $v) || ($x eq $v && $y eq $a)} {
                    set sum [expr {$sum + $farads}]
                }
            }
            set femtofarads [expr {$sum * 1e15}]
            dict set figures ${a}_${v}_ff [format %.4f $femtofarads]
            if {$femtofarads > $worst} {
                set worst $femtofarads
                set worst_pair "$aggressor to $victim"
            }
        }
    }
    dict set figures worst_ff [format %.4f $worst]
    dict set figures budget_ff $budget_ff
    puts stderr "coupling: worst $worst_pair, [format %.4f $worst] fF against $budget_ff fF"
    return $figures
}

# The netlist is the first argument, else the one that signoff hands the bench.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0 && [info exists env(SIGNOFF_NETLIST)]} {
        set argv [list $env(SIGNOFF_NETLIST)]
    }
    report::run coupling $argv {
        coupling::evaluate $folder
    }
}
