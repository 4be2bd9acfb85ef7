#!/usr/bin/env tclsh
# usage: wake.tcl -frf HZ -fif HZ -release S SETTLED WAKE
# both files hold wrdata columns of the differential RF pin voltage and the
# differential IF voltage; SETTLED is a run with pd low throughout

source [file join [file dirname [info script]] dft.tcl]

lassign [dft::parse_options $argv {frf "" fif "" release "" band_db 1.0 match_db 0.5 min_gain_db 8.0 step 1e-9}] option_list files
array set option $option_list
if {[llength $files] != 2} {
    dft::fail "usage: wake.tcl -frf HZ -fif HZ -release S SETTLED WAKE"
}
foreach name {frf fif release} {
    if {$option($name) eq "" || $option($name) <= 0} {
        dft::fail "-$name must be given and positive"
    }
}
lassign $files settled_path wake_path
set period [expr {1.0 / $option(fif)}]
set release $option(release)

proc decibel {ratio} {
    if {$ratio <= 0.0} {
        return -1000.0
    }
    return [expr {20.0 * log10($ratio)}]
}

# final amplitude from the settled run
lassign [dft::read_table $settled_path 2] times rf if_wave
set stop [lindex $times end]
lassign [dft::tone $times $rf $option(frf) [expr {$stop - $period}] $stop] rf_amplitude
lassign [dft::tone $times $if_wave $option(fif) [expr {$stop - $period}] $stop] final
if {$rf_amplitude <= 0.0 || [decibel [expr {$final / $rf_amplitude}]] < $option(min_gain_db)} {
    dft::fail [format "settled IF is %.3g V against %.3g V of RF, under %.1f dB: no figure" $final $rf_amplitude $option(min_gain_db)]
}

# amplitude over one IF cycle centred on each time of the wake-up run
lassign [dft::read_table $wake_path 2] times rf if_wave
set first [lindex $times 0]
set stop [lindex $times end]
if {$release - $period < $first || $release + $period > $stop} {
    dft::fail "release at $release leaves less than one IF cycle on either side"
}
set running [dft::running $times $if_wave $option(fif)]

proc integral_at {time} {
    global times running
    set low [dft::locate $times $time]
    set high [expr {$low + 1}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set share [expr {($time - $t0) / ($t1 - $t0)}]
    lassign [lindex $running $low] re0 im0
    lassign [lindex $running $high] re1 im1
    return [list [expr {$re0 + ($re1 - $re0) * $share}] [expr {$im0 + ($im1 - $im0) * $share}]]
}

proc amplitude_at {centre} {
    global period
    lassign [integral_at [expr {$centre - 0.5 * $period}]] re0 im0
    lassign [integral_at [expr {$centre + 0.5 * $period}]] re1 im1
    return [expr {2.0 * hypot($re1 - $re0, $im1 - $im0) / $period}]
}

set before [amplitude_at [expr {$release - 0.5 * $period}]]
if {[decibel [expr {$before / $final}]] > -$option(band_db)} {
    dft::fail [format "IF is already within %.1f dB of final before release: no figure" $option(band_db)]
}
set last [amplitude_at [expr {$stop - 0.5 * $period}]]
if {abs([decibel [expr {$last / $final}]]) > $option(match_db)} {
    dft::fail [format "last cycle is %.2f dB from the settled run: no figure" [decibel [expr {$last / $final}]]]
}

# walk back from the end to the last centre outside the band
set settle ""
set centre [expr {$stop - 0.5 * $period}]
while {$centre >= $release - 0.5 * $period} {
    if {abs([decibel [expr {[amplitude_at $centre] / $final}]]) > $option(band_db)} {
        set settle [expr {$centre + $option(step)}]
        break
    }
    set centre [expr {$centre - $option(step)}]
}
if {$settle eq ""} {
    dft::fail "no window outside the band after release"
}

puts [format "final_mv = %.6g" [expr {1e3 * $final}]]
puts [format "last_mv = %.6g" [expr {1e3 * $last}]]
puts [format "wake_ns = %.2f" [expr {1e9 * ($settle - $release)}]]
