#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
set cores 2
if {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne ""} {
    set cores $env(NUM_CORES)
}
set config [file join $root flow config.mk]
set sdc [file join $root flow tilvox_trim.sdc]
set checks [file join $root flow final_checks.tcl]
set results [file join $work results sky130hd tilvox_trim base]
set reports [file join $work reports sky130hd tilvox_trim base]
set logs [file join $work logs sky130hd tilvox_trim base]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail {file count} {
    if {![file exists $file]} {
        return "(no $file)"
    }
    set handle [open $file r]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# TOOLS AND INPUTS
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach file [list $config $sdc $checks [file join $root rtl tilvox_trim.sv]] {
    if {![file readable $file]} {
        fail "missing $file"
    }
}
if {![string is integer -strict $cores] || $cores < 1} {
    fail "NUM_CORES is not a positive count: $cores"
}
# The SDC's clk_period, read before the flow runs, for the check of an
# untimed path after it.
set handle [open $sdc r]
set sdc_text [read $handle]
close $handle
if {![regexp -line {^set clk_period ([0-9.]+)\s*$} $sdc_text -> period]} {
    fail "no clk_period in $sdc"
}

# FLOW
# The folder is emptied first, so every figure comes from this run.
file delete -force $work
file mkdir $work
cd $work

# Make's variables from a calling make must not reach the flow's own.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
# Yosys's abc hangs under a long TMPDIR when TERM is unset.
set env(TMPDIR) /tmp

set make_call [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work]
set flow_log [file join $work flow.log]
set start [clock milliseconds]
set status [catch {
    exec {*}$make_call NUM_CORES=$cores finish >& $flow_log
}]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} {
    puts stderr [tail $flow_log 30]
    fail "make finish stopped after [format %.0f $wall] s, see $flow_log"
}
foreach file {6_final.odb 6_final.spef 6_final.v 6_final.gds} {
    if {![file exists [file join $results $file]] || [file size [file join $results $file]] == 0} {
        fail "the flow left no $file in $results"
    }
}

# CPU time of the steps, from the flow's own timing line in each log.
set cpu 0.0
set steps 0
foreach log [glob -nocomplain -directory $logs *.log] {
    set handle [open $log r]
    foreach line [split [read $handle] \n] {
        if {[regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} $line -> user system]} {
            set cpu [expr {$cpu + $user + $system}]
            incr steps
        }
    }
    close $handle
}
if {$steps == 0} {
    fail "no CPU time line in the logs of $logs"
}
puts "flow: make finish took [format %.0f $wall] s on $cores cores, [format %.0f $cpu] s of CPU in $steps steps"

# FINAL CHECKS
# Each corner is timed in a session of its own, with its Liberty alone, taken
# from the flow's own settings so that config.mk names them once.
if {[catch {exec {*}$make_call print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    fail "make could not print the corner Liberty: $printed"
}
set sessions [list layout ""]
foreach check {slow fast} {
    set key [string toupper $check]_LIB_FILES
    if {![regexp -line "^$key: (\\S+)\\s*\$" $printed -> lib] || ![file readable $lib]} {
        fail "no single readable $key in the flow's settings"
    }
    lappend sessions $check $lib
}
set expected {
    layout {drc_violations antenna_violations unrouted_nets instances cell_count core_area_um2 die_area_um2}
    slow {setup_ns hold_ns slew_violations capacitance_violations fanout_violations}
    fast {setup_ns hold_ns slew_violations capacitance_violations fanout_violations}
}
set env(TILVOX_RESULTS) $results
set env(TILVOX_REPORTS) $reports
set env(TILVOX_SDC) $sdc
set figures [dict create]
foreach {check lib} $sessions {
    set env(TILVOX_CHECK) $check
    set env(TILVOX_LIB) $lib
    set log [file join $work final_$check.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $checks >& $log}]} {
        puts stderr [tail $log 20]
        fail "the $check checks failed, see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*\[ERROR .*$} $text line]} {
        fail "the $check checks reported: $line"
    }
    foreach line [split $text \n] {
        if {[regexp {^FIGURE (\S+) (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "the $check checks gave $name as $value"
            }
            dict set figures $check $name $value
        }
    }
    foreach name [dict get $expected $check] {
        if {![dict exists $figures $check $name]} {
            fail "the $check checks gave no $name, see $log"
        }
    }
}

# A slack as large as the SDC's clock period means no path was timed.
foreach check {slow fast} {
    foreach name {setup_ns hold_ns} {
        if {abs([dict get $figures $check $name]) >= $period} {
            fail "$name at $check is [dict get $figures $check $name], no timed path"
        }
    }
}

# FIGURES
set layout [dict get $figures layout]
set parts [dict create \
    drc_violations [dict get $layout drc_violations] \
    antenna_violations [dict get $layout antenna_violations] \
    unrouted_nets [dict get $layout unrouted_nets]]
foreach name {slew_violations capacitance_violations fanout_violations} {
    dict set parts $name [expr {[dict get $figures slow $name] + [dict get $figures fast $name]}]
}
set violations 0
dict for {name value} $parts {
    puts "$name = [expr {int($value)}]"
    incr violations [expr {int($value)}]
}
puts "violations = $violations"
foreach check {slow fast} {
    puts "setup_${check}_ns = [format %.4f [dict get $figures $check setup_ns]]"
    puts "hold_${check}_ns = [format %.4f [dict get $figures $check hold_ns]]"
}
puts "cell_count = [expr {int([dict get $layout cell_count])}]"
puts "instances = [expr {int([dict get $layout instances])}]"
puts "core_area_um2 = [format %.1f [dict get $layout core_area_um2]]"
puts "die_area_um2 = [format %.1f [dict get $layout die_area_um2]]"
