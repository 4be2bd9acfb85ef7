source [file join [file dirname [info script]] common.tcl]

proc fit {args} {
    global cases
    set files [lrange $args end end]
    measure polyfit.tcl {*}[lrange $args 0 end-1] [file join $cases {*}$files]
}

# the tables carry c1 = -7.75 and c3 = 20.6 with a fifth-order term and
# 1e-6 of noise, on an uneven grid written in falling x
test polyfit-1 {a known cubic is recovered within 1%} -body {
    lassign [fit cubic.txt] code figures
    list $code [near [dict get $figures c1] -7.75 0.0775] [near [dict get $figures c3] 20.6 0.206]
} -result {0 1 1}

test polyfit-2 {a doubled cubic term reads doubled} -body {
    lassign [fit cubic_double.txt] code figures
    list $code [near [dict get $figures c1] -7.75 0.0775] [near [dict get $figures c3] 41.2 0.412]
} -result {0 1 1}

test polyfit-3 {a swapped cubic term reads swapped} -body {
    lassign [fit cubic_swapped.txt] code figures
    list $code [near [dict get $figures c1] -7.75 0.0775] [near [dict get $figures c3] -20.6 0.206]
} -result {0 1 1}

test polyfit-4 {the degree option fits five points of an exact cubic} -body {
    lassign [fit -degree 3 cubic_short.txt] code figures
    list $code [dict size $figures] [near [dict get $figures c3] 20.6 1e-4]
} -result {0 4 1}

test polyfit-5 {a missing file fails} -body {
    lindex [fit absent.txt] 0
} -result 1

test polyfit-6 {a garbled line fails} -body {
    lindex [fit cubic_garbled.txt] 0
} -result 1

test polyfit-7 {too few points for the degree fail} -body {
    lindex [fit cubic_short.txt] 0
} -result 1

test polyfit-8 {a single x value makes a singular system and fails} -body {
    lindex [fit cubic_flat.txt] 0
} -result 1

cleanupTests
