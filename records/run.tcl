#!/usr/bin/env tclsh
# usage: run.tcl ?-out DIR? ?-jobs N? transistors|model|two_tone|wakeup|iq|readme ...
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source records/printed.tcl
source records/reduce.tcl
source records/record.tcl

set macro records/macro.toml
set mixer signoff/ronquad.toml
set quadrature signoff/ronquad_iq.toml
set out build/records
set jobs 3

set targets {
    transistors records_transistors
    model records_model
    two_tone records_two_tone
    wakeup records_wakeup
    iq records_iq
}
set corner_words {
    tt "tt (tt process, 1.8 V, 27 C, typical resistors and capacitors)"
    ss_cold "ss_cold (ss process, 1.62 V, -40 C, high resistors and capacitors)"
    ff_hot "ff_hot (ff process, 1.98 V, 85 C, low resistors and capacitors)"
}

# the model bench runs two ngspice processes at once
proc model_jobs {} {
    global jobs
    return [expr {max(1, $jobs / 2)}]
}

# one signoff sim call, in its own folder under $out
proc call {name arguments} {
    global out
    set command [concat signoff sim $arguments]
    lassign [printed::sim [concat $command --out $out/$name] $out/$name.log] code text seconds
    return [dict merge [reading $text [lindex $arguments 3] $code] \
        [dict create command [join $command] seconds $seconds]]
}

# runs of one call, or why there are none
proc reading {text bench code} {
    set result [dict create runs {} failure "" netlist ""]
    if {$code ni {0 1}} {
        set reason [lindex [split [string trim $text] \n] end]
        dict set result failure "signoff sim exit $code: $reason"
        return $result
    }
    if {[catch {
        dict set result runs [printed::runs $text $bench]
        dict set result netlist [printed::netlist $text]
    } message]} {
        dict set result failure $message
    }
    return $result
}

# {value reason} of a figure at a corner and settings
proc point {call corner settings name} {
    if {[dict get $call failure] ne ""} {
        return [list "" "failed ([dict get $call failure])"]
    }
    return [printed::value [printed::find [dict get $call runs] $corner $settings] $name]
}

proc netlist_words {call config} {
    set netlist [dict get $call netlist]
    if {$netlist eq ""} {
        return "not stated, the call failed"
    }
    if {$netlist ni {configured extracted}} {
        return "$netlist, the other blocks as $config gives them (signoff sim)"
    }
    switch -- $config {
        records/macro.toml {
            return "the macro's whole extraction from build/layout/ronquad.gds (make layout), top-level wiring included, capacitance only (signoff sim, records/macro.toml)"
        }
        signoff/ronquad.toml {
            return "the extracted netlist of every block, capacitance only (signoff sim, signoff/ronquad.toml)"
        }
        signoff/ronquad_iq.toml {
            return "the extracted netlists of the six drawn blocks, capacitance only, with ronquad_lopp and ronquad_lobuf as schematics (signoff sim, signoff/ronquad_iq.toml)"
        }
    }
    return "as $config gives it (signoff sim)"
}

proc minutes {seconds} {
    return [format "%.1f min" [expr {$seconds / 60.0}]]
}

proc number {value format} {
    if {$value eq ""} {
        return ""
    }
    return [format $format $value]
}

proc failed_rows {rows} {
    return [llength [lsearch -all -not -exact [lmap row $rows {lindex $row end}] ok]]
}

# header lines "# key: text", the column names, then one line a point

