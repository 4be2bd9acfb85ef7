namespace eval reduce {
    variable ohms 100.0
}

# a differential pin amplitude (V peak) as dBm into 100 ohm, and back
proc reduce::dbm {amplitude} {
    variable ohms
    if {![string is double -strict $amplitude] || $amplitude <= 0} {
        error "amplitude must be a positive number, not $amplitude"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $ohms) / 1e-3)}]
}

proc reduce::amplitude {dbm} {
    variable ohms
    if {![string is double -strict $dbm]} {
        error "level must be a number, not $dbm"
    }
    return [expr {sqrt(2.0 * $ohms * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# input level at which the gain has fallen 1 dB below its value at the lowest
# level, between the two levels that bracket it; levels rise, failed points are ""
proc reduce::compression {levels gains {drop 1.0}} {
    set points {}
    foreach level $levels gain $gains {
        if {$gain eq ""} {
            continue
        }
        if {![string is double -strict $level] || ![string is double -strict $gain]} {
            error "not a number: $level, $gain"
        }
        if {[llength $points] > 0 && $level <= [lindex $points end-1]} {
            error "input levels must rise"
        }
        lappend points $level $gain
    }
    if {[llength $points] < 4} {
        error "fewer than two points"
    }
    set reference [lindex $points 1]
    set target [expr {$reference - $drop}]
    foreach {level gain} $points {
        if {$gain <= $target} {
            if {![info exists last_level]} {
                error "the lowest level is already compressed"
            }
            return [expr {$last_level + ($level - $last_level) * ($last_gain - $target) / ($last_gain - $gain)}]
        }
        set last_level $level
        set last_gain $gain
    }
    error "the gain never falls $drop dB below [format %.2f $reference] dB"
}
