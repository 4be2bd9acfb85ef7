source [file join [file dirname [info script]] common.tcl]

set tone {-frf 20e6 -fif 10e6}

test fft-1 {a 10 dB tone with LO feedthrough and DC} -body {
    lassign [measure fft.tcl {*}$tone [file join $cases tone.txt]] code figures
    list $code [near [dict get $figures gain_db] 10.0 0.01] [near [dict get $figures rf_mv] 10.0 0.01] \
        [near [dict get $figures if_phase_deg] 30.0 0.1]
} -result {0 1 1 1}

test fft-2 {a doubled IF reads 6.02 dB more} -body {
    lassign [measure fft.tcl {*}$tone [file join $cases tone.txt]] code single
    lassign [measure fft.tcl {*}$tone [file join $cases tone_double.txt]] code double
    near [expr {[dict get $double gain_db] - [dict get $single gain_db]}] 6.02 0.01
} -result 1

test fft-3 {a swapped sign keeps the gain and turns the phase} -body {
    lassign [measure fft.tcl {*}$tone [file join $cases tone.txt]] code straight
    lassign [measure fft.tcl {*}$tone [file join $cases tone_swapped.txt]] code swapped
    set turn [expr {fmod([dict get $straight if_phase_deg] - [dict get $swapped if_phase_deg] + 360.0, 360.0)}]
    list [near [dict get $swapped gain_db] [dict get $straight gain_db] 0.01] [near $turn 180.0 0.1]
} -result {1 1}

test fft-4 {a missing file fails} -body {
    lindex [measure fft.tcl {*}$tone [file join $cases absent.txt]] 0
} -result 1

test fft-5 {a garbled line fails} -body {
    lindex [measure fft.tcl {*}$tone [file join $cases garbled.txt]] 0
} -result 1

test fft-6 {a window longer than the run fails} -body {
    lindex [measure fft.tcl {*}$tone -cycles 6 [file join $cases tone.txt]] 0
} -result 1

test fft-7 {a missing frequency fails} -body {
    lindex [measure fft.tcl -fif 10e6 [file join $cases tone.txt]] 0
} -result 1

test fft-8 {a tone with ten uneven points a period keeps its amplitude} -body {
    lassign [measure fft.tcl -frf 240e6 -fif 10e6 [file join $cases coarse.txt]] code figures
    list $code [near [dict get $figures rf_mv] 10.0 0.01] [near [dict get $figures gain_db] 10.0 0.005]
} -result {0 1 1}

cleanupTests