proc write_record {name title part header columns rows} {
    global targets commit date
    set lines [list "# $title"]
    lappend lines "# generated: by `make [dict get $targets $part]` (records/run.tcl $part), do not edit"
    lappend lines "# commit: $commit"
    lappend lines "# date: $date"
    foreach {key text} $header {
        lappend lines "# $key: $text"
    }
    lappend lines [join $columns ,]
    foreach row $rows {
        lappend lines [join [lmap field $row {string map {, ;} $field}] ,]
    }
    set channel [open records/$name w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote records/$name"
}

# results "lowest" and "highest" from pairs of gain and where it was taken
proc gain_results {pairs what unit} {
    if {[llength $pairs] == 0} {
        return [list "result gain" "none, every run failed"]
    }
    set sorted [lsort -real -index 0 $pairs]
    lassign [lindex $sorted 0] low low_at
    lassign [lindex $sorted end] high high_at
    return [list \
        "result lowest gain" [format "%.2f dB at %s = %s %s" $low $what $low_at $unit] \
        "result highest gain" [format "%.2f dB at %s = %s %s" $high $what $high_at $unit]]
}

proc power_results {powers} {
    if {[llength $powers] == 0} {
        return [list "result supply power" "none, no run printed it"]
    }
    set sorted [lsort -real $powers]
    return [list "result supply power" [format "%.3f mW to %.3f mW" [lindex $sorted 0] [lindex $sorted end]]]
}

# conversion gain and power against f_LO and against LO amplitude, at tt, on the macro

proc gain_row {call settings} {
    lassign [point $call tt $settings gain_db] gain status
    lassign [point $call tt $settings power_mw] power
    if {$status eq ""} {
        set status ok
    }
    return [list [number $gain %.3f] [number $power %.3f] $status]
}

proc transistors {} {
    global macro jobs corner_words
    set frequencies {2.3e9 2.35e9 2.4e9 2.45e9 2.5e9}
    set amplitudes {0.2 0.3 0.4 0.5}

    set by_frequency [call gain_frequency [list -j $jobs $macro conv_gain --corner tt --at flo=[join $frequencies ,]]]
    set by_amplitude [call gain_lo_amplitude [list -j $jobs $macro conv_gain --corner tt --at lo_v=[join $amplitudes ,]]]
    set seconds [expr {[dict get $by_frequency seconds] + [dict get $by_amplitude seconds]}]
    set time "[minutes $seconds] for make records_transistors, two signoff sim calls of 5 and 4 conv_gain runs, $jobs ngspice processes at once"

    set rows {}
    set gains {}
    set powers {}
    foreach flo $frequencies {
        lassign [gain_row $by_frequency [list flo $flo]] gain power status
        if {$status eq "ok"} {
            lappend gains [list $gain [expr {$flo / 1e9}]]
        }
        if {$power ne ""} {
            lappend powers $power
        }
        lappend rows [list [format %.2f [expr {$flo / 1e9}]] [format %.2f [expr {($flo + 10e6) / 1e9}]] $gain $power $status]
    }
    set common [list \
        corner [dict get $corner_words tt] \
        figures transistors \
        source "benches/conv_gain.sp through signoff sim" \
        netlist [netlist_words $by_frequency $macro]]
    write_record gain_frequency.csv "Ronquad conversion gain and supply power against RF frequency" transistors \
        [concat $common [list \
            command [dict get $by_frequency command] \
            note "f_IF is 10 MHz and f_RF is f_LO + f_IF. RF is 20 mV peak differential from 100 ohm, LO 1.2 V peak-to-peak differential from 2 x 50 ohm. Gain is from the differential RF pins to the differential IF and power is vdd times the mean supply current, as the bench prints them (gain_db, power_mw)." \
            {*}[gain_results $gains "f_LO" "GHz"] {*}[power_results $powers] \
            time $time]] \
        {f_lo_ghz f_rf_ghz gain_db power_mw status} $rows
    set failed [failed_rows $rows]

    set rows {}
    set gains {}
    set powers {}
    foreach lo_v [concat $amplitudes 0.6] {
        if {$lo_v == 0.6} {
            set values [gain_row $by_frequency {flo 2.4e9}]
        } else {
            set values [gain_row $by_amplitude [list lo_v $lo_v]]
        }
        lassign $values gain power status
        if {$status eq "ok"} {
            lappend gains [list $gain $lo_v]
        }
        if {$power ne ""} {
            lappend powers $power
        }
        lappend rows [list [format %.2f $lo_v] [format %.2f [expr {2 * $lo_v}]] $gain $power $status]
    }
    set common [list \
        corner [dict get $corner_words tt] \
        figures transistors \
        source "benches/conv_gain.sp through signoff sim" \
        netlist [netlist_words $by_amplitude $macro]]
    write_record gain_lo_amplitude.csv "Ronquad conversion gain and supply power against LO amplitude" transistors \
        [concat $common [list \
            command [dict get $by_amplitude command] \
            note "The 0.6 V row is the 2.4 GHz run of gain_frequency.csv. lo_v is the peak of each of the two complementary LO pulse sources (0 to lo_v, 40 ps edges, 50 ohm each), so the differential LO swings 2 lo_v peak-to-peak at the sources. The specification allows 1.2 V peak-to-peak differential at most, and the bench LO is 1.2 V. f_LO is 2.4 GHz and f_RF 2.41 GHz." \
            {*}[gain_results $gains "lo_v" "V"] {*}[power_results $powers] \
            time $time]] \
        {lo_v lo_vpp_diff gain_db power_mw status} $rows
    incr failed [failed_rows $rows]
    return $failed
}

# the model bench's fitted parameters, as ronquad_model::run takes them
proc model_parameters {found} {
    foreach name {a1 a3 f_pole_mhz t_wake_ns idd_on_ma idd_pd_ua} {
        if {![dict exists $found $name]} {
            error "the model bench printed no $name"
        }
    }
    return [dict create \
        a1 [dict get $found a1] \
        a3 [dict get $found a3] \
        f_pole [expr {[dict get $found f_pole_mhz] * 1e6}] \
        t_wake [expr {[dict get $found t_wake_ns] * 1e-9}] \
        idd_on [expr {[dict get $found idd_on_ma] * 1e-3}] \
        idd_pd [expr {[dict get $found idd_pd_ua] * 1e-6}]]
}

proc parameter_words {found reason} {
    if {$reason ne ""} {
        return "none, the model bench at tt and lo_v = 0.6 V gave none ($reason)"
    }
    set words {}
    foreach name {a1 a3 f_pole_mhz t_wake_ns idd_on_ma idd_pd_ua} {
        lappend words "$name = [dict get $found $name]"
    }
    return "[join $words {, }], as the model bench at tt and lo_v = 0.6 V printed them"
}

# model sweeps at tt, and the model bench's IIP3 against LO amplitude

proc model {} {
    global mixer out corner_words
    if {[catch {source model/model.tcl} message]} {
        puts stderr "error: cannot load the model: $message"
        return 1
    }

    set amplitudes {0.3 0.4 0.5 0.6}
    set bench [call model [list -j [model_jobs] $mixer model --corner tt --at lo_v=[join $amplitudes ,]]]
    set seconds [dict get $bench seconds]
    set failed 0

    # compression, then two tones up to the 1 dB point
    set base ""
    set status [lindex [point $bench tt {lo_v 0.6} a1] 1]
    if {$status eq ""} {
        set base [dict get [printed::find [dict get $bench runs] tt {lo_v 0.6}] figures]
        if {[catch {model_parameters $base} parameters]} {
            set status "failed ($parameters)"
        }
    }
    set start [clock seconds]
    set rows {}
    set reference ""
    if {$status eq ""} {
        lassign [compression_sweep $parameters] rows levels gains reference
    }
    set results {}
    if {$status ne ""} {
        lappend rows [list "" "" "" "" $status]
        lappend results "result input P1dB" "none, $status"
    } elseif {$reference eq ""} {
        lappend results "result input P1dB" "none, every level failed"
    } elseif {[catch {reduce::compression $levels $gains} p1db]} {
        lappend results "result input P1dB" "none, $p1db"
        incr failed
    } else {
        lappend results "result small-signal gain" [format "%.2f dB at -40 dBm" $reference]
        lappend results "result input P1dB" [format "%.2f dBm" $p1db]
    }
    set common [list \
        corner [dict get $corner_words tt] \
        figures model \
        source "model/ronquad.sv through ronquad_model::run of model/model.tcl" \
        parameters [parameter_words $base $status] \
        netlist "model bench block runs: [netlist_words $bench $mixer]"]
    set compression [list compression.csv "Ronquad conversion gain against RF input level, model" model \
        [concat $common [list \
            command [dict get $bench command] \
            note "ronquad_model::run simulates the model alone with one tone at each level and the parameters of the model bench's lo_v = 0.6 V run. The input level is that of the differential RF pin voltage into 100 ohm, P = A^2 / (2 x 100 ohm), with A its peak. f_LO is 2.4 GHz, f_IF 10 MHz and lo_v 0.6 V. Levels rise in 1 dB steps from -40 dBm until 3 dB past the 1 dB compression point, 61 levels at most." \
            {*}$results \
            time TIME]] \
        {input_dbm input_mv if_mv gain_db status} $rows]
    incr failed [failed_rows $rows]

    set rows {}
    set intercept ""
    if {$status eq ""} {
        set top -10.0
        if {[info exists p1db] && [string is double -strict $p1db]} {
            set top [expr {ceil($p1db)}]
        }
        lassign [two_tone_sweep $parameters $top] rows intercept
    }
    set tone_seconds [expr {[clock seconds] - $start}]
    set results {}
    if {$status ne ""} {
        lappend rows [list "" "" "" "" $status]
        lappend results "result IIP3" "none, $status"
    } elseif {$intercept eq ""} {
        lappend results "result IIP3" "none, every level failed"
    } else {
        lassign $intercept level fund_dbm iip3
        lappend results "result IIP3" [format "%.2f dBm, extrapolated from %.0f dBm each" $iip3 $level]
        lappend results "result OIP3" [format "%.2f dBm" [expr {$fund_dbm + $iip3 - $level}]]
        if {[dict exists $base iip3_dbm]} {
            lappend results "result IIP3 of the model bench" [format "%.2f dBm" [dict get $base iip3_dbm]]
        }
    }
    set two_tone [list two_tone.csv "Ronquad two-tone fundamental and IM3 against RF input level, model" model \
        [concat $common [list \
            command [dict get $bench command] \
            note "ronquad_model::run simulates the model alone with two tones at each level and the parameters of the model bench's lo_v = 0.6 V run. Two equal tones 1 MHz apart, each at the input level given, into 100 ohm differential. Output levels are the IF amplitudes expressed the same way, P = A^2 / (2 x 100 ohm), so the 1:1 and 3:1 lines meet at IIP3 on the input axis. fund is the mean of the two fundamentals and im3 the larger of the two third-order products. iip3 is ronquad_model::iip3_dbm at that level, and the intercept is taken at the lowest level." \
            {*}$results \
            time TIME]] \
        {input_dbm fund_dbm im3_dbm iip3_dbm status} $rows]
    incr failed [failed_rows $rows]

    # IIP3 against LO amplitude
    set rows {}
    set pairs {}
    foreach lo_v $amplitudes {
        set row [list [format %.2f $lo_v] [format %.2f [expr {2 * $lo_v}]]]
        foreach name {iip3_dbm gain_model_db gain_transistor_db gain_error_db} {
            lappend row [number [lindex [point $bench tt [list lo_v $lo_v] $name] 0] %.3f]
        }
        lassign [point $bench tt [list lo_v $lo_v] iip3_dbm] iip3 reason
        if {$reason eq ""} {
            lappend row ok
            lappend pairs [list $iip3 $lo_v]
        } else {
            lappend row $reason
        }
        lappend rows $row
    }
    set results {}
    if {[llength $pairs] == 0} {
        lappend results "result IIP3" "none, every run failed"
    } else {
        set sorted [lsort -real -index 0 $pairs]
        lappend results "result lowest IIP3" [format "%.2f dBm at lo_v = %s V" {*}[lindex $sorted 0]]
        lappend results "result highest IIP3" [format "%.2f dBm at lo_v = %s V" {*}[lindex $sorted end]]
    }
    set against_lo [list iip3_lo_amplitude.csv "Ronquad IIP3 against LO amplitude, model bench" model \
        [list \
            corner [dict get $corner_words tt] \
            figures "model, except gain_transistor_db" \
            source "the model bench (model/fit.tcl), IIP3 from a two-tone run of the real-number model fitted at that LO amplitude, and the gains of the model and of a whole-mixer transistor run" \
            netlist "model bench block and whole-mixer runs: [netlist_words $bench $mixer]" \
            command [dict get $bench command] \
            note "lo_v is the peak of each of the two complementary LO pulse sources, so the differential LO swings 2 lo_v peak-to-peak at the sources. IIP3 is referred to 100 ohm differential." \
            {*}$results \
            time TIME] \
        {lo_v lo_vpp_diff iip3_dbm gain_model_db gain_transistor_db gain_error_db status} $rows]
    incr failed [failed_rows $rows]

    set time "[minutes [expr {$seconds + $tone_seconds}]] for make records_model, the model bench at four LO amplitudes in [minutes $seconds], [model_jobs] run at a time with two ngspice processes each, then the model alone in [minutes $tone_seconds]"
    foreach record [list $compression $two_tone $against_lo] {
        lassign $record name title part header columns rows
        write_record $name $title $part [lmap item $header {expr {$item eq "TIME" ? $time : $item}}] $columns $rows
    }
    return [expr {$failed > 0}]
}

# single tone, 1 dB steps from -40 dBm until 3 dB past the 1 dB point, 61 levels at most
proc compression_sweep {parameters} {
    global out
    set rows {}
    set levels {}
    set gains {}
    set reference ""
    set beyond ""
    for {set step 0} {$step <= 60} {incr step} {
        set level [expr {-40.0 + $step}]
        set amp [reduce::amplitude $level]
        set point [dict merge $parameters [dict create amp $amp tones 1 f_lo 2.4e9 f_if 10e6 lo_v 0.6]]
        if {[catch {ronquad_model::run [file join $out model_runs tone.$step] $point} result]} {
            lappend rows [list [format %.1f $level] [format %.4g [expr {1e3 * $amp}]] "" "" "failed ([lindex [split $result \n] 0])"]
            continue
        }
        set if_v [dict get $result if_v]
        set gain [dict get $result gain_db]
        lappend rows [list [format %.1f $level] [format %.4g [expr {1e3 * $amp}]] [format %.4g [expr {1e3 * $if_v}]] [format %.3f $gain] ok]
        lappend levels $level
        lappend gains $gain
        if {$reference eq ""} {
            set reference $gain
        }
        if {$beyond eq "" && $gain < $reference - 1.0} {
            set beyond $level
        }
        if {$beyond ne "" && $level >= $beyond + 3.0} {
            break
        }
    }
    return [list $rows $levels $gains $reference]
}

# two tones 1 MHz apart, 2 dB steps from -40 dBm each up to top; the intercept
# is taken at the lowest level that ran
proc two_tone_sweep {parameters top} {
    global out
    set rows {}
    set intercept ""
    for {set step 0} {$step <= 30 && -40.0 + 2.0 * $step <= $top + 1e-9} {incr step} {
        set level [expr {-40.0 + 2.0 * $step}]
        set amp [reduce::amplitude $level]
        set point [dict merge $parameters [dict create amp $amp tones 2 f_lo 2.4e9 f_if 10e6 f_space 1e6 lo_v 0.6]]
        if {[catch {
            set result [ronquad_model::run [file join $out model_runs two.$step] $point]
            set fund [expr {0.5 * ([dict get $result if_v] + [dict get $result if2_v])}]
            set im3 [ronquad_model::worst_im3 [dict get $result im3_low_v] [dict get $result im3_high_v]]
            set iip3 [ronquad_model::iip3_dbm $amp $fund $im3]
        } message]} {
            lappend rows [list [format %.1f $level] "" "" "" "failed ([lindex [split $message \n] 0])"]
            continue
        }
        set fund_dbm [reduce::dbm $fund]
        lappend rows [list [format %.1f $level] [format %.3f $fund_dbm] [format %.3f [reduce::dbm $im3]] [format %.3f $iip3] ok]
        if {$intercept eq ""} {
            set intercept [list $level $fund_dbm $iip3]
        }
    }
    return [list $rows $intercept]
}

# IIP3 of the macro against the model, a row a corner

proc two_tone_rows {transistors model corners} {
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        set reasons {}
        foreach name {tone_dbm fund_dbm im3_low_dbm im3_high_dbm im3_dbm iip3_dbm} {
            lassign [point $transistors $corner {} $name] value reason
            lappend row [number $value %.3f]
            if {$reason ne "" && $reason ni $reasons} {
                lappend reasons $reason
            }
        }
        set transistor [lindex $row end]
        lassign [point $model $corner {} iip3_dbm] modelled reason
        lappend row [number $modelled %.3f]
        if {$reason ne ""} {
            lappend reasons "model bench $reason"
        }
        if {[llength $reasons] == 0} {
            lappend row [format %.3f [expr {$modelled - $transistor}]] ok
        } else {
            lappend row "" [join $reasons "; "]
        }
        lappend rows $row
    }
    return $rows
}

