#!/usr/bin/env tclsh
# usage: two_tone.tcl -flo HZ -f1 HZ -f2 HZ -window S -emf V ?-stop S? FILE
# FILE holds wrdata columns of the differential source emf, the differential
# RF pin voltage and the differential IF voltage; -emf is the peak emf of
# each tone, and -flo 0 reads a frozen mixer at the tone frequencies

set here [file dirname [file normalize [info script]]]
source [file join $here dft.tcl]
source [file join [file dirname $here] model model.tcl]

lassign [dft::parse_options $argv {flo "" f1 "" f2 "" window "" emf "" stop ""}] option_list files
array set option $option_list
if {[llength $files] != 1} {
    dft::fail "usage: two_tone.tcl -flo HZ -f1 HZ -f2 HZ -window S -emf V ?-stop S? FILE"
}
foreach name {flo f1 f2 window emf} {
    if {$option($name) eq ""} {
        dft::fail "-$name must be given"
    }
}
foreach name {f1 f2 window emf} {
    if {$option($name) <= 0} {
        dft::fail "-$name must be positive"
    }
}
set flo $option(flo)
set f1 $option(f1)
set f2 $option(f2)
set window $option(window)
if {$flo < 0 || $flo >= $f1 || $f2 <= $f1} {
    dft::fail "the tones must lie above the LO, f1 below f2"
}

# if tones and the third-order products on either side of them
set if1 [expr {$f1 - $flo}]
set if2 [expr {$f2 - $flo}]
set im3_low [expr {2.0 * $if1 - $if2}]
set im3_high [expr {2.0 * $if2 - $if1}]
if {$im3_low <= 0} {
    dft::fail "the lower product falls at $im3_low Hz"
}

# every tone must fill the window with whole periods, or its neighbours leak in
foreach frequency [list $flo $f1 $f2 $if1 $if2 $im3_low $im3_high] {
    set periods [expr {$frequency * $window}]
    if {abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        dft::fail "the window of $window s holds $periods periods of $frequency Hz"
    }
}

lassign [dft::read_table [lindex $files 0] 3] times source rf if_wave
set stop [expr {$option(stop) eq "" ? [lindex $times end] : $option(stop)}]
set start [expr {$stop - $window}]

proc amplitude {times values frequency start stop} {
    set value [lindex [dft::tone $times $values $frequency $start $stop] 0]
    if {!($value > 0.0)} {
        dft::fail "no tone at $frequency Hz"
    }
    return $value
}

# input tones
# a 2.4 GHz tone read between time points of up to 40 ps loses about 0.2 dB
# to the linear interpolation, so each pin tone is scaled by what the known
# source emf loses on the same points
set tones {}
foreach frequency [list $f1 $f2] {
    set loss [expr {[amplitude $times $source $frequency $start $stop] / $option(emf)}]
    if {abs(20.0 * log10($loss)) > 1.0} {
        dft::fail "the source tone at $frequency Hz reads [format %.2f [expr {20.0 * log10($loss)}]] dB from -emf"
    }
    lappend tones [expr {[amplitude $times $rf $frequency $start $stop] / $loss}]
}
lassign $tones tone1 tone2
if {abs(20.0 * log10($tone1 / $tone2)) > 1.0} {
    dft::fail "the two tones differ by more than 1 dB at the pins"
}
set tone [expr {($tone1 + $tone2) / 2.0}]

# if fundamentals and products
set fund [expr {([amplitude $times $if_wave $if1 $start $stop] + [amplitude $times $if_wave $if2 $start $stop]) / 2.0}]
set low [amplitude $times $if_wave $im3_low $start $stop]
set high [amplitude $times $if_wave $im3_high $start $stop]

# levels into 100 ohm, as the model bench gives them
proc dbm {amplitude} {
    expr {10.0 * log10($amplitude * $amplitude / (2.0 * 100.0) / 1e-3)}
}
# a dead mixer leaves products as large as its fundamentals, and a driven
# one near compression no longer rises 3:1, so both give no figure
if {[catch {
    set im3 [ronquad_model::worst_im3 $low $high]
    if {20.0 * log10($fund / $im3) < 20.0} {
        error "IM3 lies only [format %.1f [expr {20.0 * log10($fund / $im3)}]] dB under the fundamentals"
    }
    set iip3 [ronquad_model::iip3_dbm $tone $fund $im3]
} message]} {
    dft::fail $message
}

puts [format "tone_dbm = %.4f" [dbm $tone]]
puts [format "fund_dbm = %.4f" [dbm $fund]]
puts [format "im3_low_dbm = %.4f" [dbm $low]]
puts [format "im3_high_dbm = %.4f" [dbm $high]]
puts [format "im3_dbm = %.4f" [dbm $im3]]
puts [format "iip3_dbm = %.4f" $iip3]
