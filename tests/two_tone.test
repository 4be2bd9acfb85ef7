source [file join [file dirname [info script]] common.tcl]

set tones {-flo 20e6 -f1 30e6 -f2 31e6 -window 1e-6 -emf 0.05}

# 40 mV a tone, fundamentals of 160 and 140 mV, IM3 of 1.0 and 0.4 mV
set expected {tone_dbm -20.9691 fund_dbm -9.4885 im3_low_dbm -53.0103 im3_high_dbm -60.9691 im3_dbm -53.0103 iip3_dbm 0.7918}

proc matches {figures expected} {
    set result {}
    dict for {name value} $expected {
        lappend result $name [near [dict get $figures $name] $value 0.02]
    }
    return $result
}

test two_tone-1 {known levels, the lower product the larger} -body {
    lassign [measure two_tone.tcl {*}$tones [file join $cases two_tone.txt]] code figures
    list $code [dict size $figures] {*}[matches $figures $expected]
} -result {0 6 tone_dbm 1 fund_dbm 1 im3_low_dbm 1 im3_high_dbm 1 im3_dbm 1 iip3_dbm 1}

test two_tone-2 {traded products, the upper product the larger} -body {
    lassign [measure two_tone.tcl {*}$tones [file join $cases two_tone_swapped.txt]] code figures
    set traded [dict merge $expected {im3_low_dbm -60.9691 im3_high_dbm -53.0103}]
    list $code {*}[matches $figures $traded]
} -result {0 tone_dbm 1 fund_dbm 1 im3_low_dbm 1 im3_high_dbm 1 im3_dbm 1 iip3_dbm 1}

test two_tone-3 {a missing file fails} -body {
    lindex [measure two_tone.tcl {*}$tones [file join $cases absent.txt]] 0
} -result 1

test two_tone-4 {a garbled line fails} -body {
    lindex [measure two_tone.tcl {*}$tones [file join $cases two_tone_garbled.txt]] 0
} -result 1

test two_tone-5 {a window of partial periods fails} -body {
    lindex [measure two_tone.tcl {*}$tones -window 0.9e-6 [file join $cases two_tone.txt]] 0
} -result 1

test two_tone-6 {a missing emf fails} -body {
    lindex [measure two_tone.tcl {*}[lrange $tones 0 end-2] [file join $cases two_tone.txt]] 0
} -result 1

test two_tone-dead {a dead mixer, products as large as the fundamentals, fails} -body {
    lindex [measure two_tone.tcl {*}$tones [file join $cases two_tone_dead.txt]] 0
} -result 1

cleanupTests