proc two_tone {} {
    global macro mixer jobs corner_words
    set corners {tt ss_cold ff_hot}
    set transistors [call two_tone_transistors [list -j $jobs $macro two_tone --corner [join $corners ,]]]
    set model [call two_tone_model [list -j [model_jobs] $mixer model --corner [join $corners ,]]]
    set seconds [expr {[dict get $transistors seconds] + [dict get $model seconds]}]
    set rows [two_tone_rows $transistors $model $corners]

    set results {}
    set worst ""
    foreach row $rows {
        if {[lindex $row end] ne "ok"} {
            continue
        }
        set difference [lindex $row end-1]
        if {$worst eq "" || abs($difference) > abs([lindex $worst 1])} {
            set worst [list [lindex $row 0] $difference]
        }
        lappend results "result IIP3 at [lindex $row 0]" \
            [format "%.2f dBm on transistors, %.2f dBm from the model, %+.2f dB" [lindex $row 6] [lindex $row 7] $difference]
    }
    if {$worst eq ""} {
        lappend results "result IIP3" "none, no corner gave both figures"
    } else {
        lappend results "result largest difference" [format "%+.2f dB at %s" [lindex $worst 1] [lindex $worst 0]]
    }
    write_record two_tone_transistors.csv "Ronquad IIP3 of the drawn macro against the model, at three corners" two_tone \
        [list \
            corner [join [lmap corner $corners {dict get $corner_words $corner}] "; "] \
            figures "transistors, except iip3_model_dbm" \
            source "the two_tone bench through signoff sim, and the model bench (model/fit.tcl) at the same corners" \
            netlist "two_tone: [netlist_words $transistors $macro]. Model bench: [netlist_words $model $mixer]" \
            command "[dict get $transistors command]; [dict get $model command]" \
            note "Levels are in dBm referred to 100 ohm differential, as the two_tone bench prints them, tone_dbm being the level of each input tone. iip3_transistor_dbm is the bench's iip3_dbm. iip3_model_dbm is the model bench's IIP3 at that corner, from a two-tone run of the model fitted there, and iip3_difference_db is the model's figure less the transistors', so a positive difference is a model that reads too linear." \
            {*}$results \
            time "[minutes $seconds] for make records_two_tone, the two_tone bench at three corners with $jobs ngspice processes at once, then the model bench at three corners, [model_jobs] run at a time with two ngspice processes each"] \
        {corner tone_dbm fund_dbm im3_low_dbm im3_high_dbm im3_dbm iip3_transistor_dbm iip3_model_dbm iip3_difference_db status} $rows
    return [expr {[failed_rows $rows] > 0}]
}

