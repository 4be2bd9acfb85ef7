#!/usr/bin/env tclsh
# usage, from the project root: tclsh model/fit.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas dft.tcl]
source [file join $root meas polyfit.tcl]
source [file join $root meas settle.tcl]
source [file join $root model model.tcl]

set pi [expr {acos(-1)}]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc environment {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        fail "$name is not set"
    }
    return $default
}

# corner and stimulus
# lo_v and flo follow signoff's --at lo_v and --at flo where they are given
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    set path [file normalize [environment $name]]
    if {![file exists $path]} {
        fail "$name names $path, which does not exist"
    }
    set settings($name) $path
}
set run_dir $settings(SIGNOFF_DIR)
set vdd [environment SIGNOFF_VDD]
set lo_v [environment SIGNOFF_LO_V 0.6]
set flo [environment SIGNOFF_FLO 2.4e9]
set fif 10e6
foreach name {vdd lo_v flo} {
    if {![finite [set $name]] || [set $name] <= 0} {
        fail "$name must be a positive number, not [set $name]"
    }
}
set frf [expr {$flo + $fif}]

# the deck's text after its title, with the named .param lines set to the
# values of this run and the dropped lines left out; each must be there
proc deck_body {path values {drop {}}} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set title [lindex $lines 0]
    set body {}
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] in $drop} {
            lappend found [string trim $line]
            continue
        }
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $values $name]} {
            set line ".param $name=[dict get $values $name]"
            lappend found $name
        }
        lappend body $line
    }
    foreach name [concat [dict keys $values] $drop] {
        if {[llength [lsearch -all -exact $found $name]] != 1} {
            fail "$path holds [llength [lsearch -all -exact $found $name]] lines for $name, not one"
        }
    }
    return [list $title [join $body \n]]
}

