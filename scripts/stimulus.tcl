namespace eval stimulus {}

proc stimulus::number {value} {
    return [format %.9g $value]
}

# A PWL source as continuation lines, one point a line.
proc stimulus::pwl_lines {name plus minus points} {
    set lines [list "$name $plus $minus pwl("]
    foreach {t v} $points {
        lappend lines "+ [number $t] [number $v]"
    }
    lappend lines "+ )"
    return $lines
}

# A logic input that rises and falls with 1 us edges at the given times.
proc stimulus::logic_pwl {name node edges} {
    set points [list 0 0]
    set level 0
    foreach t $edges {
        set next [expr {$level == 0 ? "{vdd}" : 0}]
        lappend points [number $t] [expr {$level == 0 ? 0 : "{vdd}"}] [number [expr {$t + 1e-6}]] $next
        set level [expr {!$level}]
    }
    return "$name $node 0 pwl([join $points { }])"
}

# CLK with 1 us edges from delay on, stopped before stop.
proc stimulus::clock {delay period stop} {
    set width [expr {$period / 2 - 1e-6}]
    set periods [expr {int(($stop - $delay) / $period)}]
    return "vclock clock_source 0 pulse(0 {vdd} [number $delay] 1u 1u [number $width] [number $period] $periods)"
}

proc stimulus::ramps {ramp} {
    set t [number $ramp]
    return [list \
        "vsupply supply 0 pwl(0 0 $t {vdd})" \
        "vref_source vref_source 0 pwl(0 0 $t {vref})" \
        "vbias_supply bias_supply 0 pwl(0 0 $t {vdd})" \
        "ibias_source bias_supply ibias pwl(0 0 $t 1u)"]
}

proc stimulus::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