# wake-up at ss_cold on the macro

proc wakeup {} {
    global macro out corner_words
    set bench [call wakeup [list -j 1 $macro wakeup --corner ss_cold]]
    set seconds [dict get $bench seconds]
    lassign [point $bench ss_cold {} wake_ns] wake status
    set folder [glob -nocomplain -directory $out/wakeup/spec/wakeup -type d *]

    set rows {}
    set results {}
    if {$status eq "" && [llength $folder] != 1} {
        set status "failed (no single run folder under $out/wakeup/spec/wakeup)"
    }
    if {$status eq ""} {
        set folder [lindex $folder 0]
        if {[catch {wake_rows $folder} rows]} {
            set status "failed ([lindex [split $rows \n] 0])"
            set rows {}
        }
    }
    if {$status ne ""} {
        lappend rows [list "" "" "" $status]
        lappend results "result wake-up" "none, $status"
    } else {
        set release [dict get [tones $folder] release]
        lassign [point $bench ss_cold {} final_mv] final
        lappend results "result wake-up" [format "%.1f ns from the release of pd to an IF amplitude within 1 dB of final" $wake]
        lappend results "result final IF amplitude" [format "%.2f mV" $final]
        lappend results "result release" [format "%.2f ns" [expr {1e9 * $release}]]
    }
    write_record wakeup_ss_cold.csv "Ronquad wake-up from power-down at ss_cold" wakeup \
        [list \
            corner [dict get $corner_words ss_cold] \
            figures transistors \
            source "benches/wakeup.sp through signoff sim, reduced by records/envelope.tcl" \
            netlist [netlist_words $bench $macro] \
            command [dict get $bench command] \
            note "if_mv is the amplitude of the 10 MHz IF over the one IF cycle centred on each time, as meas/wake.tcl takes it, at 301 centres from 50 ns to 950 ns. pd_v is the bench's pd source (vdd until its 100 ps falling edge, centred on the release), not a saved node. The final amplitude and the wake-up time are those that meas/wake.tcl printed for the run." \
            {*}$results \
            time "[minutes $seconds] for make records_wakeup, one wakeup run"] \
        {time_ns if_mv pd_v status} $rows
    return [expr {$status ne ""}]
}

