#!/usr/bin/env tclsh
# usage: run.tcl ?-out DIR? transistors|model|wakeup|readme ...
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source records/jobs.tcl
source records/toml.tcl
source records/reduce.tcl
source records/record.tcl

set config signoff/ronquad.toml
set out build/records
set most 3

set parts {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    if {$word eq "-out" && [llength $argv] > 0} {
        set argv [lassign $argv out]
    } elseif {$word in {transistors model wakeup readme}} {
        lappend parts $word
    } else {
        puts stderr "usage: run.tcl ?-out DIR? transistors|model|wakeup|readme ..."
        exit 2
    }
}
if {[llength $parts] == 0} {
    puts stderr "usage: run.tcl ?-out DIR? transistors|model|wakeup|readme ..."
    exit 2
}
set out [file normalize $out]

foreach {section entry} [toml_read $config] {
    if {$section eq "corner"} {
        dict set corners [dict get $entry name] $entry
    }
}

lassign [jobs::commit] commit tree
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set targets {transistors records_transistors model records_model wakeup records_wakeup}

proc corner_words {name} {
    set corner [dict get $::corners $name]
    set rescap typical
    if {[dict exists $corner res]} {
        set rescap [dict get $corner res]
    }
    return "$name ([dict get $corner process] process, [dict get $corner vdd] V, [dict get $corner temp] C, $rescap resistors and capacitors)"
}

# signoff sim runs, three at a time, each in its own folder under $out

proc sim {bench corner at} {
    global config out
    set name [join [concat $bench $corner [string map {= _} $at]] .]
    set command [list signoff sim -j 1 $config $bench --corner $corner --out $out/$name]
    foreach setting $at {
        lappend command --at $setting
    }
    set job [list $bench $corner {*}$at]
    jobs::add $job $command $out/logs/$name.log [format "%-10s %-8s %s" $bench $corner $at]
    return $job
}

proc run_all {} {
    global out most
    file mkdir $out/logs
    set start [clock seconds]
    jobs::run $most
    return [expr {[clock seconds] - $start}]
}

proc figures {job} {
    lassign $job bench corner
    return [jobs::figures $jobs::text($job) $bench $corner]
}

# "" where the run gave the figure, else the reason that it did not
proc missing {job name} {
    if {![jobs::ran $job]} {
        return "failed ($jobs::exit($job))"
    }
    if {![dict exists [figures $job] $name]} {
        return "failed (no $name printed)"
    }
    return ""
}

proc netlists {jobs} {
    set kinds {}
    foreach job $jobs {
        dict incr kinds [jobs::netlist $jobs::text($job)]
    }
    if {[dict size $kinds] == 1} {
        set kind [lindex [dict keys $kinds] 0]
        return "[netlist_words $kind] (signoff sim, every run)"
    }
    set words {}
    dict for {kind count} $kinds {
        lappend words "[netlist_words $kind] in $count runs"
    }
    return "[join $words {, }] (signoff sim)"
}

proc netlist_words {kind} {
    switch -- $kind {
        "extracted blocks" {
            return "every block extracted"
        }
        "extracted core" {
            return "extracted core, with the reference, bias, coupling networks and CMFB as schematics"
        }
        "schematic core" {
            return "schematic core"
        }
    }
    return "not stated"
}

proc failed_rows {rows} {
    return [llength [lsearch -all -not -exact [lmap row $rows {lindex $row end}] ok]]
}

proc duration {seconds} {
    return [format "%.1f min" [expr {$seconds / 60.0}]]
}

proc number {value {format %.4g}} {
    if {$value eq ""} {
        return ""
    }
    return [format $format $value]
}

# a record: header lines "# key: text", the column names, then one line a point