# one deck in its own folder, with the .spiceinit of signoff's deck runs
proc prepare {name path values {drop {}}} {
    global root settings deck_folder
    set folder [file join $settings(SIGNOFF_DIR) $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set norefvalue"
    puts $channel "set numdgt=10"
    puts $channel "set ngbehavior=hsa"
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel

    lassign [deck_body [file join $root $path] $values $drop] title body
    set channel [open [file join $folder run.sp] w]
    puts $channel $title
    puts $channel ".include $settings(SIGNOFF_HEADER)"
    puts $channel ".include $settings(SIGNOFF_NETLIST)"
    puts $channel $body
    close $channel
    set deck_folder($name) $folder
}

# decks run side by side, at most width at once, in the order given
# a failed deck stops the others at once, so that no ngspice outlives the bench
proc simulate_all {width names} {
    global deck_channel deck_output deck_folder
    set waiting $names
    array set deck_channel {}
    while {[llength $waiting] > 0 || [array size deck_channel] > 0} {
        while {[llength $waiting] > 0 && [array size deck_channel] < $width} {
            set waiting [lassign $waiting name]
            set here [pwd]
            cd $deck_folder($name)
            set channel [open |[list ngspice -b run.sp 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            set deck_output($name) ""
            set deck_channel($name) $channel
            fileevent $channel readable [list collect $name]
        }
        vwait ::deck_done
        set name $::deck_done
        if {[catch {check $name} message]} {
            foreach other [array names deck_channel] {
                catch {exec kill {*}[pid $deck_channel($other)]}
                catch {close $deck_channel($other)}
            }
            fail $message
        }
    }
}

proc collect {name} {
    global deck_channel deck_output deck_code
    set channel $deck_channel($name)
    append deck_output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set deck_code($name) [catch {close $channel}]
    unset deck_channel($name)
    set ::deck_done $name
}

# the log, the exit code and every error line, then the figures that the deck echoed
proc check {name} {
    global deck_output deck_code deck_folder deck_figures
    set log [file join $deck_folder($name) run.log]
    set channel [open $log w]
    puts -nonewline $channel $deck_output($name)
    close $channel
    if {$deck_code($name)} {
        error "$name: ngspice failed, see $log"
    }
    foreach line [split $deck_output($name) \n] {
        if {[regexp -nocase {error|failed|aborted|singular|timestep too small} $line]} {
            error "$name: $line (see $log)"
        }
    }
    set figures {}
    foreach line [split $deck_output($name) \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    set deck_figures($name) $figures
}

proc deck {name} {
    list $::deck_folder($name) $::deck_figures($name)
}

proc figure {figures name source} {
    if {![dict exists $figures $name]} {
        fail "$source printed no $name"
    }
    set value [dict get $figures $name]
    if {![finite $value]} {
        fail "$source printed $name = $value"
    }
    return $value
}

proc decibel {ratio} {
    if {!($ratio > 0.0)} {
        fail "cannot take the decibels of $ratio"
    }
    expr {20.0 * log10($ratio)}
}

# block decks and the whole mixer, two at a time
# the mixer's deck takes most of the bench's time, so it starts first and the
# five short decks follow one another beside it
prepare mixer benches/conv_gain.sp [dict create flo $flo lo_v $lo_v] {{.include cells/ronquad_core.spice}}
prepare frozen model/frozen.sp [dict create flo $flo fif $fif lo_v $lo_v]
prepare sweep model/sweep.sp [dict create lo_v $lo_v]
prepare commutation model/commutation.sp [dict create flo $flo fif $fif lo_v $lo_v]
prepare wake model/wake.sp [dict create lo_v $lo_v]
prepare pd model/pd.sp [dict create lo_v $lo_v]
simulate_all 2 {mixer frozen sweep commutation wake pd}

# frozen quad: rf current into the shorted if, coupling loss, if impedance, supply
lassign [deck frozen] folder figures
set if_cm [figure $figures if_cm_v frozen]
if {$if_cm < 0.4 * $vdd || $if_cm > 0.8 * $vdd} {
    fail "frozen: IF common mode $if_cm V lies outside 0.4 to 0.8 of vdd"
}
set idd_on [figure $figures idd_on_a frozen]
set g_i [expr {([figure $figures g_i_a_s frozen] + [figure $figures g_i_b_s frozen]) / 2.0}]
set alpha [expr {([figure $figures alpha_a frozen] + [figure $figures alpha_b frozen]) / 2.0}]
set z_if [expr {([figure $figures z_if_a_ohm frozen] + [figure $figures z_if_b_ohm frozen]) / 2.0}]
set f_pole [expr {([figure $figures f_pole_a_hz frozen] + [figure $figures f_pole_b_hz frozen]) / 2.0}]

# dc transfer into the frozen quad
# over +-50 mV of x the output keeps within 2% of its tangent, yet at ff_hot
# the fifth and seventh orders still bend it, so a degree-7 fit keeps them
# out of c3; a degree-5 fit over +-100 mV reads c3 14% low at tt and 47%
# high at ff_hot, and the fold clips near +-0.2 V
lassign [deck sweep] folder figures
set ac_gain [figure $figures ac_gain sweep]
if {[catch {
    lassign [polyfit::read_table [file join $folder sweep.txt]] xs ys
    set coefficients [polyfit::fit $xs $ys 7]
} message]} {
    fail "sweep: $message"
}
set c1 [lindex $coefficients 1]
set c3 [lindex $coefficients 3]
set slope_error_db [expr {abs([decibel [expr {abs($c1)}]] - [decibel $ac_gain])}]
if {$slope_error_db > 1.0} {
    fail [format "sweep: the dc slope and the 100 kHz gain differ by %.3f dB" $slope_error_db]
}

# commutation and the switched if impedance, over one if cycle after settling
lassign [deck commutation] folder figures
set frozen [figure $figures frozen_s commutation]
set test_current [figure $figures test_current_a commutation]
set stop [figure $figures stop_s commutation]
set start [expr {$stop - 1.0 / $fif}]
lassign [dft::read_table [file join $folder commutation.txt] 2] times drive if_current
if {abs([lindex $times end] - $stop) > 1e-6 * $stop} {
    fail "commutation: the run ends at [lindex $times end] s, not $stop s"
}
set drive_amplitude [lindex [dft::tone $times $drive $frf $start $stop] 0]
set current_amplitude [lindex [dft::tone $times $if_current $fif $start $stop] 0]
if {!($drive_amplitude > 0.0) || !($frozen > 0.0)} {
    fail "commutation: no drive at f_rf"
}
set commutation [expr {$current_amplitude / $drive_amplitude / $frozen}]
lassign [dft::read_table [file join $folder impedance.txt] 1] times if_voltage
set z_switched [expr {[lindex [dft::tone $times $if_voltage $fif $start $stop] 0] / $test_current}]

# wake-up after the pd release
lassign [deck wake] folder figures
set release [figure $figures release_s wake]
lassign [dft::read_table [file join $folder wake.txt] 1] times output
lassign [settle::time $times $output $release 1.0 100e-9] t_wake

# power-down current
lassign [deck pd] folder figures
set idd_pd [figure $figures idd_pd_a pd]

# fit
# the conversion gain takes the if impedance seen with the bench lo running.
# The quad carries charge from one if node to the other at every lo edge, a
# shunt whose conductance doubles from 1.2 to 2.4 GHz of lo, and with it the
# frozen impedance reads 0.64 dB above the whole mixer at tt
set h_if [expr {1.0 / hypot(1.0, $fif / $f_pole)}]
set cg_fit [expr {$commutation * $g_i * $z_switched}]
set a1 [expr {$pi / 2.0 * $cg_fit / $h_if}]
set a3 [expr {$a1 * ($c3 / $c1) * $alpha * $alpha}]

# model runs
set parameters [dict create a1 $a1 a3 $a3 f_pole $f_pole t_wake $t_wake idd_on $idd_on idd_pd $idd_pd \
    f_lo $flo f_if $fif lo_v $lo_v]
# 20 mV a tone is the conversion-gain bench's level and keeps the im3
# products 55 dB or more under the fundamentals, a clean cubic
set amp 0.02
if {[catch {
    set two_tone [ronquad_model::run [file join $run_dir model_two_tone] [dict merge $parameters [dict create amp $amp tones 2]]]
    set im3 [ronquad_model::worst_im3 [dict get $two_tone im3_low_v] [dict get $two_tone im3_high_v]]
    set iip3_dbm [ronquad_model::iip3_dbm $amp [dict get $two_tone if_v] $im3]
    set one_tone [ronquad_model::run [file join $run_dir model_one_tone] [dict merge $parameters [dict create amp $amp tones 1]]]
    set gain_model_db [dict get $one_tone gain_db]
} message]} {
    fail "model: $message"
}

# whole mixer on transistors, the conversion-gain bench's own deck and measurement
lassign [deck mixer] folder figures
set channel [open [file join $folder tones.txt] r]
set tones [string trim [read $channel]]
close $channel
if {[catch {exec tclsh [file join $root meas fft.tcl] {*}$tones [file join $folder conv.txt] 2>@1} output]} {
    fail "mixer: fft.tcl failed: $output"
}
if {![regexp -line {^gain_db = (\S+)$} $output -> gain_transistor_db]} {
    fail "mixer: fft.tcl printed no gain_db"
}

set gain_error_db [expr {abs($gain_model_db - $gain_transistor_db)}]

set report [list \
    g_i_ms [expr {1e3 * $g_i}] \
    alpha $alpha \
    z_if_ohm $z_if \
    z_if_switched_ohm $z_switched \
    f_pole_mhz [expr {1e-6 * $f_pole}] \
    commutation $commutation \
    cg_frozen_load_db [decibel [expr {$commutation * $g_i * $z_if}]] \
    cg_fit_db [decibel $cg_fit] \
    a1 $a1 \
    a3 $a3 \
    c1 $c1 \
    c3 $c3 \
    slope_error_db $slope_error_db \
    t_wake_ns [expr {1e9 * $t_wake}] \
    idd_pd_ua [expr {1e6 * $idd_pd}] \
    idd_on_ma [expr {1e3 * $idd_on}] \
    iip3_dbm $iip3_dbm \
    gain_model_db $gain_model_db \
    gain_transistor_db $gain_transistor_db \
    gain_error_db $gain_error_db]
foreach {name value} $report {
    if {![finite $value]} {
        fail "$name is $value"
    }
}
foreach {name value} $report {
    puts [format "%s = %.6g" $name $value]
}