proc tones {folder} {
    set channel [open $folder/tones.txt r]
    set words [read $channel]
    close $channel
    set result {}
    foreach {option value} $words {
        dict set result [string trimleft $option -] $value
    }
    foreach name {fif release} {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            error "tones.txt gives no $name"
        }
    }
    return $result
}

proc wake_rows {folder} {
    set tones [tones $folder]
    set fif [dict get $tones fif]
    set release [dict get $tones release]
    set vdd ""
    set channel [open $folder/run.sp r]
    foreach line [split [read $channel] \n] {
        regexp {^\.param vdd=(\S+)$} $line -> vdd
    }
    close $channel
    if {![string is double -strict $vdd]} {
        error "run.sp sets no vdd"
    }
    set half [expr {0.5 / $fif}]
    set last [lindex [exec tail -n 1 $folder/wake.txt] 0]
    set output [exec [info nameofexecutable] records/envelope.tcl -fif $fif \
        -start $half -stop [expr {$last - $half}] -points 301 $folder/wake.txt]
    set rows {}
    foreach line [split $output \n] {
        lassign $line time amplitude
        set edge [expr {($time - ($release - 50e-12)) / 100e-12}]
        set pd [expr {$vdd * (1.0 - min(1.0, max(0.0, $edge)))}]
        lappend rows [list [format %.2f [expr {1e9 * $time}]] [format %.4f [expr {1e3 * $amplitude}]] [format %.3f $pd] ok]
    }
    return $rows
}

