# Reading SPICE netlists: numbers with their scale suffixes, and lines with
# their continuations joined. Sourced by the scripts that read netlists.

namespace eval spice {}

# A SPICE number with an optional scale suffix and an optional unit F after
# it ("0.7f", "3fF", "4meg", "1.5e-15").
proc spice::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?f?$} \
            $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# The lines of a netlist's text, each with its + continuations joined.
proc spice::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}
