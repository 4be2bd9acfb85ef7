source [file join [file dirname [info script]] common.tcl]
source [file join $root records reduce.tcl]
source [file join $root records printed.tcl]
source [file join $root records run.tcl]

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

proc text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test printed-1 {figures and failures of a sweep at two corners} -body {
    set sweep [printed::runs [text signoff_sweep.txt] conv_gain]
    set run [printed::find $sweep tt {flo 2.4e9}]
    list [dict size $sweep] [dict get $run figures gain_db] [dict get $run figures power_mw] \
        [dict get [printed::find $sweep ss_cold {flo 2.4e9}] figures gain_db] \
        [string range [dict get [printed::find $sweep tt {flo 2.5e9}] reason] 0 13]
} -result {4 12.203 5.1118 12.228 {ngspice: Error}}

test printed-2 {a run that failed or was never printed gives its reason} -body {
    set sweep [printed::runs [text signoff_sweep.txt] conv_gain]
    list [printed::value [printed::find $sweep tt {flo 2.3e9}] gain_db] \
        [string match "failed (ngspice: Error: timestep too small*" [lindex [printed::value [printed::find $sweep tt {flo 2.5e9}] gain_db] 1]] \
        [printed::value [printed::find $sweep tt {flo 2.35e9}] gain_db] \
        [printed::value [printed::find $sweep tt {flo 2.3e9}] wake_ns]
} -result {{12.27 {}} 1 {{} {failed (signoff sim printed no line for this run)}} {{} {failed (no wake_ns printed)}}}

test printed-3 {another bench's lines give nothing} -body {
    dict size [printed::runs [text signoff_sweep.txt] wakeup]
} -result 0

test printed-4 {a garbled figure fails} -body {
    catch {printed::runs [text signoff_garbled.txt] conv_gain}
} -result 1

test printed-5 {output cut short fails} -body {
    catch {printed::runs [text signoff_cut.txt] conv_gain} message
    set message
} -result {signoff sim did not finish: no "Not a sign-off." line}

test printed-6 {the mismatch summary is no run} -body {
    set sweep [printed::runs [text signoff_offset.txt] offset]
    list [dict keys $sweep] [dict get [printed::find $sweep ss_hot_low] figures offset_mv]
} -result {ss_hot_low 0.415}

test rows-1 {signoff's own verdict on each row} -body {
    set rows [printed::rows [text signoff_sweep.txt]]
    list [dict get $rows macro_conv_gain status] [dict get $rows macro_conv_gain_typ status] \
        [dict get $rows macro_conv_gain_typ text]
} -result {{not measured} met {12.203 dB (at least 11) at tt flo=2400000000.0; 3 values from 12.203 to 12.27}}

test rows-2 {a row line that cannot be read fails} -body {
    catch {printed::rows "row conv_gain met 12 dB"}
} -result 1

test netlist-1 {every block extracted, or the blocks simulated as schematics} -body {
    list [printed::netlist [text signoff_sweep.txt]] [printed::netlist [text signoff_offset.txt]]
} -result {extracted {schematic of ronquad_core, ronquad_ref}}

test netlist-2 {no such line fails} -body {
    catch {printed::netlist "error: the bench failed"}
} -result 1

# IIP3 of the two-tone bench and of the model bench, model less transistors
test two_tone-1 {a row a corner, the model bench failed at ff_hot} -body {
    set rows [two_tone_rows [reading [text two_tone_macro.txt] two_tone 0] \
        [reading [text two_tone_model.txt] model 1] {tt ss_cold ff_hot}]
    list [lrange [lindex $rows 0] 6 end] [lrange [lindex $rows 1] 6 end] \
        [lrange [lindex $rows 2] 6 8] [string match "model bench failed (command exit 1*" [lindex $rows 2 end]]
} -result {{5.550 4.210 -1.340 ok} {4.220 3.080 -1.140 ok} {2.400 {} {}} 1}

test two_tone-2 {every figure of the two-tone bench in its column} -body {
    lindex [two_tone_rows [reading [text two_tone_macro.txt] two_tone 0] \
        [reading [text two_tone_model.txt] model 1] {tt}] 0
} -result {tt -25.000 -12.800 -73.900 -74.100 -73.900 5.550 4.210 -1.340 ok}

test two_tone-3 {a call that stopped fails every corner with its reason} -body {
    set rows [two_tone_rows [reading "SIGNOFF ERROR: no bench two_tone" two_tone 2] \
        [reading [text two_tone_model.txt] model 1] {tt ss_cold}]
    lmap row $rows {lindex $row end}
} -result {{failed (signoff sim exit 2: SIGNOFF ERROR: no bench two_tone)} {failed (signoff sim exit 2: SIGNOFF ERROR: no bench two_tone)}}

test two_tone-4 {a garbled two-tone output fails every corner} -body {
    set garbled [string map {iip3_dbm=5.55 iip3_dbm=5.5.5} [text two_tone_macro.txt]]
    set rows [two_tone_rows [reading $garbled two_tone 0] [reading [text two_tone_model.txt] model 1] {tt ss_cold}]
    lmap row $rows {string match "failed (a figure that is not a number*" [lindex $row end]}
} -result {1 1}

cleanupTests
