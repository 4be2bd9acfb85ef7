#!/usr/bin/env tclsh
# usage: run.tcl ?-jobs N?
package require Tcl 8.6
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source records/printed.tcl

set config crossings/crossings.toml
set out build/crossings
set report crossings/report.md
set jobs 3

if {[llength $argv] == 2 && [lindex $argv 0] eq "-jobs" && [string is integer -strict [lindex $argv 1]] && [lindex $argv 1] > 0} {
    set jobs [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: run.tcl ?-jobs N?"
    exit 2
}

set ci_corners {tt ss_cold ff_hot}
set crossed {ss_hot_low ff_cold_low ff_hot_low ss_cold_lowres ff_hot_highres}

# benches with their rows, in the report's order
set benches {
    conv_gain  {conv_gain conv_gain_typ power}
    wakeup     {wakeup}
    pd_current {pd_current}
    offset     {offset}
    cmfb_loop  {cmfb_stability}
    startup    {ref_startup startup_branch}
    noise      {nf_dsb}
    iq         {iq_gain_i iq_gain_q iq_irr iq_irr_stretch}
}
# the quadrature mode's bench runs under its own configuration
set bench_configs {
    iq crossings/crossings_iq.toml
}
set options {
    conv_gain {--at flo=2.4e9}
    offset {--samples 30}
}
set stated_at {conv_gain_typ tt power tt pd_current ff_hot}
set stretch {nf_dsb iq_irr_stretch}

set margins {
    tail_p_margin_v      "xcore.xgm.xtail_p"
    tail_n_margin_v      "xcore.xgm.xtail_n"
    sink_p_margin_v      "xcore.xgm.xsink_p"
    sink_n_margin_v      "xcore.xgm.xsink_n"
    m_sink_bp_margin_v   "xbias.xm_sink_bp"
    m_sink_rf_margin_v   "xbias.xm_sink_rf"
    m_sink_gp_margin_v   "xbias.xm_sink_gp"
    m_cm_feed_margin_v   "xbias.xm_cm_feed"
    m_lo_feed_margin_v   "xbias.xm_lo_feed"
    m_tail_copy_margin_v "xbias.xm_tail_copy"
    cmfb_t1_margin_v     "xcmfb.xt1"
    cmfb_t2_margin_v     "xcmfb.xt2"
    cmfb_m4_margin_v     "xcmfb.xm4"
}
set nodes {
    tail_sd_p_v          "Tail source-drain voltage, p side (V)"
    tail_sd_n_v          "Tail source-drain voltage, n side (V)"
    fold_p_v             "Fold node fold_p (V)"
    fold_n_v             "Fold node fold_n (V)"
    vcm_rf_v             "vcm_rf (V)"
    vdd_minus_vcm_lo_v   "vdd - vcm_lo (V)"
    if_cm_v              "IF common mode (V)"
    iref_ua              "Reference current, xref.xm_n2 (uA)"
}

# one signoff sim call a bench

set commit [printed::commit]
set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
file delete -force $out
set calls {}
foreach bench [concat [dict keys $benches] saturation] {
    if {$bench eq "saturation"} {
        # the deck reads Vdsat from device probes, which need the schematic's instance names
        set arguments [list -j $jobs $config saturation --corner [join [concat $ci_corners $crossed] ,] --schematic]
    } else {
        set bench_config [expr {[dict exists $bench_configs $bench] ? [dict get $bench_configs $bench] : $config}]
        set arguments [list -j $jobs $bench_config $bench --corner [join $crossed ,]]
        if {[dict exists $options $bench]} {
            lappend arguments {*}[dict get $options $bench]
        }
    }
    set command [concat signoff sim $arguments]
    lassign [printed::sim [concat $command --out $out/$bench] $out/$bench.log] code text seconds
    set call [dict create command [join $command] seconds $seconds text $text runs {} rows {} netlist "" failure ""]
    if {$code ni {0 1}} {
        dict set call failure "signoff sim exit $code: [lindex [split [string trim $text] \n] end]"
    } elseif {[catch {
        dict set call runs [printed::runs $text $bench]
        dict set call rows [printed::rows $text]
        dict set call netlist [printed::netlist $text]
    } message]} {
        dict set call failure $message
    }
    dict set calls $bench $call
}

# row values by condition from signoff's spec/values.csv
proc row_values {bench} {
    global out
    set path $out/$bench/spec/values.csv
    set values {}
    if {![file readable $path]} {
        return $values
    }
    set channel [open $path r]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        close $channel
        error "$path: unexpected header $header"
    }
    while {[gets $channel line] >= 0} {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            close $channel
            error "$path: cannot read line: $line"
        }
        lassign $fields row where value
        dict set values $row [lindex [split $where " ,"] 0] $value
    }
    close $channel
    return $values
}

proc number {value} {
    return [format %.4g $value]
}

# bench table

