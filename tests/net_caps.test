source [file join [file dirname [info script]] common.tcl]

set netlist [file join $cases extracted.spice]

test caps-1 {totals and ground share in fF, whatever the unit} -body {
    lassign [measure net_caps.tcl $netlist fold_p] code figures
    list $code [near [dict get $figures fold_p_ff] 4.0 1e-6] [near [dict get $figures fold_p_to_vss_ff] 2.0 1e-6]
} -result {0 1 1}

test caps-2 {a coupling capacitor counts on both of its nets} -body {
    lassign [measure net_caps.tcl $netlist fold_n fold_p] code figures
    list $code [near [dict get $figures fold_n_ff] 5.5 1e-6] [near [dict get $figures fold_p_ff] 4.0 1e-6]
} -result {0 1 1}

test caps-3 {a net with no capacitor fails} -body {
    lindex [measure net_caps.tcl $netlist if_p] 0
} -result 1

test caps-4 {a missing file fails} -body {
    lindex [measure net_caps.tcl [file join $cases absent.spice] fold_p] 0
} -result 1

test caps-5 {a capacitor without a value fails} -body {
    lindex [measure net_caps.tcl [file join $cases extracted_garbled.spice] fold_p] 0
} -result 1

set coupled [file join $cases coupled.spice]

test caps-6 {coupling sums every capacitor between the two nets} -body {
    lassign [measure net_caps.tcl $coupled if_p:if_n] code figures
    list $code [near [dict get $figures if_p_to_if_n_ff] 1.0 1e-6]
} -result {0 1}

test caps-7 {a swapped pair gives the same coupling} -body {
    lassign [measure net_caps.tcl $coupled if_n:if_p] code figures
    list $code [near [dict get $figures if_n_to_if_p_ff] 1.0 1e-6]
} -result {0 1}

test caps-8 {two nets with no capacitor between them couple by zero} -body {
    lassign [measure net_caps.tcl $coupled if_p:rf_p if_p] code figures
    list $code [dict get $figures if_p_to_rf_p_ff] [near [dict get $figures if_p_ff] 4.0 1e-6]
} -result {0 0.000 1}

test caps-9 {a pair with a net that has no capacitor fails} -body {
    lindex [measure net_caps.tcl $coupled if_p:lo_p] 0
} -result 1

test caps-10 {a pair without two distinct nets fails} -body {
    list [lindex [measure net_caps.tcl $coupled if_p:] 0] [lindex [measure net_caps.tcl $coupled if_p:if_p] 0]
} -result {1 1}

cleanupTests
