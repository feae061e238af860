#!/usr/bin/env tclsh

# BENCHES
# Each runs one testbench around rtl/tilvox_trim.sv and must print every one
# of its figures exactly once.
set benches {
    logic {
        testbench sim/tilvox_trim_tb.sv
        figures {cases searches loads resets wrong_codes checks cycles failures}
    }
    reset {
        testbench sim/tilvox_trim_reset_tb.sv
        figures {samples unknown_outputs}
    }
}
set design rtl/tilvox_trim.sv

proc fail {message} {
    puts stderr "trim_bench: $message"
    exit 1
}

proc run {what args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            puts $output
            fail "$what exited with status [lindex $code 2]"
        }
        fail "$what could not run: $output"
    }
    return $output
}

if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
    fail "usage: tclsh scripts/trim_bench.tcl [join [dict keys $benches] |]"
}
set name [lindex $argv 0]
set testbench [dict get $benches $name testbench]
set figures [dict get $benches $name figures]

foreach file [list $testbench $design] {
    if {![file readable $file]} {
        fail "$file not found (run from the project root)"
    }
}

# COMPILE
# The older Icarus in /usr/bin gives up on break statements.
set version [run iverilog iverilog -V]
if {![regexp {Icarus Verilog version (\d+)\.} $version -> major] || $major < 13} {
    fail "Icarus Verilog 13 or later is needed, found: [lindex [split $version \n] 0]"
}
set folder [file join build $name]
file mkdir $folder
set image [file join $folder [file rootname [file tail $testbench]].vvp]
file delete -force $image
set compiled [run iverilog iverilog -g2012 -o $image $testbench $design]
if {[regexp -nocase -line {^.*sorry:.*$} $compiled line]} {
    puts $compiled
    fail "iverilog left a construct out: $line"
}
if {![file exists $image]} {
    fail "iverilog wrote no $image"
}

# SIMULATE
set log [run vvp vvp -n $image]
set handle [open [file join $folder $name.log] w]
puts $handle $log
close $handle

# READ
# Diagnostics and the banner pass through; any other line is an error, as is
# a figure missing or printed twice, or a run that did not reach $finish.
set found [dict create]
set finished 0
foreach line [split $log \n] {
    if {$line eq "" || [regexp {^(FAIL|UNKNOWN) } $line] || [regexp {^logic bench: } $line]} {
        continue
    }
    if {[regexp {^\S+:\d+: \$finish called at } $line]} {
        set finished 1
        continue
    }
    if {[regexp {^([a-z_]+) = (-?\d+)$} $line -> figure value]} {
        if {$figure ni $figures} {
            fail "unexpected figure: $line"
        }
        if {[dict exists $found $figure]} {
            fail "$figure printed twice"
        }
        dict set found $figure $value
        continue
    }
    fail "unparsed line in the $name log: $line"
}
if {!$finished} {
    fail "the $name testbench did not reach \$finish"
}

puts $log
foreach figure $figures {
    if {![dict exists $found $figure]} {
        fail "the $name testbench printed no $figure"
    }
}
exit 0
