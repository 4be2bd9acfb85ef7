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

cleanupTests
