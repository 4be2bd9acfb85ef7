source [file join [file dirname [info script]] common.tcl]

set lo {-flo 100e6}

proc quad {name} {
    global cases lo
    measure lo_quad.tcl {*}$lo [file join $cases $name]
}

test lo_quad-1 {matched gates in quadrature} -body {
    lassign [quad lo_ideal.txt] code figures
    list $code [dict get $figures cycles] [near [dict get $figures lo_phase_deg] 0.0 0.05] \
        [near [dict get $figures lo_i_vpp] 1.2 0.002] [near [dict get $figures lo_q_vpp] 1.2 0.002] \
        [near [dict get $figures lo_ratio_db] 0.0 0.01]
} -result {0 10 1 1 1 1}

test lo_quad-2 {Q leading by 94 degrees} -body {
    lassign [quad lo_lead.txt] code figures
    list $code [near [dict get $figures lo_phase_deg] 4.0 0.05] [near [dict get $figures lo_phase_error_deg] 4.0 0.05]
} -result {0 1 1}

test lo_quad-3 {Q leading by 86 degrees} -body {
    lassign [quad lo_lag.txt] code figures
    list $code [near [dict get $figures lo_phase_deg] -4.0 0.05] [near [dict get $figures lo_phase_error_deg] 4.0 0.05]
} -result {0 1 1}

test lo_quad-4 {a duty-cycle error in both gates keeps the phase} -body {
    lassign [quad lo_duty.txt] code figures
    list $code [near [dict get $figures lo_phase_deg] 0.0 0.05]
} -result {0 1}

# either edge alone would read 11.5 degrees off here
test lo_quad-5 {a duty-cycle error in the I gate alone keeps the phase} -body {
    lassign [quad lo_duty_i.txt] code figures
    list $code [near [dict get $figures lo_phase_deg] 0.0 0.05]
} -result {0 1}

test lo_quad-6 {Q 1 dB high} -body {
    lassign [quad lo_q_high.txt] code figures
    list $code [near [dict get $figures lo_ratio_db] 1.0 0.01] [near [dict get $figures lo_q_vpp] 1.3464 0.002] \
        [near [dict get $figures lo_phase_deg] 0.0 0.05]
} -result {0 1 1 1}

test lo_quad-7 {I 1 dB high} -body {
    lassign [quad lo_i_high.txt] code figures
    list $code [near [dict get $figures lo_ratio_db] -1.0 0.01] [near [dict get $figures lo_i_vpp] 1.3464 0.002]
} -result {0 1 1}

test lo_quad-8 {a doubled Q gate reads 6.02 dB} -body {
    lassign [quad lo_double.txt] code figures
    list $code [near [dict get $figures lo_ratio_db] 6.02 0.01] [near [dict get $figures lo_q_vpp] 2.4 0.004]
} -result {0 1 1}

# Q lagging by 90 degrees lies half a turn from quadrature, on either side of the wrap
test lo_quad-9 {swapped gates read 180 degrees off} -body {
    lassign [quad lo_swapped.txt] code figures
    list $code [near [expr {abs([dict get $figures lo_phase_deg])}] 180.0 0.05] \
        [near [dict get $figures lo_phase_error_deg] 180.0 0.05]
} -result {0 1 1}

test lo_quad-10 {a stuck Q gate gives no figure} -body {
    quad lo_stuck.txt
} -result {1 {}}

test lo_quad-11 {a dead Q buffer that never reaches zero gives no figure} -body {
    quad lo_dead.txt
} -result {1 {}}

test lo_quad-17 {gates with feedthrough alone give no figure} -body {
    quad lo_quiet.txt
} -result {1 {}}

test lo_quad-12 {a glitch through zero in one cycle gives no figure} -body {
    quad lo_glitch.txt
} -result {1 {}}

test lo_quad-13 {one and a half cycles give no figure} -body {
    quad lo_short.txt
} -result {1 {}}

test lo_quad-14 {a missing file fails} -body {
    quad absent.txt
} -result {1 {}}

test lo_quad-15 {a garbled line fails} -body {
    quad lo_garbled.txt
} -result {1 {}}

test lo_quad-16 {a missing LO frequency fails} -body {
    measure lo_quad.tcl [file join $cases lo_ideal.txt]
} -result {1 {}}

cleanupTests
