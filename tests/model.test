source [file join [file dirname [info script]] common.tcl]
source [file join $root model model.tcl]

set pi [expr {acos(-1)}]
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

set known {a1 5 a3 -20 f_pole 300e6 t_wake 200e-9 idd_on 2.7e-3 idd_pd 0.2e-6}
set amp 0.02

# each parameter set runs once and is shared by the tests below
proc model_run {parameters} {
    global scratch runs
    if {![info exists runs($parameters)]} {
        set folder [file join $scratch run[array size runs]]
        set runs($parameters) [ronquad_model::run $folder $parameters]
    }
    return $runs($parameters)
}

proc with {parameters args} {
    dict merge $parameters $args
}

proc analytic_gain_db {parameters} {
    global pi
    set pole [expr {1.0 / sqrt(1.0 + (10e6 / [dict get $parameters f_pole]) ** 2)}]
    expr {20.0 * log10(2.0 / $pi * [dict get $parameters a1] * $pole)}
}

proc analytic_iip3_dbm {parameters} {
    set amplitude_squared [expr {4.0 / 3.0 * [dict get $parameters a1] / abs([dict get $parameters a3])}]
    expr {10.0 * log10($amplitude_squared / 200.0 / 1e-3)}
}

proc model_iip3_dbm {parameters} {
    global amp
    set figures [model_run [with $parameters tones 2]]
    set im3 [ronquad_model::worst_im3 [dict get $figures im3_low_v] [dict get $figures im3_high_v]]
    ronquad_model::iip3_dbm $amp [dict get $figures if_v] $im3
}

# a copy of the model folder, edited by a string map that must apply
proc model_copy {name {edits {}}} {
    global root scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {model.tcl ronquad.sv tone_bench.sv} {
        file copy [file join $root model $file] $folder
    }
    dict for {file map} $edits {
        set path [file join $folder $file]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set edited [string map $map $text]
        if {$edited eq $text} {
            error "edit of $file did not apply"
        }
        set channel [open $path w]
        puts -nonewline $channel $edited
        close $channel
    }
    return $folder
}

# runs a copy of the model in its own interpreter
proc run_copy {folder parameters} {
    set child [interp create]
    set code [catch {
        $child eval [list source [file join $folder model.tcl]]
        $child eval [list ronquad_model::run [file join $folder run] $parameters]
    } result]
    interp delete $child
    list $code $result
}

test model-1 {the self-checking bench passes in Icarus} -body {
    set folder [file join $scratch check_bench]
    file mkdir $folder
    exec iverilog -g2012 -o [file join $folder check_bench.vvp] \
        [file join $root model ronquad.sv] [file join $root model check_bench.sv]
    set code [catch {exec vvp -n [file join $folder check_bench.vvp] < /dev/null 2>@1} output]
    set lines [lsearch -all -inline -not -glob [split [string trim $output] \n] {*$finish called*}]
    list $code [lindex $lines end] [llength [lsearch -all -glob $lines ok:*]]
} -result {0 PASS 10}

test model-2 {single-tone gain and supply current} -body {
    set figures [model_run $known]
    list [near [dict get $figures gain_db] [analytic_gain_db $known] 0.05] \
        [near [dict get $figures idd_a] 2.7e-3 1e-12]
} -result {1 1}

test model-3 {two-tone IIP3} -body {
    near [model_iip3_dbm $known] [analytic_iip3_dbm $known] 0.2
} -result 1

test model-4 {a doubled a3 keeps the gain and takes 3.01 dB off the IIP3} -body {
    set doubled [with $known a3 -40]
    set drop [expr {[model_iip3_dbm $known] - [model_iip3_dbm $doubled]}]
    list [near [dict get [model_run $doubled] gain_db] [analytic_gain_db $doubled] 0.05] \
        [near [model_iip3_dbm $doubled] [analytic_iip3_dbm $doubled] 0.2] [near $drop 3.01 0.05]
} -result {1 1 1}

