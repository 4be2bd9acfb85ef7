#!/usr/bin/env tclsh
# usage: lo_quad.tcl -flo HZ FILE
# FILE holds wrdata columns of the differential I and Q quad gate voltages;
# the last whole LO cycles of the record are read, at least two

source [file join [file dirname [info script]] dft.tcl]

lassign [dft::parse_options $argv {flo ""}] option_list files
array set option $option_list
if {[llength $files] != 1} {
    dft::fail "usage: lo_quad.tcl -flo HZ FILE"
}
if {$option(flo) eq "" || $option(flo) <= 0} {
    dft::fail "-flo must be given and positive"
}
set flo $option(flo)

lassign [dft::read_table [lindex $files 0] 2] times vi vq

# whole cycles, counted back from the end
set stop [lindex $times end]
set cycles [expr {int(floor(($stop - [lindex $times 0]) * $flo + 1e-6))}]
if {$cycles < 2} {
    dft::fail "the record holds $cycles whole LO cycles, fewer than 2"
}
set start [expr {$stop - $cycles / double($flo)}]

proc cycle_of {time} {
    global start flo cycles
    return [expr {min($cycles - 1, max(0, int(floor(($time - $start) * $flo))))}]
}

# rising and falling zero crossings inside the whole cycles, by linear
# interpolation; a point at exactly zero counts as positive
proc crossings {name times values} {
    global start
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value < 0.0 && $value >= 0.0} {
            set direction rising
        } elseif {$previous_value >= 0.0 && $value < 0.0} {
            set direction falling
        } else {
            set direction ""
        }
        if {$direction ne ""} {
            set crossing [expr {$previous_time - $previous_value * ($time - $previous_time) / ($value - $previous_value)}]
            if {$crossing >= $start} {
                lappend result [list [cycle_of $crossing] $direction $crossing]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {[llength $result] == 0} {
        dft::fail "$name never crosses zero in the last $::cycles LO cycles"
    }
    return $result
}
set i_crossings [crossings vi $times $vi]
set q_crossings [crossings vq $times $vq]
if {[llength $i_crossings] != [llength $q_crossings]} {
    dft::fail "vi crosses zero [llength $i_crossings] times and vq [llength $q_crossings] times"
}

# exactly one rising and one falling crossing of each signal in every cycle
foreach name {vi vq} list [list $i_crossings $q_crossings] {
    array unset found
    foreach crossing $list {
        lassign $crossing cycle direction time
        lappend found($cycle,$direction) $time
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        foreach direction {rising falling} {
            set count [expr {[info exists found($cycle,$direction)] ? [llength $found($cycle,$direction)] : 0}]
            if {$count != 1} {
                dft::fail "$name has $count $direction crossings in LO cycle [expr {$cycle + 1}] of $cycles"
            }
            set ${name}_time($cycle,$direction) [lindex $found($cycle,$direction) 0]
        }
    }
}

proc wrap {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        return [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        return [expr {$angle + 360.0}]
    }
    return $angle
}

# phase of each pair, less the quarter period by which Q leads
set pi [expr {acos(-1)}]
set offsets {}
set sum_cos 0.0
set sum_sin 0.0
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    foreach direction {rising falling} {
        set offset [wrap [expr {($vi_time($cycle,$direction) - $vq_time($cycle,$direction)) * 360.0 * $flo - 90.0}]]
        lappend offsets $offset
        set sum_cos [expr {$sum_cos + cos($offset * $pi / 180.0)}]
        set sum_sin [expr {$sum_sin + sin($offset * $pi / 180.0)}]
    }
}

# the offsets are averaged about their circular mean, so a set that
# straddles +-180 degrees does not average to zero
set centre [expr {atan2($sum_sin, $sum_cos) * 180.0 / $pi}]
set deviation 0.0
foreach offset $offsets {
    set deviation [expr {$deviation + [wrap [expr {$offset - $centre}]]}]
}
set phase [wrap [expr {$centre + $deviation / [llength $offsets]}]]

# peak-to-peak of each cycle's samples
foreach name {vi vq} values [list $vi $vq] {
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set low($cycle) Inf
        set high($cycle) -Inf
        set points($cycle) 0
    }
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        set cycle [cycle_of $time]
        set low($cycle) [expr {min($low($cycle), $value)}]
        set high($cycle) [expr {max($high($cycle), $value)}]
        incr points($cycle)
    }
    set sum 0.0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        if {$points($cycle) < 8} {
            dft::fail "$name has only $points($cycle) time points in LO cycle [expr {$cycle + 1}]"
        }
        set sum [expr {$sum + $high($cycle) - $low($cycle)}]
    }
    set ${name}_vpp [expr {$sum / $cycles}]
}

# a dead buffer's gate still carries the network's feedthrough, in quadrature
# and in ratio, so no figure is given under 0.2 V p-p, where the quad would
# hardly convert; a driven gate swings about 1 V
foreach name {vi vq} {
    if {[set ${name}_vpp] < 0.2} {
        dft::fail "$name swings [format %.3g [set ${name}_vpp]] V p-p, under 0.2 V"
    }
}

puts [format "cycles = %d" $cycles]
puts [format "lo_phase_deg = %.4f" $phase]
puts [format "lo_phase_error_deg = %.4f" [expr {abs($phase)}]]
puts [format "lo_i_vpp = %.6g" $vi_vpp]
puts [format "lo_q_vpp = %.6g" $vq_vpp]
puts [format "lo_ratio_db = %.4f" [expr {20.0 * log10($vq_vpp / $vi_vpp)}]]
