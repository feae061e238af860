#!/usr/bin/env tclsh
# Joins the parallel fingers of each transistor in a flat extraction and puts
# its ports in the schematic's order:
#   tclsh scripts/merge_fingers.tcl FLAT SCHEMATIC CELL OUT
# FLAT is Magic's flat netlist (layout/extract.tcl), SCHEMATIC a netlist that
# holds `.subckt CELL ...`, OUT the netlist the chain benches simulate.
#
# Fingers are merged where model, w, l, gate and body are equal and drain and
# source join the same two nets, either way round. The merged device carries
# m=N, so the simulator evaluates one instance for N equal ones, and mult=N,
# so that the kit's mismatch term, which divides by sqrt(l*w*mult), draws one
# deviation with the spread of all N fingers together. Its drain and source
# areas and perimeters are the fingers' mean, so their sums are kept. Every
# other line (capacitors, resistors, MIM units) is written as Magic wrote it.

source [file join [file dirname [info script]] spice.tcl]

namespace eval merge {}

# A value of a device line as a SPICE number (scripts/spice.tcl).
proc merge::number {text} {
    if {[catch {spice::number $text} value]} {
        error "not a number: $text"
    }
    return $value
}

# The ports of `.subckt CELL` in a netlist's text.
proc merge::ports {text cell} {
    foreach line [spice::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            return $ports
        }
    }
    error "no .subckt $cell in the schematic"
}

proc merge::is_mos {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

# The merged netlist's text from Magic's flat netlist and the schematic's ports.
proc merge::netlist {flat_text schematic_ports cell} {
    set rename {}
    set header ""
    set groups {}
    set order {}
    set others {}
    set fingers 0
    foreach line [spice::lines $flat_text] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set magic_ports [lrange $words 2 end]
            if {[llength $magic_ports] != [llength $schematic_ports]} {
                error "the layout has ports {$magic_ports}, the schematic {$schematic_ports}"
            }
            foreach port $schematic_ports {
                set index [lsearch -exact -nocase $magic_ports $port]
                if {$index < 0} {
                    error "schematic port $port is no port of the layout {$magic_ports}"
                }
                dict set rename [lindex $magic_ports $index] $port
            }
            set header ".subckt $cell [join $schematic_ports]"
            continue
        }
        if {$first eq ".ends" || $first eq ".end"} {
            continue
        }
        # nodes keep Magic's names, ports take the schematic's spelling
        set mapped {}
        foreach word $words {
            if {[dict exists $rename $word]} {
                lappend mapped [dict get $rename $word]
            } else {
                lappend mapped $word
            }
        }
        if {[string match x* $first] && [llength $mapped] >= 6 && [is_mos [lindex $mapped 5]]} {
            lassign $mapped name drain gate source body model
            set values {}
            foreach pair [lrange $mapped 6 end] {
                lassign [split $pair =] key value
                dict set values [string tolower $key] [number $value]
            }
            foreach key {w l} {
                if {![dict exists $values $key]} {
                    error "$name has no $key"
                }
            }
            foreach key {ad as pd ps} {
                if {![dict exists $values $key]} {
                    dict set values $key 0.0
                }
            }
            if {[dict exists $values m] || [dict exists $values mult]} {
                error "$name is already multiplied"
            }
            # one orientation for each pair of nets
            if {[string compare $drain $source] > 0} {
                lassign [list $source $drain] drain source
                lassign [list [dict get $values as] [dict get $values ad]] ad as
                lassign [list [dict get $values ps] [dict get $values pd]] pd ps
                dict set values ad $ad
                dict set values as $as
                dict set values pd $pd
                dict set values ps $ps
            }
            set key [list $model [dict get $values w] [dict get $values l] $gate $body $drain $source]
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key [list $name {}]
            }
            set entry [dict get $groups $key]
            lset entry 1 [concat [lindex $entry 1] [list $values]]
            dict set groups $key $entry
            incr fingers
            continue
        }
        lappend others [join $mapped]
    }
    if {$header eq ""} {
        error "no .subckt line in the flat netlist"
    }
    set devices {}
    foreach key $order {
        lassign $key model w l gate body drain source
        lassign [dict get $groups $key] name list
        set count [llength $list]
        set sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}
        foreach values $list {
            foreach field {ad as pd ps} {
                dict set sums $field [expr {[dict get $sums $field] + [dict get $values $field]}]
            }
        }
        set line "$name $drain $gate $source $body $model"
        foreach field {ad pd as ps} {
            append line [format " %s=%.6g" $field [expr {[dict get $sums $field] / $count}]]
        }
        append line [format " w=%.6g l=%.6g" $w $l]
        if {$count > 1} {
            append line " mult=$count m=$count"
        }
        lappend devices $line
    }
    set text "$header\n[join $devices \n]\n"
    if {[llength $others] > 0} {
        append text "[join $others \n]\n"
    }
    append text ".ends $cell\n"
    return [list $text $fingers [llength $devices]]
}

proc merge::main {argv} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl FLAT SCHEMATIC CELL OUT"
        exit 2
    }
    lassign $argv flat schematic cell out
    foreach file [list $flat $schematic] {
        if {![file exists $file]} {
            puts stderr "merge_fingers: no file $file"
            exit 1
        }
    }
    set handle [open $flat r]
    set flat_text [read $handle]
    close $handle
    set handle [open $schematic r]
    set ports [ports [read $handle] $cell]
    close $handle
    lassign [netlist $flat_text $ports $cell] text fingers devices
    set handle [open $out w]
    puts $handle "* $cell, extracted by Magic from build/layout/$cell.gds (layout/extract.tcl),"
    puts $handle "* its $fingers transistor fingers merged into $devices devices by scripts/merge_fingers.tcl."
    puts $handle "* Generated by make; not committed."
    puts -nonewline $handle $text
    close $handle
    puts "$cell: $fingers fingers merged into $devices transistors"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    merge::main $argv
}
