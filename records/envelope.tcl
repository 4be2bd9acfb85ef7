#!/usr/bin/env tclsh
# usage: envelope.tcl -fif HZ -start S -stop S -points N FILE
# prints "time amplitude" for evenly spaced centres from start to stop, the
# amplitude being the IF tone's over the one IF cycle centred on each time, as
# meas/wake.tcl takes it; FILE holds wrdata columns of the differential RF pin
# voltage and the differential IF voltage

source [file join [file dirname [file normalize [info script]]] .. meas dft.tcl]

lassign [dft::parse_options $argv {fif "" start "" stop "" points ""}] option_list files
array set option $option_list
if {[llength $files] != 1} {
    dft::fail "usage: envelope.tcl -fif HZ -start S -stop S -points N FILE"
}
foreach name {fif start stop points} {
    if {$option($name) eq ""} {
        dft::fail "-$name must be given"
    }
}
if {$option(fif) <= 0 || $option(stop) <= $option(start) || $option(points) < 2
        || $option(points) != int($option(points))} {
    dft::fail "-fif must be positive, -stop after -start and -points a whole number of 2 or more"
}
set period [expr {1.0 / $option(fif)}]

lassign [dft::read_table [lindex $files 0] 2] times rf if_wave
set first [lindex $times 0]
set last [lindex $times end]
if {$option(start) - 0.5 * $period < $first || $option(stop) + 0.5 * $period > $last} {
    dft::fail "centres from $option(start) to $option(stop) need half an IF cycle of data on either side ($first to $last)"
}
set running [dft::running $times $if_wave $option(fif)]

proc integral_at {time} {
    global times running
    set low [dft::locate $times $time]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    lassign [lindex $running $low] re0 im0
    if {$high == $low} {
        return [list $re0 $im0]
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set share [expr {($time - $t0) / ($t1 - $t0)}]
    lassign [lindex $running $high] re1 im1
    return [list [expr {$re0 + ($re1 - $re0) * $share}] [expr {$im0 + ($im1 - $im0) * $share}]]
}

set steps [expr {int($option(points)) - 1}]
for {set index 0} {$index <= $steps} {incr index} {
    set centre [expr {$option(start) + ($option(stop) - $option(start)) * $index / double($steps)}]
    lassign [integral_at [expr {$centre - 0.5 * $period}]] re0 im0
    lassign [integral_at [expr {$centre + 0.5 * $period}]] re1 im1
    puts [format "%.6e %.6e" $centre [expr {2.0 * hypot($re1 - $re0, $im1 - $im0) / $period}]]
}