proc write_record {name title part header columns rows} {
    global commit tree date targets
    set lines [list "# $title"]
    lappend lines "# generated: by `make [dict get $targets $part]` (records/run.tcl $part), do not edit"
    lappend lines "# commit: $commit$tree"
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

# conversion gain and power against f_LO and against LO amplitude, at tt

proc transistors {} {
    set frequencies {2.3e9 2.35e9 2.4e9 2.45e9 2.5e9}
    set amplitudes {0.2 0.3 0.4 0.5 0.6}

    foreach flo $frequencies {
        dict set by_frequency $flo [sim conv_gain tt [list flo=$flo lo_v=0.6]]
    }
    foreach lo_v [lrange $amplitudes 0 end-1] {
        dict set by_amplitude $lo_v [sim conv_gain tt [list flo=2.4e9 lo_v=$lo_v]]
    }
    dict set by_amplitude 0.6 [dict get $by_frequency 2.4e9]
    set seconds [run_all]
    set all [concat [dict values $by_frequency] [lrange [dict values $by_amplitude] 0 end-1]]
    set failed 0

    set rows {}
    set gains {}
    set powers {}
    dict for {flo job} $by_frequency {
        set found [figures $job]
        set status [missing $job gain_db]
        set gain ""
        set power ""
        if {$status eq ""} {
            set gain [dict get $found gain_db]
            lappend gains [list $gain [expr {$flo / 1e9}]]
            set status ok
        } else {
            incr failed
        }
        if {[dict exists $found power_mw] && [jobs::ran $job]} {
            set power [dict get $found power_mw]
            lappend powers $power
        }
        lappend rows [list [format %.2f [expr {$flo / 1e9}]] [format %.2f [expr {($flo + 10e6) / 1e9}]] \
            [number $gain %.3f] [number $power %.3f] $status]
    }
    set results [concat [gain_results $gains "f_LO" "GHz"] [power_results $powers]]
    set common [list \
        corner [corner_words tt] \
        figures transistors \
        source "benches/conv_gain.sp through signoff sim" \
        netlist [netlists $all]]
    write_record gain_frequency.csv "Ronquad conversion gain and supply power against RF frequency" transistors \
        [concat $common [list \
            command "signoff sim -j 1 signoff/ronquad.toml conv_gain --corner tt --at flo=F_LO --at lo_v=0.6, one run a row" \
            note "f_IF is 10 MHz and f_RF is f_LO + f_IF. RF is 20 mV peak differential from 100 ohm, LO 1.2 V peak-to-peak differential from 2 x 50 ohm. Gain is from the differential RF pins to the differential IF and power is vdd times the mean supply current, as the bench prints them (gain_db, power_mw)." \
            {*}$results \
            time "[llength $all] conv_gain runs for this record and gain_lo_amplitude.csv in [duration $seconds], three at a time"]] \
        {f_lo_ghz f_rf_ghz gain_db power_mw status} $rows

    set rows {}
    set gains {}
    set powers {}
    dict for {lo_v job} $by_amplitude {
        set found [figures $job]
        set status [missing $job gain_db]
        set gain ""
        set power ""
        if {$status eq ""} {
            set gain [dict get $found gain_db]
            lappend gains [list $gain $lo_v]
            set status ok
        } elseif {$lo_v != 0.6} {
            incr failed
        }
        if {[dict exists $found power_mw] && [jobs::ran $job]} {
            set power [dict get $found power_mw]
            lappend powers $power
        }
        lappend rows [list [format %.2f $lo_v] [format %.2f [expr {2 * $lo_v}]] \
            [number $gain %.3f] [number $power %.3f] $status]
    }
    set results [concat [gain_results $gains "lo_v" "V"] [power_results $powers]]
    write_record gain_lo_amplitude.csv "Ronquad conversion gain and supply power against LO amplitude" transistors \
        [concat $common [list \
            command "signoff sim -j 1 signoff/ronquad.toml conv_gain --corner tt --at flo=2.4e9 --at lo_v=LO_V, one run a row; the 0.6 V row is the 2.4 GHz run of gain_frequency.csv" \
            note "lo_v is the peak of each of the two complementary LO pulse sources (0 to lo_v, 40 ps edges, 50 ohm each), so the differential LO swings 2 lo_v peak-to-peak at the sources. The specification allows 1.2 V peak-to-peak differential at most, and the bench LO is 1.2 V. f_LO is 2.4 GHz and f_RF 2.41 GHz." \
            {*}$results \
            time "counted in gain_frequency.csv"]] \
        {lo_v lo_vpp_diff gain_db power_mw status} $rows

    return $failed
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

# compression and two-tone sweeps of the model with the parameters of one model
# bench run at tt, and IIP3 of the model bench against LO amplitude

proc model {} {
    global out
    if {[catch {source model/model.tcl} message]} {
        puts stderr "error: cannot load the model: $message"
        return 1
    }

    set base [sim model tt {}]
    set amplitudes {0.3 0.4 0.5 0.6}
    foreach lo_v $amplitudes {
        dict set by_amplitude $lo_v [sim model tt [list lo_v=$lo_v]]
    }
    set seconds [run_all]
    set failed 0

    # compression, then two tones up to the 1 dB point
    set found [figures $base]
    set status [missing $base a1]
    if {$status eq "" && [catch {model_parameters $found} parameters]} {
        set status "failed ($parameters)"
    }
    set start [clock seconds]
    set rows {}
    set reference ""
    if {$status eq ""} {
        lassign [compression_sweep $parameters] rows levels gains reference
    }
    set tone_seconds [expr {[clock seconds] - $start}]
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
        corner [corner_words tt] \
        figures model \
        source "model/ronquad.sv through ronquad_model::run of model/model.tcl" \
        parameters [parameter_words $base] \
        netlist "model bench block runs: [netlists [list $base]]"]
    write_record compression.csv "Ronquad conversion gain against RF input level, model" model \
        [concat $common [list \
            command "signoff sim -j 1 signoff/ronquad.toml model --corner tt, then ronquad_model::run with one tone at each level" \
            note "The input level is that of the differential RF pin voltage into 100 ohm, P = A^2 / (2 x 100 ohm), with A its peak. f_LO is 2.4 GHz, f_IF 10 MHz and lo_v 0.6 V. Levels rise in 1 dB steps from -40 dBm until 3 dB past the 1 dB compression point, 61 levels at most." \
            {*}$results \
            time "model bench runs in [duration $seconds] (five, three at a time), model runs in [duration $tone_seconds]"]] \
        {input_dbm input_mv if_mv gain_db status} $rows
    incr failed [failed_rows $rows]

    set start [clock seconds]
    set rows {}
    set intercept ""
    if {$status eq ""} {
        set top -10.0
        if {[info exists p1db] && [string is double -strict $p1db]} {
            set top [expr {ceil($p1db)}]
        }
        lassign [two_tone_sweep $parameters $top] rows intercept
    }
    set two_seconds [expr {[clock seconds] - $start}]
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
        if {[dict exists $found iip3_dbm]} {
            lappend results "result IIP3 of the model bench" [format "%.2f dBm" [dict get $found iip3_dbm]]
        }
    }
    write_record two_tone.csv "Ronquad two-tone fundamental and IM3 against RF input level, model" model \
        [concat $common [list \
            command "signoff sim -j 1 signoff/ronquad.toml model --corner tt, then ronquad_model::run with two tones at each level" \
            note "Two equal tones 1 MHz apart, each at the input level given, into 100 ohm differential. Output levels are the IF amplitudes expressed the same way, P = A^2 / (2 x 100 ohm), so the 1:1 and 3:1 lines meet at IIP3 on the input axis. fund is the mean of the two fundamentals and im3 the larger of the two third-order products. iip3 is ronquad_model::iip3_dbm at that level, and the intercept is taken at the lowest level." \
            {*}$results \
            time "model runs in [duration $two_seconds]"]] \
        {input_dbm fund_dbm im3_dbm iip3_dbm status} $rows
    incr failed [failed_rows $rows]

    # IIP3 against LO amplitude
    set rows {}
    set pairs {}
    dict for {lo_v job} $by_amplitude {
        set found [figures $job]
        set reason [missing $job iip3_dbm]
        set row [list [format %.2f $lo_v] [format %.2f [expr {2 * $lo_v}]]]
        foreach name {iip3_dbm gain_model_db gain_transistor_db gain_error_db} {
            if {[dict exists $found $name] && [jobs::ran $job]} {
                lappend row [format %.3f [dict get $found $name]]
            } else {
                lappend row ""
            }
        }
        if {$reason eq ""} {
            lappend row ok
            lappend pairs [list [dict get $found iip3_dbm] $lo_v]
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
    write_record iip3_lo_amplitude.csv "Ronquad IIP3 against LO amplitude, model bench" model \
        [list \
            corner [corner_words tt] \
            figures "model, except gain_transistor_db" \
            source "the model bench (model/fit.tcl), IIP3 from a two-tone run of the real-number model fitted at that LO amplitude, and the gains of the model and of a whole-mixer transistor run" \
            netlist "model bench block and whole-mixer runs: [netlists [dict values $by_amplitude]]" \
            command "signoff sim -j 1 signoff/ronquad.toml model --corner tt --at lo_v=LO_V, one run a row" \
            note "lo_v is the peak of each of the two complementary LO pulse sources, so the differential LO swings 2 lo_v peak-to-peak at the sources. IIP3 is referred to 100 ohm differential." \
            {*}$results \
            time "counted in compression.csv"] \
        {lo_v lo_vpp_diff iip3_dbm gain_model_db gain_transistor_db gain_error_db status} $rows
    incr failed [failed_rows $rows]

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

proc parameter_words {job} {
    set found [figures $job]
    set words {}
    foreach name {a1 a3 f_pole_mhz t_wake_ns idd_on_ma idd_pd_ua} {
        if {[dict exists $found $name]} {
            lappend words "$name = [dict get $found $name]"
        }
    }
    if {[llength $words] == 0} {
        return "none, the model bench at tt gave none ([missing $job a1])"
    }
    return "[join $words {, }], as the model bench at tt printed them"
}

# wake-up at ss_cold, reduced to the IF amplitude over one IF cycle centred on each time

proc wakeup {} {
    global out
    set job [sim wakeup ss_cold {}]
    set seconds [run_all]
    set found [figures $job]
    set folder [glob -nocomplain -directory $out/wakeup.ss_cold/spec/wakeup -type d *]

    set status [missing $job wake_ns]
    set rows {}
    set results {}
    if {$status eq "" && [llength $folder] != 1} {
        set status "failed (no single run folder under $out/wakeup.ss_cold/spec/wakeup)"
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
        lappend results "result wake-up" [format "%.1f ns from the release of pd to an IF amplitude within 1 dB of final" [dict get $found wake_ns]]
        lappend results "result final IF amplitude" [format "%.2f mV" [dict get $found final_mv]]
        lappend results "result release" [format "%.2f ns" [expr {1e9 * $release}]]
    }
    write_record wakeup_ss_cold.csv "Ronquad wake-up from power-down at ss_cold" wakeup \
        [list \
            corner [corner_words ss_cold] \
            figures transistors \
            source "benches/wakeup.sp through signoff sim, reduced by records/envelope.tcl" \
            netlist [netlists [list $job]] \
            command "signoff sim -j 1 signoff/ronquad.toml wakeup --corner ss_cold" \
            note "if_mv is the amplitude of the 10 MHz IF over the one IF cycle centred on each time, as meas/wake.tcl takes it, at 301 centres from 50 ns to 950 ns. pd_v is the bench's pd source (vdd until its 100 ps falling edge, centred on the release), not a saved node. The final amplitude and the wake-up time are those that meas/wake.tcl printed for the run." \
            {*}$results \
            time "one wakeup run in [duration $seconds]"] \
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

# records/README.md, from the records' own header lines

proc readme {} {
    set records {
        gain_frequency.csv    "Conversion gain and power against RF frequency"
        gain_lo_amplitude.csv "Conversion gain and power against LO amplitude"
        compression.csv       "Conversion gain against RF input level"
        two_tone.csv          "Two-tone fundamental and IM3 against RF input level"
        iip3_lo_amplitude.csv "IIP3 against LO amplitude"
        wakeup_ss_cold.csv    "Wake-up waveform at ss_cold"
    }
    set table {}
    lappend table "| Record | Figure | Corner | From | Results | Commit | Date |"
    lappend table "|---|---|---|---|---|---|---|"
    set absent {}
    foreach {name figure} $records {
        if {![file exists records/$name]} {
            lappend absent $name
            lappend table "| $name | $figure | | | not recorded yet | | |"
            continue
        }
        lassign [record::read records/$name] header columns rows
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
        set source [lindex [dict get $header figures] 0]
        set corner [lindex [dict get $header corner] 0 0]
        lappend table "| $name | $figure | $corner | $source | [join $results {<br>}] | [lindex [dict get $header commit] 0] | [lindex [dict get $header date] 0] |"
    }

    set lines {}
    lappend lines "# Ronquad records"
    lappend lines ""
    lappend lines "This file is generated by records/run.tcl from the records beside it, do not edit."
    lappend lines ""
    lappend lines "These records hold sweeps that run too long for CI. Each is a CSV file whose header lines give the command that wrote it, the commit and date, the corner, the netlist that was simulated, and whether the figures come from the transistors or from the real-number model. A point that failed stays in its record, with the reason in its status column. `make datasheet` draws doc/plots/ from them."
    lappend lines ""
    lappend lines {*}$table
    lappend lines ""
    lappend lines "| Target | Records | Runs |"
    lappend lines "|---|---|---|"
    lappend lines "| make records_transistors | gain_frequency.csv, gain_lo_amplitude.csv | nine conv_gain runs at tt, three at a time |"
    lappend lines "| make records_model | compression.csv, two_tone.csv, iip3_lo_amplitude.csv | five model bench runs at tt, three at a time, then the model alone |"
    lappend lines "| make records_wakeup | wakeup_ss_cold.csv | one wakeup run at ss_cold |"
    lappend lines ""
    lappend lines "`make records` runs all three. Each writes its simulations under build/records/ (RECORDS_OUT=DIR moves them) and rewrites this file."
    if {[llength $absent] > 0} {
        lappend lines ""
        lappend lines "Not recorded yet: [join $absent {, }]."
    }
    set channel [open records/README.md w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote records/README.md"
}

set failed 0
foreach part $parts {
    if {$part ne "readme"} {
        incr failed [$part]
    }
}
readme
exit [expr {$failed > 0}]
