namespace eval model_deck {}

# Copies a deck of benches/model into folder with every .include and source
# made absolute. Names found in the dict files (header.spice, cells.spice and
# the like) are replaced by their paths there, other relative paths are taken
# from root. settings lists .param lines that replace those of the same
# names in the deck. Returns the path of the copy.
proc model_deck::write {template folder root files {settings {}}} {
    set handle [open [file join $root $template] r]
    set lines [split [read $handle] \n]
    close $handle
    set overrides [dict create]
    foreach line $settings {
        if {![regexp {^\.param\s+(\w+)\s*=} $line -> name]} {
            error "setting '$line' is not a .param line"
        }
        dict set overrides $name $line
    }
    set result {}
    foreach line $lines {
        if {[regexp {^(\.include|source)\s+(\S+)\s*$} $line -> keyword path]} {
            if {[dict exists $files $path]} {
                set path [dict get $files $path]
            } elseif {[file pathtype $path] ne "absolute"} {
                set path [file join $root $path]
            }
            if {![file exists $path]} {
                error "$template includes $path, which does not exist"
            }
            set line "$keyword $path"
        } elseif {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $overrides $name]} {
            set line [dict get $overrides $name]
            dict unset overrides $name
        }
        lappend result $line
    }
    if {[dict size $overrides] > 0} {
        error "$template has no .param [join [dict keys $overrides] {, }]"
    }
    set deck [file join $folder [file tail $template]]
    set handle [open $deck w]
    puts $handle [join $result \n]
    close $handle
    return $deck
}

# Runs a deck in its own folder and returns what it printed as name = number.
# A non-zero exit, an error line of ngspice, a figure of expected that is
# missing, or a value that is no number is an error. The log stays beside
# the deck.
proc model_deck::run {deck expected} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck' > '$log' 2>&1"} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on [file tail $deck], see $log: $message"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\M} $line]} {
            error "ngspice reported on [file tail $deck] '[string trim $line]', see $log"
        }
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "[file tail $deck] printed $name = $value, which is no number"
            }
            dict set figures $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "[file tail $deck] printed no $name, see $log"
        }
    }
    return $figures
}

# The temperature (temp) or a .param (vdd, vref) of the corner.spice that
# make ber writes in a corner's folder.
proc model_deck::corner_value {folder name} {
    set handle [open [file join $folder corner.spice] r]
    set text [read $handle]
    close $handle
    if {$name eq "temp"} {
        set pattern {\.temp\s+(\S+)}
    } else {
        set pattern "\\.param\\s+$name\\s*=\\s*(\\S+)"
    }
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        error "corner.spice in $folder gives no $name"
    }
    return $value
}
