source [file join [file dirname [info script]] common.tcl]

set iq {-frf 100e6 -fif 10e6 -settle 100e-9}

# image rejection for a gain ratio in dB and a phase error in degrees
proc exact_irr {gain_db phase_deg} {
    set g [expr {pow(10.0, $gain_db / 20.0)}]
    set c [expr {cos($phase_deg * acos(-1) / 180.0)}]
    expr {10.0 * log10((1.0 + 2.0 * $g * $c + $g * $g) / (1.0 - 2.0 * $g * $c + $g * $g))}
}

# 1 dB and 5 degrees in either order read 22.83 dB
proc errors {name gain_i gain_q gain_error phase_error} {
    global cases iq
    lassign [measure irr.tcl {*}$iq [file join $cases $name]] code figures
    list $code [near [dict get $figures gain_i_db] $gain_i 0.01] [near [dict get $figures gain_q_db] $gain_q 0.01] \
        [near [dict get $figures iq_gain_error_db] $gain_error 0.01] \
        [near [dict get $figures iq_phase_error_deg] $phase_error 0.05] \
        [near [dict get $figures irr_db] [exact_irr $gain_error $phase_error] 0.2]
}

test irr-1 {Q 1 dB high, lagging I by 85 degrees} -body {
    errors iq_q_high_lead.txt 10.0 11.0 1.0 5.0
} -result {0 1 1 1 1 1}

test irr-2 {Q 1 dB high, lagging I by 95 degrees} -body {
    errors iq_q_high_lag.txt 10.0 11.0 1.0 -5.0
} -result {0 1 1 1 1 1}

test irr-3 {I 1 dB high, Q lagging by 85 degrees} -body {
    errors iq_i_high_lead.txt 11.0 10.0 -1.0 5.0
} -result {0 1 1 1 1 1}

test irr-4 {I 1 dB high, Q lagging by 95 degrees} -body {
    errors iq_i_high_lag.txt 11.0 10.0 -1.0 -5.0
} -result {0 1 1 1 1 1}

test irr-5 {swapped paths put the wanted tone in the image bin} -body {
    lassign [measure irr.tcl {*}$iq [file join $cases iq_q_high_lead.txt]] code straight
    lassign [measure irr.tcl {*}$iq [file join $cases iq_swapped.txt]] code swapped
    list $code [near [dict get $swapped irr_db] [expr {-[dict get $straight irr_db]}] 0.01] \
        [near [dict get $swapped iq_gain_error_db] -1.0 0.01] [near [dict get $swapped iq_phase_error_deg] 175.0 0.05] \
        [near [dict get $swapped gain_i_db] 11.0 0.01] [near [dict get $swapped gain_q_db] 10.0 0.01]
} -result {0 1 1 1 1 1}

test irr-6 {an inverted Q keeps its gain and turns the sideband} -body {
    lassign [measure irr.tcl {*}$iq [file join $cases iq_inverted.txt]] code figures
    list $code [near [dict get $figures irr_db] [expr {-[exact_irr 1.0 5.0]}] 0.2] \
        [near [dict get $figures iq_phase_error_deg] -175.0 0.05] [near [dict get $figures gain_q_db] 11.0 0.01]
} -result {0 1 1 1}

test irr-7 {a doubled Q path reads 6.02 dB more} -body {
    lassign [measure irr.tcl {*}$iq [file join $cases iq_double.txt]] code figures
    list $code [near [dict get $figures iq_gain_error_db] 6.02 0.01] [near [dict get $figures gain_i_db] 10.0 0.01] \
        [near [dict get $figures gain_q_db] 16.02 0.01] [near [dict get $figures irr_db] [exact_irr 6.0206 0.0] 0.2]
} -result {0 1 1 1 1}

test irr-8 {matched paths in quadrature leave no image} -body {
    lassign [measure irr.tcl {*}$iq [file join $cases iq_ideal.txt]] code figures
    list $code [expr {[dict get $figures irr_db] > 60.0}] [near [dict get $figures iq_phase_error_deg] 0.0 0.05]
} -result {0 1 1}

test irr-9 {the window takes every whole IF cycle after the settling} -body {
    lassign [measure irr.tcl {*}$iq [file join $cases iq_q_high_lead.txt]] code figures
    list $code [dict get $figures cycles]
} -result {0 3}

test irr-10 {one IF cycle reads as three} -body {
    lassign [measure irr.tcl {*}$iq -cycles 1 [file join $cases iq_q_high_lead.txt]] code figures
    list $code [near [dict get $figures irr_db] [exact_irr 1.0 5.0] 0.2] [near [dict get $figures gain_i_db] 10.0 0.01]
} -result {0 1 1}

test irr-11 {cycles that reach into the settling fail} -body {
    measure irr.tcl {*}$iq -cycles 4 [file join $cases iq_q_high_lead.txt]
} -result {1 {}}

test irr-12 {a Q path 30 dB under the RF tone gives no figure} -body {
    measure irr.tcl {*}$iq [file join $cases iq_dead.txt]
} -result {1 {}}

test irr-13 {a missing file fails} -body {
    measure irr.tcl {*}$iq [file join $cases absent.txt]
} -result {1 {}}

test irr-14 {a garbled line fails} -body {
    measure irr.tcl {*}$iq [file join $cases iq_garbled.txt]
} -result {1 {}}

test irr-15 {a record shorter than one IF cycle after the settling fails} -body {
    measure irr.tcl {*}$iq [file join $cases iq_short.txt]
} -result {1 {}}

test irr-16 {a missing settling time fails} -body {
    measure irr.tcl -frf 100e6 -fif 10e6 [file join $cases iq_q_high_lead.txt]
} -result {1 {}}

test irr-17 {an RF tone of partial periods in the window fails} -body {
    measure irr.tcl -frf 105e6 -fif 10e6 -settle 100e-9 [file join $cases iq_q_high_lead.txt]
} -result {1 {}}

cleanupTests
