source [file join [file dirname [info script]] common.tcl]
source [file join $root records reduce.tcl]
source [file join $root records jobs.tcl]

# runs records/envelope.tcl; returns exit code and the list of amplitudes
proc envelope {file args} {
    global root cases
    set command [list [info nameofexecutable] [file join $root records envelope.tcl] {*}$args [file join $cases $file]]
    if {[catch {exec {*}$command 2>@1} output options]} {
        return [list 1 {}]
    }
    set amplitudes {}
    foreach line [split $output \n] {
        lappend amplitudes [lindex $line 1]
    }
    return [list 0 $amplitudes]
}

set window {-fif 10e6 -start 150e-9 -stop 200e-9 -points 2}

test envelope-1 {a steady 31.6 mV tone with LO feedthrough and DC} -body {
    lassign [envelope tone.txt {*}$window] code amplitudes
    list $code [near [lindex $amplitudes 0] 0.031623 3e-5] [near [lindex $amplitudes 1] 0.031623 3e-5]
} -result {0 1 1}

test envelope-2 {a doubled tone reads twice the amplitude} -body {
    lassign [envelope tone.txt {*}$window] code single
    lassign [envelope tone_double.txt {*}$window] code double
    near [expr {[lindex $double 0] / [lindex $single 0]}] 2.0 0.005
} -result 1

# 1 - 0.9 exp(-t/100 ns) after release at 100 ns; 13.819 mV and 20.798 mV
# from a brute-force DFT of the analytic waveform over each centred cycle
test envelope-3 {a known settling envelope} -body {
    lassign [envelope wake_envelope.txt {*}$window] code amplitudes
    list $code [near [lindex $amplitudes 0] 0.013819 3e-5] [near [lindex $amplitudes 1] 0.020798 3e-5]
} -result {0 1 1}

test envelope-4 {no tone before release} -body {
    lassign [envelope wake_envelope.txt -fif 10e6 -start 50e-9 -stop 60e-9 -points 3] code amplitudes
    list $code [llength $amplitudes] [expr {[lindex $amplitudes 0] < 1e-5}]
} -result {0 3 1}

test envelope-5 {a missing file fails} -body {
    lindex [envelope absent.txt {*}$window] 0
} -result 1

test envelope-6 {a garbled line fails} -body {
    lindex [envelope garbled.txt {*}$window] 0
} -result 1

test envelope-7 {centres without half a cycle of data fail} -body {
    lindex [envelope settled.txt {*}$window] 0
} -result 1

test envelope-8 {a missing frequency fails} -body {
    lindex [envelope tone.txt -start 150e-9 -stop 200e-9 -points 2] 0
} -result 1

test level-1 {20 mV peak into 100 ohm is -26.99 dBm, and back} -body {
    list [near [reduce::dbm 0.02] -26.990 0.001] [near [reduce::amplitude -26.990] 0.02 1e-6]
} -result {1 1}

test level-2 {a doubled amplitude is 6.02 dB more} -body {
    near [expr {[reduce::dbm 0.04] - [reduce::dbm 0.02]}] 6.021 0.001
} -result 1

test level-3 {a garbled or negative amplitude fails} -body {
    list [catch {reduce::dbm -0.02}] [catch {reduce::dbm 0.02x}] [catch {reduce::amplitude -}]
} -result {1 1 1}

# 12 dB falling to 11 dB between -20 and -18 dBm, three quarters of the way
test compression-1 {the 1 dB point between the levels that bracket it} -body {
    near [reduce::compression {-40 -30 -20 -18 -16} {12.0 11.9 11.6 10.8 9.0}] -18.5 1e-9
} -result 1

test compression-2 {a failed point is passed over} -body {
    near [reduce::compression {-40 -30 -20 -18 -16} {12.0 11.9 {} 10.8 9.0}] -20.1818 1e-4
} -result 1

test compression-3 {a gain that never drops 1 dB fails} -body {
    catch {reduce::compression {-40 -30 -20} {12.0 11.8 11.5}}
} -result 1

test compression-4 {levels out of order fail} -body {
    catch {reduce::compression {-40 -20 -30 -18} {12.0 11.6 11.9 10.8}}
} -result 1

test compression-5 {a garbled gain fails} -body {
    catch {reduce::compression {-40 -30 -20} {12.0 x 10.0}}
} -result 1

set printed {conv_gain tt flo=2400000000.0 lo_v=0.4: idd=-0.0027717, power_mw=4.9891, gain_db=12.022
row conv_gain, met on the schematic: 12.0217 dB (at least 8) at tt flo=2400000000.0 lo_v=0.4
Not a sign-off. Schematic of ronquad_ref, ronquad_bias, ronquad_rfin, ronquad_loin, ronquad_cmfb; runs in spec}

test printed-1 {figures of a run with two --at settings} -body {
    set found [jobs::figures $printed conv_gain tt]
    list [dict get $found gain_db] [dict get $found power_mw] [dict size $found]
} -result {12.022 4.9891 3}

test printed-2 {another corner's or bench's line gives nothing} -body {
    list [dict size [jobs::figures $printed conv_gain ss_cold]] [dict size [jobs::figures $printed wakeup tt]]
} -result {0 0}

test printed-3 {a value that is not a number is left out} -body {
    jobs::figures "wakeup ss_cold: wake_ns=12x, final_mv=80.5" wakeup ss_cold
} -result {final_mv 80.5}

test netlist-1 {the core extracted, the other blocks as schematics} -body {
    jobs::netlist $printed
} -result {extracted core}

test netlist-2 {a core block or a shortened list among the schematics} -body {
    list [jobs::netlist "Not a sign-off. Schematic of ronquad_ref, ronquad_quad; runs"] \
        [jobs::netlist "Not a sign-off. Schematic of ronquad_ref, ronquad_bias and 3 more; runs"]
} -result {{schematic core} {schematic core}}

test netlist-4 {every block as configured, all of them drawn} -body {
    jobs::netlist "row pd_current, met: 0.2 uA (at most 1) at ff_hot\nNot a sign-off. Configured netlists; runs in build/x/spec"
} -result {extracted blocks}

test netlist-3 {no such line} -body {
    jobs::netlist "error: the bench failed"
} -result unknown

cleanupTests