# quadrature mode at tt: image rejection and path gains against RF frequency,
# and the whole circuit over 30 fixed-seed mismatch samples

set iq_figures {gain_i_db gain_q_db irr_db iq_gain_error_db iq_phase_error_deg power_mw}

proc iq_values {found} {
    global iq_figures
    set values {}
    set status ok
    foreach name $iq_figures {
        if {[dict exists $found $name]} {
            lappend values [format %.3f [dict get $found $name]]
        } else {
            lappend values ""
            if {$status eq "ok"} {
                set status "failed (no $name printed)"
            }
        }
    }
    return [list $values $status]
}

# figures that a sample's run printed, from its own folder, since signoff sim
# prints only the spread of the samples
proc sample_figures {folder} {
    set found {}
    foreach log {run.log post.log} {
        if {![file readable $folder/$log]} {
            continue
        }
        set channel [open $folder/$log r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
                dict set found $name $value
            }
        }
        close $channel
    }
    return $found
}

proc post_reason {folder} {
    if {![file readable $folder/post.log]} {
        return "no post.log"
    }
    set channel [open $folder/post.log r]
    set text [string trim [read $channel]]
    close $channel
    return [lindex [split $text \n] end]
}

proc iq_results {rows index what unit} {
    set pairs {}
    foreach row $rows {
        if {[lindex $row end] in {ok "below 25 dB"} && [lindex $row $index] ne ""} {
            lappend pairs [list [lindex $row $index] [lindex $row 0]]
        }
    }
    if {[llength $pairs] == 0} {
        return [list "result image rejection" "none, every run failed"]
    }
    set sorted [lsort -real -index 0 $pairs]
    lassign [lindex $sorted 0] low low_at
    lassign [lindex $sorted end] high high_at
    return [list "result lowest image rejection" [format "%.2f dB at %s %s%s" $low $what $low_at $unit] \
        "result highest image rejection" [format "%.2f dB at %s %s%s" $high $what $high_at $unit]]
}

proc iq_record {name title call time note results columns rows} {
    global quadrature corner_words
    write_record $name $title iq \
        [list \
            corner [dict get $corner_words tt] \
            figures transistors \
            source "benches/iq.sp through signoff sim, with meas/irr.tcl on the I and Q IF of one run" \
            netlist [netlist_words $call $quadrature] \
            command [dict get $call command] \
            note $note \
            {*}$results \
            time $time] \
        $columns $rows
}