set failures {}
set missed {}
set missed_elsewhere {}
set unmeasured {}
set bench_table {}
lappend bench_table "| Row | [join $crossed { | }] | signoff sim |"
lappend bench_table "|---|[string repeat ---| [expr {[llength $crossed] + 1}]]"
dict for {bench rows} $benches {
    set call [dict get $calls $bench]
    if {[catch {row_values $bench} values]} {
        lappend failures "$bench: $values"
        set values {}
    }
    foreach name $rows {
        set cells {}
        foreach condition $crossed {
            if {[dict exists $values $name $condition]} {
                lappend cells [number [dict get $values $name $condition]]
            } else {
                lappend cells "no figure"
            }
        }
        if {[dict get $call failure] ne ""} {
            set status "not run"
        } elseif {![dict exists $call rows $name]} {
            set status "no verdict"
            lappend failures "$name: signoff sim printed no verdict"
        } else {
            set status [dict get $call rows $name status]
            set entry "$name, [dict get $call rows $name text]"
            if {$name in $stretch} {
                append entry ", a stretch row"
            }
            if {[string match missed* $status] && [dict exists $stated_at $name]} {
                lappend missed_elsewhere "$entry, a row stated at [dict get $stated_at $name]"
            } elseif {[string match missed* $status]} {
                lappend missed $entry
            } elseif {![string match met* $status]} {
                lappend unmeasured "$name, $status: [dict get $call rows $name text]"
            }
        }
        lappend bench_table "| $name | [join $cells { | }] | $status |"
    }
}

# saturation table

set conditions [concat $ci_corners $crossed]
set saturation [dict get $calls saturation]
set negative {}
set smallest ""
set saturation_table {}
lappend saturation_table "| Device or node | [join $conditions { | }] |"
lappend saturation_table "|---|[string repeat ---| [llength $conditions]]"
foreach {name label} [concat $margins $nodes] {
    set cells {}
    foreach condition $conditions {
        if {[dict get $saturation failure] ne ""} {
            lappend cells "not run"
            continue
        }
        lassign [printed::value [printed::find [dict get $saturation runs] $condition] $name] value reason
        if {$value eq ""} {
            lappend cells "no figure"
            continue
        }
        lappend cells [format [expr {$name eq "iref_ua" ? "%.2f" : "%.3f"}] $value]
        if {[string match *_margin_v $name]} {
            if {$value < 0} {
                lappend negative "$label at $condition: [format %.3f $value] V"
            }
            if {$smallest eq "" || $value < [lindex $smallest 0]} {
                set smallest [list $value $label $condition]
            }
        }
    }
    if {[string match *_margin_v $name]} {
        set label "$label, Vds - Vdsat (V)"
    }
    lappend saturation_table "| $label | [join $cells { | }] |"
}

# failed calls and runs

dict for {bench call} $calls {
    if {[dict get $call failure] ne ""} {
        lappend failures "$bench: [dict get $call failure]"
        continue
    }
    set expected [expr {$bench eq "saturation" ? $conditions : $crossed}]
    foreach condition $expected {
        set run [printed::find [dict get $call runs] $condition [expr {$bench eq "conv_gain" ? {flo 2.4e9} : {}}]]
        # a bench run with samples alone prints its mismatch summary and no run
        if {$run eq "" && [regexp -line "^$bench $condition mismatch: " [dict get $call text]]} {
            continue
        }
        if {$run eq ""} {
            lappend failures "$bench at $condition: signoff sim printed no line for it"
        } elseif {[dict get $run reason] ne ""} {
            lappend failures "$bench at $condition: [dict get $run reason]"
        }
    }
}

# conditions as simulated, from the saturation decks that signoff wrote

