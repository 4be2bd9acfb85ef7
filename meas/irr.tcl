#!/usr/bin/env tclsh
# usage: irr.tcl -frf HZ -fif HZ -settle S ?-cycles N? FILE
# FILE holds wrdata columns of the differential RF pin voltage and the I and
# Q IF voltages; the window is the last N whole IF cycles of the record, by
# default every whole IF cycle after -settle

source [file join [file dirname [info script]] dft.tcl]

set usage "usage: irr.tcl -frf HZ -fif HZ -settle S ?-cycles N? FILE"
lassign [dft::parse_options $argv {frf "" fif "" settle "" cycles ""}] option_list files
array set option $option_list
if {[llength $files] != 1} {
    dft::fail $usage
}
foreach name {frf fif} {
    if {$option($name) eq "" || $option($name) <= 0} {
        dft::fail "-$name must be given and positive"
    }
}
if {$option(settle) eq "" || $option(settle) < 0} {
    dft::fail "-settle must be given and not negative"
}
if {$option(cycles) ne "" && !([string is integer -strict $option(cycles)] && $option(cycles) >= 1)} {
    dft::fail "-cycles takes a whole number of at least 1, not $option(cycles)"
}
set frf $option(frf)
set fif $option(fif)

lassign [dft::read_table [lindex $files 0] 3] times rf i_wave q_wave

# window
set stop [lindex $times end]
set settle [expr {max($option(settle), [lindex $times 0])}]
set available [expr {int(floor(($stop - $settle) * $fif + 1e-6))}]
if {$available < 1} {
    dft::fail "the record holds no whole IF cycle after [format %.4g $settle] s"
}
set cycles [expr {$option(cycles) eq "" ? $available : $option(cycles)}]
if {$cycles > $available} {
    dft::fail "$cycles IF cycles reach back before the settling time, which leaves $available"
}
set start [expr {$stop - $cycles / double($fif)}]

# the RF tone and its products with the LO only leave the IF bins alone
# when they fill the window with whole periods
set periods [expr {$frf * $cycles / double($fif)}]
if {abs($periods - round($periods)) > 1e-6 * $periods} {
    dft::fail "the window holds [format %.6g $periods] periods of the RF tone"
}

lassign [dft::tone $times $rf $frf $start $stop] rf_amplitude
lassign [dft::tone $times $i_wave $fif $start $stop] i_amplitude i_phase
lassign [dft::tone $times $q_wave $fif $start $stop] q_amplitude q_phase
if {!($rf_amplitude > 0.0)} {
    dft::fail "no RF tone at $frf Hz"
}

# a path under 0 dB does not convert, and its IF bins hold only feedthrough
# and leakage, so no ratio of them is given
set gain_i [expr {$i_amplitude > 0.0 ? 20.0 * log10($i_amplitude / $rf_amplitude) : -inf}]
set gain_q [expr {$q_amplitude > 0.0 ? 20.0 * log10($q_amplitude / $rf_amplitude) : -inf}]
foreach path {i q} {
    set gain [set gain_$path]
    if {$gain < 0.0} {
        dft::fail "the [string toupper $path] path converts at [format %.1f $gain] dB, under 0 dB"
    }
}

# both bins of X = DFT(I) + j DFT(Q); a real wave's bin at -f is the
# conjugate of its bin at +f
set radian [expr {acos(-1) / 180.0}]
set i_re [expr {$i_amplitude * cos($i_phase * $radian)}]
set i_im [expr {$i_amplitude * sin($i_phase * $radian)}]
set q_re [expr {$q_amplitude * cos($q_phase * $radian)}]
set q_im [expr {$q_amplitude * sin($q_phase * $radian)}]
set wanted [expr {hypot($i_re - $q_im, $i_im + $q_re)}]
set image [expr {hypot($i_re + $q_im, -$i_im + $q_re)}]
if {!($image > 0.0)} {
    dft::fail "the image bin is exactly zero"
}

# with the kernel exp(-j w t), I = cos(w t) and Q = sin(w t) fall at +f_IF
# alone, so the ideal Q lags I by 90 degrees and a positive phase error
# means that Q lags by less
set phase_error [expr {fmod($q_phase - $i_phase + 90.0, 360.0)}]
if {$phase_error > 180.0} {
    set phase_error [expr {$phase_error - 360.0}]
} elseif {$phase_error <= -180.0} {
    set phase_error [expr {$phase_error + 360.0}]
}

puts [format "rf_mv = %.6g" [expr {1e3 * $rf_amplitude}]]
puts [format "if_i_mv = %.6g" [expr {1e3 * $i_amplitude}]]
puts [format "if_q_mv = %.6g" [expr {1e3 * $q_amplitude}]]
puts [format "cycles = %d" $cycles]
puts [format "gain_i_db = %.4f" $gain_i]
puts [format "gain_q_db = %.4f" $gain_q]
puts [format "irr_db = %.4f" [expr {20.0 * log10($wanted / $image)}]]
puts [format "iq_gain_error_db = %.4f" [expr {20.0 * log10($q_amplitude / $i_amplitude)}]]
puts [format "iq_phase_error_deg = %.4f" $phase_error]