proc iq {} {
    global quadrature jobs out corner_words iq_figures
    set frequencies {2.3e9 2.35e9 2.4e9 2.45e9 2.5e9}
    set by_frequency [call irr_frequency [list -j $jobs $quadrature iq --corner tt --at flo=[join $frequencies ,]]]
    set by_sample [call irr_mismatch [list -j $jobs $quadrature iq --corner tt --samples 30]]
    set seconds [expr {[dict get $by_frequency seconds] + [dict get $by_sample seconds]}]
    set time "[minutes $seconds] for make records_iq, five frequency runs in [minutes [dict get $by_frequency seconds]] and 30 samples in [minutes [dict get $by_sample seconds]], $jobs ngspice processes at once"
    set failed 0

    set rows {}
    foreach flo $frequencies {
        set run [printed::find [dict get $by_frequency runs] tt [list flo $flo]]
        if {[dict get $by_frequency failure] ne ""} {
            set values [lrepeat [llength $iq_figures] ""]
            set status "failed ([dict get $by_frequency failure])"
        } elseif {$run eq ""} {
            set values [lrepeat [llength $iq_figures] ""]
            set status "failed (signoff sim printed no line for this run)"
        } elseif {[dict get $run reason] ne ""} {
            set values [lrepeat [llength $iq_figures] ""]
            set status "failed ([dict get $run reason])"
        } else {
            lassign [iq_values [dict get $run figures]] values status
        }
        lappend rows [list [format %.2f [expr {($flo + 10e6) / 1e9}]] [format %.2f [expr {$flo / 1e9}]] {*}$values $status]
    }
    iq_record irr_frequency.csv "Ronquad quadrature mode, image rejection and path gains against RF frequency" \
        $by_frequency $time "The RF is the wanted tone at f_LO + 10 MHz, 20 mV peak differential from 100 ohm, and the LO is the bench LO at f_LO, 1.2 V peak-to-peak differential from 2 x 50 ohm. irr_db is |X(+f_IF)|^2 / |X(-f_IF)|^2 in dB with X = DFT(I) + j DFT(Q) over one IF cycle after the deck's settling (the header's commit sets it), with the LO started from its mean. iq_gain_error_db is the Q path's gain less the I path's, and iq_phase_error_deg the Q IF's phase from its ideal 90 degree lag behind the I IF." \
        [iq_results $rows 4 "f_RF =" " GHz"] \
        {f_rf_ghz f_lo_ghz gain_i_db gain_q_db irr_db iq_gain_error_db iq_phase_error_deg power_mw status} $rows
    incr failed [failed_rows $rows]

    set rows {}
    set folders [glob -nocomplain -directory $out/irr_mismatch/spec/iq -type d tt_sample_*]
    set below 0
    for {set sample 1} {$sample <= 30} {incr sample} {
        set folder $out/irr_mismatch/spec/iq/tt_sample_$sample
        if {[dict get $by_sample failure] ne ""} {
            set values [lrepeat [llength $iq_figures] ""]
            set status "failed ([dict get $by_sample failure])"
        } elseif {$folder ni $folders} {
            set values [lrepeat [llength $iq_figures] ""]
            set status "failed (no run folder)"
        } else {
            lassign [iq_values [sample_figures $folder]] values status
            if {$status ne "ok"} {
                set status "failed ([post_reason $folder])"
            } elseif {[lindex $values 2] < 25} {
                set status "below 25 dB"
                incr below
            }
        }
        lappend rows [list $sample {*}$values $status]
    }
    set results [iq_results $rows 3 "sample" ""]
    lappend results "result samples under 25 dB" "$below of 30"
    iq_record irr_mismatch.csv "Ronquad quadrature mode, image rejection over 30 fixed-seed mismatch samples at tt" \
        $by_sample $time "Each sample is one run of the whole circuit with its own fixed mismatch seed, the RF at f_LO + 10 MHz and f_LO at 2.4 GHz. The figures are those that the run's log and meas/irr.tcl printed in its folder, since signoff sim prints only the spread. The record's bar is 25 dB in every sample, and a sample under it stays in with the status below 25 dB." \
        $results \
        {sample gain_i_db gain_q_db irr_db iq_gain_error_db iq_phase_error_deg power_mw status} $rows
    incr failed [llength [lsearch -all -not -exact [lmap row $rows {lindex $row end}] ok]]
    return $failed
}

# records/README.md, from the records' own header lines

