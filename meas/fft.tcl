#!/usr/bin/env tclsh
# usage: fft.tcl -frf HZ -fif HZ ?-cycles N? ?-stop S? FILE
# FILE holds wrdata columns of the differential RF pin voltage and the
# differential IF voltage

source [file join [file dirname [info script]] dft.tcl]

lassign [dft::parse_options $argv {frf "" fif "" cycles 5 stop ""}] option_list files
array set option $option_list
if {[llength $files] != 1} {
    dft::fail "usage: fft.tcl -frf HZ -fif HZ ?-cycles N? ?-stop S? FILE"
}
foreach name {frf fif} {
    if {$option($name) eq "" || $option($name) <= 0} {
        dft::fail "-$name must be given and positive"
    }
}

lassign [dft::read_table [lindex $files 0] 2] times rf if_wave

set stop [expr {$option(stop) eq "" ? [lindex $times end] : $option(stop)}]
set start [expr {$stop - $option(cycles) / double($option(fif))}]

lassign [dft::tone $times $rf $option(frf) $start $stop] rf_amplitude rf_phase
lassign [dft::tone $times $if_wave $option(fif) $start $stop] if_amplitude if_phase

if {$rf_amplitude <= 0.0} {
    dft::fail "no RF tone at $option(frf) Hz"
}
if {$if_amplitude <= 0.0} {
    dft::fail "no IF tone at $option(fif) Hz"
}

puts [format "rf_mv = %.6g" [expr {1e3 * $rf_amplitude}]]
puts [format "if_mv = %.6g" [expr {1e3 * $if_amplitude}]]
puts [format "if_phase_deg = %.4f" $if_phase]
puts [format "gain_db = %.4f" [expr {20.0 * log10($if_amplitude / $rf_amplitude)}]]
