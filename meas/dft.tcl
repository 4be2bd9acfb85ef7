namespace eval dft {}

proc dft::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# read wrdata output: time and one value per vector, every vector on the
# same time axis (ngspice writes the scale again before each vector)
proc dft::read_table {path count} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        set column($index) {}
    }
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            close $channel
            fail "$path:$line_number: expected [expr {2 * $count}] columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                close $channel
                fail "$path:$line_number: not a number: $field"
            }
        }
        set time [lindex $fields 0]
        for {set index 0} {$index < $count} {incr index} {
            if {[lindex $fields [expr {2 * $index}]] != $time} {
                close $channel
                fail "$path:$line_number: vectors are on different time axes"
            }
            lappend column($index) [lindex $fields [expr {2 * $index + 1}]]
        }
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            close $channel
            fail "$path:$line_number: time does not increase"
        }
        lappend times $time
    }
    close $channel
    if {[llength $times] < 16} {
        fail "$path: only [llength $times] time points"
    }
    set result [list $times]
    for {set index 0} {$index < $count} {incr index} {
        lappend result $column($index)
    }
    return $result
}

# integral of a piecewise-linear x(t) times exp(-j w t) over one segment,
# exact for the straight line between the two points
proc dft::segment {omega t0 x0 t1 x1} {
    set h [expr {$t1 - $t0}]
    set middle [expr {0.5 * ($t0 + $t1)}]
    set xm [expr {0.5 * ($x0 + $x1)}]
    set slope [expr {($x1 - $x0) / $h}]
    set theta [expr {0.5 * $omega * $h}]
    if {abs($theta) < 1e-3} {
        set sinc [expr {1.0 - $theta * $theta / 6.0}]
        set odd [expr {$h * $h * $h / 12.0 * (1.0 - $theta * $theta / 10.0)}]
    } else {
        set sinc [expr {sin($theta) / $theta}]
        set odd [expr {2.0 * (sin($theta) - $theta * cos($theta)) / ($omega * $omega)}]
    }
    # xm*h*sinc is real, the slope term is -j*slope*odd, then rotate by exp(-j w tm)
    set real_part [expr {$xm * $h * $sinc}]
    set imag_part [expr {-$slope * $odd}]
    set phase [expr {-$omega * $middle}]
    set c [expr {cos($phase)}]
    set s [expr {sin($phase)}]
    return [list [expr {$real_part * $c - $imag_part * $s}] [expr {$real_part * $s + $imag_part * $c}]]
}

# index of the last time point at or before time
proc dft::locate {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set probe [expr {($low + $high) / 2}]
        if {[lindex $times $probe] <= $time} {
            set low $probe
        } else {
            set high $probe
        }
    }
    return $low
}

proc dft::value_at {times values time} {
    set low [locate $times $time]
    set high [expr {$low + 1}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set x0 [lindex $values $low]
    set x1 [lindex $values $high]
    return [expr {$x0 + ($x1 - $x0) * ($time - $t0) / ($t1 - $t0)}]
}

# integral of the piecewise-linear x(t) times exp(-j w t) over [start, stop]
proc dft::integral {times values omega start stop} {
    set sum_re 0.0
    set sum_im 0.0
    set previous_time $start
    set previous_value [value_at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        lassign [segment $omega $previous_time $previous_value $time $value] re im
        set sum_re [expr {$sum_re + $re}]
        set sum_im [expr {$sum_im + $im}]
        set previous_time $time
        set previous_value $value
    }
    lassign [segment $omega $previous_time $previous_value $stop [value_at $times $values $stop]] re im
    return [list [expr {$sum_re + $re}] [expr {$sum_im + $im}]]
}

# amplitude and phase (deg) of the tone at frequency over [start, stop]
proc dft::tone {times values frequency start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        fail "window $start to $stop lies outside the data ([lindex $times 0] to [lindex $times end])"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set length [expr {$stop - $start}]
    lassign [integral $times $values $omega $start $stop] sum_re sum_im
    set amplitude [expr {2.0 * hypot($sum_re, $sum_im) / $length}]
    set phase [expr {atan2($sum_im, $sum_re)}]

    # the straight lines between time points lose part of a tone that has
    # few points a period (0.15 dB at 2.41 GHz with steps of up to 40 ps),
    # so the amplitude is divided by what a pure tone of the same frequency
    # and phase loses on the same points
    set first [locate $times $start]
    set last [expr {min([locate $times $stop] + 1, [llength $times] - 1)}]
    set span [lrange $times $first $last]
    set pure [lmap time $span {expr {cos($omega * $time + $phase)}}]
    lassign [integral $span $pure $omega $start $stop] pure_re pure_im
    set kept [expr {2.0 * hypot($pure_re, $pure_im) / $length}]
    if {!($kept > 0.5)} {
        fail "too few time points a period at $frequency Hz"
    }
    return [list [expr {$amplitude / $kept}] [expr {$phase * 180.0 / acos(-1)}]]
}

# running integral of x(t) exp(-j w t) at every time point
proc dft::running {times values frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set sum_re 0.0
    set sum_im 0.0
    set result [list [list 0.0 0.0]]
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        lassign [segment $omega $previous_time $previous_value $time $value] re im
        set sum_re [expr {$sum_re + $re}]
        set sum_im [expr {$sum_im + $im}]
        lappend result [list $sum_re $sum_im]
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc dft::parse_options {argv defaults} {
    array set options $defaults
    set files {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {[string match -* $word] && [info exists options([string range $word 1 end])]} {
            if {[llength $argv] == 0} {
                fail "$word needs a value"
            }
            set argv [lassign $argv value]
            set options([string range $word 1 end]) $value
        } elseif {[string match -* $word]} {
            fail "unknown option $word"
        } else {
            lappend files $word
        }
    }
    foreach {name value} [array get options] {
        if {$value ne "" && ![string is double -strict $value]} {
            fail "-$name takes a number, not $value"
        }
    }
    return [list [array get options] $files]
}
