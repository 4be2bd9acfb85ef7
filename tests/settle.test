source [file join [file dirname [info script]] common.tcl]

proc settle {args} {
    global cases
    set files [lrange $args end end]
    measure settle.tcl -release 100e-9 {*}[lrange $args 0 end-1] [file join $cases {*}$files]
}

# 1 - 0.9 exp(-t/100 ns) enters the 1 dB band 211.34 ns after release,
# and the 2 dB band 147.6 ns after
test settle-1 {a known rising step} -body {
    lassign [settle step_rise.txt] code figures
    list $code [near [dict get $figures settle_ns] 211.34 0.5] [near [dict get $figures final_v] -0.155 1e-4]
} -result {0 1 1}

test settle-2 {a swapped sign settles at the same time} -body {
    lassign [settle step_swapped.txt] code figures
    list $code [near [dict get $figures settle_ns] 211.34 0.5] [near [dict get $figures final_v] 0.155 1e-4]
} -result {0 1 1}

test settle-3 {an overshoot leaves the band from above at 141.05 ns} -body {
    lassign [settle step_over.txt] code figures
    list $code [near [dict get $figures settle_ns] 141.05 0.5]
} -result {0 1}

test settle-4 {a dip after entry moves the figure past the dip} -body {
    lassign [settle step_dip.txt] code figures
    list $code [expr {[dict get $figures settle_ns] > 410.0 && [dict get $figures settle_ns] < 425.0}]
} -result {0 1}

test settle-5 {the band option is applied} -body {
    lassign [settle -band_db 2 step_rise.txt] code figures
    list $code [near [dict get $figures settle_ns] 147.6 0.5]
} -result {0 1}

test settle-6 {a final value not reached gives no figure} -body {
    lassign [settle step_slow.txt] code figures
    list $code [dict exists $figures settle_ns]
} -result {1 0}

test settle-7 {an output already in the band before release gives no figure} -body {
    lassign [settle step_early.txt] code figures
    list $code [dict exists $figures settle_ns]
} -result {1 0}

test settle-8 {a missing file fails} -body {
    lindex [settle absent.txt] 0
} -result 1

test settle-9 {a garbled line fails} -body {
    lindex [settle cubic_garbled.txt] 0
} -result 1

cleanupTests