proc deck_condition {condition} {
    global out
    set path $out/saturation/spec/saturation/$condition/run.sp
    if {![file readable $path]} {
        return [list "no deck" "" "" "" ""]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set process ""
    set rescap ""
    set temp ""
    set vdd ""
    set design "table of benches/startup.sp"
    regexp -line {/corners/(\w+)\.spice$} $text -> process
    regexp -line {/rescap/res_(\w+)__cap_(\w+)\.spice$} $text -> res cap
    if {[info exists res]} {
        set rescap [expr {$res eq $cap ? $res : "$res resistors, $cap capacitors"}]
    }
    regexp -line {^\.temp (\S+)$} $text -> temp
    regexp -line {^\.param vdd=(\S+)$} $text -> vdd
    foreach {-> value} [regexp -all -inline -line {^\.param iref_design_ua=(\S+)$} $text] {
        if {$value != 0} {
            set design $value
        }
    }
    return [list $process $vdd $temp $rescap $design]
}

set condition_table {}
lappend condition_table "| Condition | Process | vdd (V) | Temperature (C) | Resistors and capacitors | Reference design current (uA) | Run |"
lappend condition_table "|---|---|---|---|---|---|---|"
foreach condition $conditions {
    set run [expr {$condition in $crossed ? "every bench and saturation" : "saturation"}]
    lappend condition_table "| $condition | [join [deck_condition $condition] { | }] | $run |"
}

# calls

set total 0
set call_table {}
lappend call_table "| Bench | Command | Netlist | Run time (min) |"
lappend call_table "|---|---|---|---|"
dict for {bench call} $calls {
    set netlist [dict get $call netlist]
    if {$netlist in {configured extracted}} {
        set netlist "every block extracted"
    } elseif {$netlist eq ""} {
        set netlist "not stated"
    }
    incr total [dict get $call seconds]
    lappend call_table "| $bench | `[dict get $call command]` | $netlist | [format %.1f [expr {[dict get $call seconds] / 60.0}]] |"
}

proc items {list empty} {
    if {[llength $list] == 0} {
        return [list $empty]
    }
    return [lmap item $list {string cat "- " $item}]
}

set lines {}
lappend lines "# Ronquad at the crossed conditions"
lappend lines ""
lappend lines "This file is generated. \`make crossings\` (crossings/run.tcl) wrote it on $when from commit $commit, in [format %.1f [expr {$total / 60.0}]] min with $jobs ngspice processes at once."
lappend lines ""
lappend lines "The crossed conditions are the combinations of process, supply, temperature and resistor corner that the specification allows and that the CI corners of signoff/ronquad.toml do not cover. Each bench of signoff/ronquad.toml was run at the five of them in one \`signoff sim\` call of crossings/crossings.toml with the corner list, conv_gain at the default LO of 2.4 GHz alone and offset with 30 fixed-seed samples. crossings/saturation.sp was run at all eight conditions in one call. The calls and signoff's logs are in build/crossings/."
lappend lines ""
lappend lines "## Conditions"
lappend lines ""
lappend lines {*}$condition_table
lappend lines ""
lappend lines "Each condition is read from the deck that signoff sim wrote for its saturation run. benches/startup.sp and crossings/saturation.sp give no figure unless the reference current lies within 0.5 and 1.5 times its design current. At the CI corners the decks take it from their own table, and at a crossing from the parameter iref_design_ua of crossings/crossings.toml."
lappend lines ""
lappend lines "## Bench figures"
lappend lines ""
lappend lines {*}$bench_table
lappend lines ""
lappend lines "Each figure is the row's value at that condition from the spec/values.csv that signoff sim left, and the last column is the verdict that signoff sim printed for the row over the five conditions, against the limits of signoff/ronquad.toml and the locked limits that it includes, or for the quadrature mode's iq bench against signoff/ronquad_iq.toml and its own limits (crossings/crossings_iq.toml). signoff sim judges every row at every condition it is given, so the rows that the limits state at one corner (conv_gain_typ and power at tt, pd_current at ff_hot) are judged here too and are reported for information. The offset row is the sigma of 30 fixed-seed samples. nf_dsb and iq_irr_stretch are stretch rows. signoff sim leaves no values for a row where any of its runs failed, so such a row reads no figure at every condition and its runs are listed under Findings."
lappend lines ""
lappend lines "## Saturation margins and node voltages"
lappend lines ""
lappend lines {*}$saturation_table
lappend lines ""
lappend lines "Margins are |Vds| - |Vdsat| from the operating point of the reference, bias, core and CMFB with the LO frozen in one state, as benches/offset.sp builds them. A collapsed operating point (reference current outside 0.5 to 1.5 times its design value, or IF common mode outside 0.4 to 0.8 vdd) gives no figure."
if {$smallest ne ""} {
    lassign $smallest value label condition
    lappend lines ""
    lappend lines "The smallest margin is [format %.0f [expr {1e3 * $value}]] mV, $label at $condition."
}
lappend lines ""
lappend lines "## Findings"
lappend lines ""
lappend lines "Rows that signoff sim judged missed over the crossings:"
lappend lines ""
lappend lines {*}[items $missed "None."]
lappend lines ""
lappend lines "Rows that the limits state at one corner alone, missed at a crossing, for information:"
lappend lines ""
lappend lines {*}[items $missed_elsewhere "None."]
lappend lines ""
lappend lines "Rows that signoff sim did not measure:"
lappend lines ""
lappend lines {*}[items $unmeasured "None."]
lappend lines ""
lappend lines "Current sources with a negative margin:"
lappend lines ""
lappend lines {*}[items $negative "None."]
lappend lines ""
lappend lines "Calls and runs that failed or gave no figure:"
lappend lines ""
lappend lines {*}[items $failures "None."]
lappend lines ""
lappend lines "## Runs"
lappend lines ""
lappend lines {*}$call_table
lappend lines ""
lappend lines "Every figure above is simulated. The saturation deck runs with --schematic, because it reads Vdsat from device probes (@m...\[vdsat\]) that need the schematic's instance names, which extraction renames. Every bench call simulates what the configuration gives, which signoff sim reports as above."

set channel [open $report w]
puts $channel [join $lines \n]
close $channel

puts "wrote $report: [llength $missed] rows missed, [llength $missed_elsewhere] missed outside their stated corner, [llength $unmeasured] not measured, [llength $negative] negative margins, [llength $failures] calls or runs without a figure"
exit [expr {[llength $failures] > 0 || [llength $unmeasured] > 0}]
