source [file join [file dirname [info script]] common.tcl]

set bench {-frf 20e6 -fif 10e6 -release 100e-9}

proc wake {settled run} {
    global bench cases
    measure wake.tcl {*}$bench [file join $cases $settled] [file join $cases $run]
}

# 1 - 0.9 exp(-t/100 ns) after release enters the 1 dB band 220.5 ns after
# release, from a brute-force DFT over each centred cycle
test wake-1 {a known settling envelope} -body {
    lassign [wake settled.txt wake_envelope.txt] code figures
    list $code [near [dict get $figures wake_ns] 221.0 1.5]
} -result {0 1}

test wake-2 {a constant small tone gives no figure} -body {
    lassign [wake settled.txt wake_small.txt] code figures
    list $code [dict exists $figures wake_ns]
} -result {1 0}

test wake-3 {a dead settled run gives no figure} -body {
    lassign [wake settled_dead.txt wake_envelope.txt] code figures
    list $code [dict exists $figures wake_ns]
} -result {1 0}

test wake-4 {a circuit settled before release gives no figure} -body {
    lassign [wake settled.txt wake_settled.txt] code figures
    list $code [dict exists $figures wake_ns]
} -result {1 0}

test wake-5 {a slow tail still 1.8 dB low at the end gives no figure} -body {
    lassign [wake settled.txt wake_slow.txt] code figures
    list $code [dict exists $figures wake_ns]
} -result {1 0}

test wake-6 {a dip after first entry moves the figure past the dip} -body {
    lassign [wake settled.txt wake_dip.txt] code figures
    list $code [expr {[dict get $figures wake_ns] > 500.0}]
} -result {0 1}

test wake-7 {a bump after first entry moves the figure past the bump} -body {
    lassign [wake settled.txt wake_bump.txt] code figures
    list $code [expr {[dict get $figures wake_ns] > 500.0}]
} -result {0 1}

test wake-8 {a missing file fails} -body {
    lindex [wake settled.txt absent.txt] 0
} -result 1

test wake-9 {a garbled line fails} -body {
    lindex [wake garbled.txt wake_envelope.txt] 0
} -result 1

cleanupTests