proc readme {} {
    global targets
    set records {
        gain_frequency.csv        transistors "Conversion gain and power against RF frequency"
        gain_lo_amplitude.csv     transistors "Conversion gain and power against LO amplitude"
        compression.csv           model       "Conversion gain against RF input level"
        two_tone.csv              model       "Two-tone fundamental and IM3 against RF input level"
        iip3_lo_amplitude.csv     model       "IIP3 against LO amplitude"
        two_tone_transistors.csv  two_tone    "IIP3 of the macro against the model at three corners"
        wakeup_ss_cold.csv        wakeup      "Wake-up waveform at ss_cold"
        irr_frequency.csv         iq          "Quadrature mode, image rejection and path gains against RF frequency"
        irr_mismatch.csv          iq          "Quadrature mode, image rejection over 30 mismatch samples"
    }
    set table {}
    lappend table "| Record | Figure | Corner | From | Results | Commit | Date |"
    lappend table "|---|---|---|---|---|---|---|"
    set absent {}
    set headers {}
    set commands {}
    foreach {name part figure} $records {
        if {![file exists records/$name]} {
            lappend absent $name
            lappend table "| $name | $figure | | | not recorded yet | | |"
            continue
        }
        lassign [record::read records/$name] header columns rows
        dict lappend commands $part {*}[dict get $header command]
        if {![dict exists $headers $part]} {
            dict set headers $part $header
        }
        set results {}
        dict for {key texts} $header {
            if {[string match "result *" $key]} {
                lappend results "[string range $key 7 end] [join $texts {; }]"
            }
        }
        set failed [llength [lsearch -all -not -exact [lmap row $rows {lindex $row end}] ok]]
        if {$failed > 0} {
            lappend results "$failed of [llength $rows] points failed"
        }
        set corners [lmap corner [split [lindex [dict get $header corner] 0] ";"] {lindex $corner 0}]
        lappend table "| $name | $figure | [join $corners {, }] | [lindex [dict get $header figures] 0] | [join $results {<br>}] | [lindex [split [lindex [dict get $header commit] 0] ,] 0] | [lindex [dict get $header date] 0] |"
    }

    set runs {}
    lappend runs "| Target | Commands | Run time |"
    lappend runs "|---|---|---|"
    foreach {part target} $targets {
        if {![dict exists $headers $part]} {
            lappend runs "| make $target | not run yet | |"
            continue
        }
        set listed {}
        foreach text [dict get $commands $part] {
            foreach command [split $text ";"] {
                set command [string trim $command]
                if {$command ni $listed} {
                    lappend listed $command
                }
            }
        }
        set header [dict get $headers $part]
        lappend runs "| make $target | [join [lmap command $listed {string cat "`" $command "`"}] {<br>}] | [lindex [dict get $header time] 0] |"
    }

    set lines {}
    lappend lines "# Ronquad records"
    lappend lines ""
    lappend lines "This file is generated by records/run.tcl from the records beside it, do not edit."
    lappend lines ""
    lappend lines "These records hold sweeps that run too long for CI. Each is a CSV file whose header lines give the command that wrote it, the commit and date, the corner, the netlist that was simulated, the run time, and whether the figures come from the transistors or from the real-number model. A point that failed stays in its record, with the reason in its status column. `make datasheet` draws doc/plots/ from them."
    lappend lines ""
    lappend lines {*}$table
    lappend lines ""
    lappend lines "Each target runs its sweeps as signoff sim calls, one call a sweep with its corner list and its --at values, and records/run.tcl turns the figures that signoff sim prints into the records. make records_transistors, records_two_tone and records_wakeup simulate the macro's whole extraction through records/macro.toml (make layout first), and make records_model and records_two_tone the model bench of signoff/ronquad.toml on the extracted blocks. Each record's header names the netlist that made it."
    lappend lines ""
    lappend lines {*}$runs
    lappend lines ""
    lappend lines "`make records` runs all five. JOBS (3 by default) is the number of ngspice processes at once, and a model bench run counts as two, since it runs two decks side by side. Each target writes its simulations and signoff's logs under build/records/ (RECORDS_OUT=DIR moves them) and rewrites this file."
    if {[llength $absent] > 0} {
        lappend lines ""
        lappend lines "Not recorded yet: [join $absent {, }]."
    }
    set channel [open records/README.md w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote records/README.md"
}

proc main {arguments} {
    global out jobs commit date
    set usage "usage: run.tcl ?-out DIR? ?-jobs N? transistors|model|two_tone|wakeup|iq|readme ..."
    set parts {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "-out" && [llength $arguments] > 0} {
            set arguments [lassign $arguments out]
        } elseif {$word eq "-jobs" && [llength $arguments] > 0} {
            set arguments [lassign $arguments jobs]
            if {![string is integer -strict $jobs] || $jobs < 1} {
                puts stderr $usage
                exit 2
            }
        } elseif {$word in {transistors model two_tone wakeup iq readme}} {
            lappend parts $word
        } else {
            puts stderr $usage
            exit 2
        }
    }
    if {[llength $parts] == 0} {
        puts stderr $usage
        exit 2
    }
    set out [file normalize $out]

    # taken before the runs, since files may change while they last
    set commit [printed::commit]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

    set failed 0
    foreach part $parts {
        if {$part ne "readme"} {
            incr failed [$part]
        }
    }
    readme
    exit [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
