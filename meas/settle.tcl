#!/usr/bin/env tclsh
# usage: settle.tcl -release S ?-band_db DB? ?-window S? FILE
# FILE holds wrdata columns of one waveform that steps to a new value
# after a release; prints the time from release until it stays within
# the band around its final value

source [file join [file dirname [info script]] dft.tcl]

namespace eval settle {}

# mean of the piecewise-linear waveform over [start, stop]
proc settle::mean {times values start stop} {
    set sum 0.0
    set previous_time $start
    set previous_value [dft::value_at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set sum [expr {$sum + 0.5 * ($previous_value + $value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [dft::value_at $times $values $stop]
    set sum [expr {$sum + 0.5 * ($previous_value + $value) * ($stop - $previous_time)}]
    return [expr {$sum / ($stop - $start)}]
}

# returns the settling time after release and the final value
proc settle::time {times values release band_db window} {
    set first [lindex $times 0]
    set stop [lindex $times end]
    if {$release <= $first || $release + 2.0 * $window > $stop} {
        dft::fail "release at $release leaves no room for two windows of $window before the end at $stop"
    }

    # final value, and the window before it as proof of arrival
    set final [mean $times $values [expr {$stop - $window}] $stop]
    set earlier [mean $times $values [expr {$stop - 2.0 * $window}] [expr {$stop - $window}]]
    if {$final == 0.0 || $earlier / $final <= 0.0} {
        dft::fail "no final value: $earlier then $final"
    }
    set drift [expr {20.0 * log10($earlier / $final)}]
    if {abs($drift) > 0.1 * $band_db} {
        dft::fail [format "final value not reached: the last two windows differ by %.3g dB" $drift]
    }

    # band on the ratio to the final value, so either sign works
    set low [expr {pow(10.0, -$band_db / 20.0)}]
    set high [expr {pow(10.0, $band_db / 20.0)}]
    set ratios {}
    foreach time $times value $values {
        set ratio [expr {$value / $final}]
        if {$time <= $release && $ratio >= $low} {
            dft::fail [format "output before release is within %.3g dB of final, or above it" $band_db]
        }
        lappend ratios $ratio
    }

    # last sample outside the band, then the crossing into it
    set index [expr {[llength $times] - 1}]
    while {$index >= 0} {
        set ratio [lindex $ratios $index]
        if {$ratio < $low || $ratio > $high} {
            break
        }
        incr index -1
    }
    if {$index < 0 || $index == [llength $times] - 1} {
        dft::fail "the output never stays in the band"
    }
    set r0 [lindex $ratios $index]
    set r1 [lindex $ratios $index+1]
    set edge [expr {$r0 < $low ? $low : $high}]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set crossing [expr {$t0 + ($t1 - $t0) * ($edge - $r0) / ($r1 - $r0)}]
    return [list [expr {$crossing - $release}] $final]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [dft::parse_options $argv {release "" band_db 1.0 window 100e-9}] option_list files
    array set option $option_list
    if {[llength $files] != 1} {
        dft::fail "usage: settle.tcl -release S ?-band_db DB? ?-window S? FILE"
    }
    foreach name {release band_db window} {
        if {$option($name) eq "" || $option($name) <= 0} {
            dft::fail "-$name must be given and positive"
        }
    }
    lassign [dft::read_table [lindex $files 0] 1] times values
    lassign [settle::time $times $values $option(release) $option(band_db) $option(window)] settle final
    puts [format "final_v = %.6g" $final]
    puts [format "settle_ns = %.3f" [expr {1e9 * $settle}]]
}
