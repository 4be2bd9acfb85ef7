source [file join [file dirname [info script]] common.tcl]

set tones {-flo 2.4e9 -fif 1e7 -kelvin 290}

test noise_split-1 {shares, 1/f share and the load's noise current} -body {
    lassign [measure noise_split.tcl {*}$tones [file join $cases split.txt]] code figures
    list $code [dict get $figures source_rf_pct] [dict get $figures pair_rf_pct] [dict get $figures load_if_pct] \
        [dict get $figures pair_if_flicker_pct] [dict get $figures load_norton_ratio] [dict get $figures other_rf_pct]
} -result {0 25.00 50.00 72.73 50.0 0.5 0.00}

test noise_split-2 {the three noise figures of a known split} -body {
    lassign [measure noise_split.tcl {*}$tones [file join $cases split.txt]] code figures
    list $code [near [dict get $figures nf_bench_db] 6.722 0.002] [near [dict get $figures nf_if_side_db] 7.734 0.002] \
        [near [dict get $figures nf_harmonics_db] 7.902 0.002]
} -result {0 1 1 1}

test noise_split-3 {a doubled load at the if moves only the figures that read the if} -body {
    lassign [measure noise_split.tcl {*}$tones [file join $cases split_double.txt]] code figures
    list $code [near [dict get $figures nf_bench_db] 6.722 0.002] [near [dict get $figures nf_if_side_db] 9.244 0.002] \
        [near [dict get $figures nf_harmonics_db] 9.363 0.002] [dict get $figures load_norton_ratio]
} -result {0 1 1 1 0.25}

test noise_split-4 {a warmer run refers the source to 290 K} -body {
    lassign [measure noise_split.tcl -flo 2.4e9 -fif 1e7 -kelvin 300 [file join $cases split.txt]] code figures
    list $code [near [dict get $figures nf_bench_db] 6.838 0.002]
} -result {0 1}

test noise_split-5 {a missing block fails} -body {
    lindex [measure noise_split.tcl {*}$tones [file join $cases split_missing.txt]] 0
} -result 1

test noise_split-6 {a garbled line fails} -body {
    lindex [measure noise_split.tcl {*}$tones [file join $cases split_garbled.txt]] 0
} -result 1

test noise_split-7 {a negative density fails} -body {
    lindex [measure noise_split.tcl {*}$tones [file join $cases split_negative.txt]] 0
} -result 1

test noise_split-8 {an unknown noise vector fails} -body {
    lindex [measure noise_split.tcl {*}$tones [file join $cases split_unknown.txt]] 0
} -result 1

test noise_split-9 {devices that fall short of the total fail} -body {
    lindex [measure noise_split.tcl {*}$tones [file join $cases split_short.txt]] 0
} -result 1

test noise_split-10 {a missing file or temperature fails} -body {
    list [lindex [measure noise_split.tcl {*}$tones [file join $cases absent.txt]] 0] \
        [lindex [measure noise_split.tcl -flo 2.4e9 -fif 1e7 [file join $cases split.txt]] 0]
} -result {1 1}

test noise_split-11 {lo harmonics at another lo frequency find no block} -body {
    lindex [measure noise_split.tcl -flo 2.3e9 -fif 1e7 -kelvin 290 [file join $cases split.txt]] 0
} -result 1

cleanupTests