test model-5 {a doubled a1 adds 6.02 dB of gain and 3.01 dB of IIP3} -body {
    set doubled [with $known a1 10]
    set gain_step [expr {[dict get [model_run $doubled] gain_db] - [dict get [model_run $known] gain_db]}]
    set iip3_step [expr {[model_iip3_dbm $doubled] - [model_iip3_dbm $known]}]
    list [near [dict get [model_run $doubled] gain_db] [analytic_gain_db $doubled] 0.05] \
        [near [model_iip3_dbm $doubled] [analytic_iip3_dbm $doubled] 0.2] \
        [near $gain_step 6.02 0.02] [near $iip3_step 3.01 0.05]
} -result {1 1 1 1}

test model-6 {power-down gives no IF and the power-down current} -body {
    set figures [model_run [with $known pd_high 1]]
    list [dict get $figures if_peak_v] [near [dict get $figures idd_a] 0.2e-6 1e-15] [dict exists $figures if_v]
} -result {0 1 0}

# 0.02 V times sqrt(100) is 0.2 V, and 0.04 / 200 ohm is 0.2 mW
test model-7 {IIP3 of a known tone pair} -body {
    set base [ronquad_model::iip3_dbm 0.02 0.1 0.001]
    list [near $base -6.9897 1e-4] \
        [near [expr {[ronquad_model::iip3_dbm 0.04 0.1 0.001] - $base}] 6.0206 1e-4] \
        [near [expr {[ronquad_model::iip3_dbm 0.02 0.1 0.0005] - $base}] 3.0103 1e-4]
} -result {1 1 1}

test model-8 {IIP3 refuses an IM3 not below the fundamental and bad values} -body {
    set codes {}
    foreach arguments {
        {0.02 0.001 0.1} {0.02 0.1 0.1} {0 0.1 0.001} {0.02 -0.1 0.001}
        {0.02 0.1 0} {0.02 0.1 abc} {0.02 nan 0.001} {0.02 0.1 inf}
    } {
        lappend codes [catch {ronquad_model::iip3_dbm {*}$arguments}]
    }
    set codes
} -result {1 1 1 1 1 1 1 1}

test model-9 {the worse IM3 is the larger, in either order} -body {
    list [ronquad_model::worst_im3 2e-5 3e-5] [ronquad_model::worst_im3 3e-5 2e-5] \
        [catch {ronquad_model::worst_im3 2e-5 garbled}] [catch {ronquad_model::worst_im3 -1e-5 2e-5}]
} -result {3e-5 3e-5 1 1}

test model-10 {a garbled figure line fails the run} -body {
    set folder [model_copy garbled {tone_bench.sv {{"gain_db = %.6f"} {"gain_db = %.6f dB"}}}]
    lassign [run_copy $folder $known] code message
    list $code [string match {garbled figure line: gain_db = *dB} $message]
} -result {1 1}

test model-11 {a NaN, a repeated or an overflowing figure fails the parse} -body {
    list [catch {ronquad_model::figures "if_v = 0.01\ngain_db = nan\n"}] \
        [catch {ronquad_model::figures "if_v = 0.01\nif_v = 0.02\n"}] \
        [catch {ronquad_model::figures "if_v = 1e999\n"}] \
        [ronquad_model::figures "VCD info: none\nif_v = 0.01\n"]
} -result {1 1 1 {if_v 0.01}}

test model-12 {a missing model file fails the run} -body {
    set folder [model_copy missing]
    file delete [file join $folder ronquad.sv]
    lassign [run_copy $folder $known] code message
    list $code [string match {cannot read *ronquad.sv} $message]
} -result {1 1}

test model-13 {a fatal stop in the bench fails the run} -body {
    lassign [run_copy [model_copy fatal] [with $known t_wake 0 t_settle 0]] code message
    list $code [string match {vvp failed*} $message]
} -result {1 1}

test model-14 {a garbled or unknown parameter fails before any run} -body {
    list [catch {ronquad_model::run [file join $scratch bad] {a1 5x}}] \
        [catch {ronquad_model::run [file join $scratch bad] {tones 1.5}}] \
        [catch {ronquad_model::run [file join $scratch bad] {gain 5}}] \
        [file exists [file join $scratch bad tone_bench.vvp]]
} -result {1 1 1 0}

test model-15 {missing simulators fail the run} -setup {
    set path $env(PATH)
    set env(PATH) [file join $scratch no_tools]
} -body {
    lassign [run_copy [model_copy no_tools] $known] code message
    list $code $message
} -cleanup {
    set env(PATH) $path
} -result {1 {iverilog is not installed}}

file delete -force $scratch
cleanupTests
