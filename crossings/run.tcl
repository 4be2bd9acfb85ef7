#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source records/jobs.tcl
source records/toml.tcl

set config crossings/crossings.toml
set out build/crossings
set report crossings/report.md
set most 3

set corners {}
set crossings {}
set one_corner {}
set stretch {}
foreach {section entry} [toml_read $config] {
    if {$section eq "corner"} {
        dict set corners [dict get $entry name] $entry
    }
    if {$section eq "spec" && [dict exists $entry corners]} {
        dict set one_corner [dict get $entry name] [dict get $entry corners]
    }
    if {$section eq "spec" && [dict exists $entry stretch] && [dict get $entry stretch] eq "true"} {
        lappend stretch [dict get $entry name]
    }
}
foreach {section entry} [toml_read signoff/ronquad.toml] {
    if {$section eq "corner"} {
        dict set ci_corners [dict get $entry name] 1
    }
}
foreach name [dict keys $corners] {
    if {![dict exists $ci_corners $name]} {
        lappend crossings $name
    }
}
set conditions [concat [dict keys $ci_corners] $crossings]

# rows judged at the crossings, and the figures of the saturation deck

set rows {conv_gain conv_gain_typ power wakeup pd_current offset cmfb_stability ref_startup startup_branch nf_dsb}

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

# runs, the long ones first so that three slots stay busy

set jobs {}
foreach bench {wakeup conv_gain pd_current offset cmfb_loop startup noise} {
    foreach condition $crossings {
        lappend jobs [list $bench $condition]
    }
}
foreach condition $conditions {
    lappend jobs [list saturation $condition]
}

proc options {bench} {
    switch -- $bench {
        conv_gain {
            # without --at, the rows' 2.3 and 2.5 GHz variants would run as well
            return {--at flo=2.4e9}
        }
        offset {
            return {--samples 30}
        }
        saturation {
            return {--schematic}
        }
    }
    return {}
}

file delete -force $out/logs
file mkdir $out/logs

# -j 1 keeps each signoff sim at one simulation, so three of them run three at most
foreach job $jobs {
    lassign $job bench condition
    jobs::add $job [list signoff sim -j 1 $config $bench --corner $condition \
        --out $out/$bench.$condition {*}[options $bench]] \
        $out/logs/$bench.$condition.log [format "%-10s %-15s" $bench $condition]
}
jobs::run $most

proc failure {job} {
    if {![jobs::ran $job]} {
        return "failed ($jobs::exit($job))"
    }
    if {[string match "*collapsed operating point*" $jobs::text($job)]} {
        return "failed (collapsed operating point)"
    }
    return "failed (no figure)"
}

set failures {}
proc value {job name} {
    if {![info exists jobs::exit($job)]} {
        set jobs::exit($job) "not run"
        set jobs::text($job) ""
    }
    lassign $job bench condition
    set found [jobs::figures $jobs::text($job) $bench $condition]
    if {[jobs::ran $job] && [dict exists $found $name]} {
        return [dict get $found $name]
    }
    dict lappend ::failures $job $name
    return ""
}

proc number {value} {
    return [format %.4g $value]
}

# signoff sim's own verdict on a row, from its line
# "row NAME, met: VALUE UNIT (LIMIT) at CONDITION ...", where a row with an
# undrawn block in its bench says "met on the schematic"
proc verdict {condition name} {
    global jobs
    foreach job $jobs {
        if {[lindex $job 1] ne $condition || ![info exists jobs::text($job)]} {
            continue
        }
        foreach line [split $jobs::text($job) \n] {
            if {![string match "row $name, *" $line]} {
                continue
            }
            if {[regexp "^row $name, (met|missed)(?: on the \[^:\]+)?: (\\S+) (\\S+) \\((\[^)\]*)\\)" $line -> result value unit limit]} {
                return [list $result $value $unit $limit]
            }
            return [list failed $line]
        }
    }
    return [list failed "no row line"]
}

# bench table

set missed {}
set missed_elsewhere {}
set row_failures {}
set sources {}
set bench_table {}
lappend bench_table "| Row | [join $crossings { | }] |"
lappend bench_table "|---|[string repeat ---| [llength $crossings]]"
foreach name $rows {
    set cells {}
    foreach condition $crossings {
        set found [verdict $condition $name]
        if {[lindex $found 0] eq "failed"} {
            lappend cells "failed"
            lappend row_failures "$name at $condition: [lindex $found 1]"
            continue
        }
        lassign $found result value unit limit
        lappend cells "[number $value] $result"
        if {$result eq "missed"} {
            set entry "$name at $condition: [number $value] $unit ($limit)"
            if {$name in $stretch} {
                append entry ", a stretch row"
            }
            if {[dict exists $one_corner $name]} {
                lappend missed_elsewhere "$entry, a row stated at [join [dict get $one_corner $name] {, }]"
            } else {
                lappend missed $entry
            }
        }
    }
    lappend bench_table "| $name | [join $cells { | }] |"
}

# saturation table

set negative {}
set saturation_table {}
lappend saturation_table "| Device or node | [join $conditions { | }] |"
lappend saturation_table "|---|[string repeat ---| [llength $conditions]]"
foreach {name label} [concat $margins $nodes] {
    set cells {}
    foreach condition $conditions {
        set job [list saturation $condition]
        set value [value $job $name]
        if {$value eq ""} {
            lappend cells [failure $job]
            continue
        }
        if {[string match *_margin_v $name]} {
            lappend cells [format %.3f $value]
            if {$value < 0} {
                lappend negative "$label at $condition: [format %.3f $value] V"
            }
        } elseif {$name eq "iref_ua"} {
            lappend cells [format %.2f $value]
        } else {
            lappend cells [format %.3f $value]
        }
    }
    if {[string match *_margin_v $name]} {
        set label "$label, Vds - Vdsat (V)"
    }
    lappend saturation_table "| $label | [join $cells { | }] |"
}

# where the figures came from

foreach job $jobs {
    dict lappend sources [jobs::netlist $jobs::text($job)] [join $job .]
}
set source_lines {}
foreach kind [dict keys $sources] {
    set count [llength [dict get $sources $kind]]
    switch -- $kind {
        "extracted blocks" {
            lappend source_lines "$count runs simulated the extracted netlist of every block."
        }
        "extracted core" {
            lappend source_lines "$count runs simulated the core's extracted netlist, with the reference, bias, coupling networks and CMFB as schematics."
        }
        "schematic core" {
            lappend source_lines "$count runs simulated the core's schematic as well: [join [dict get $sources $kind] {, }]."
        }
        default {
            lappend source_lines "$count runs did not say what they simulated: [join [dict get $sources $kind] {, }]."
        }
    }
}

# conditions table

set condition_table {}
lappend condition_table "| Condition | Process | vdd (V) | Temperature (C) | Resistors and capacitors | Reference design current (uA) | Run |"
lappend condition_table "|---|---|---|---|---|---|---|"
foreach condition $conditions {
    set corner [dict get $corners $condition]
    set rescap typical
    if {[dict exists $corner res]} {
        set rescap [dict get $corner res]
    }
    if {[dict exists $corner params iref_design_ua]} {
        set design [dict get $corner params iref_design_ua]
        set run "every bench and saturation"
    } else {
        set design "table of benches/startup.sp"
        set run "saturation"
    }
    lappend condition_table "| $condition | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | $rescap | $design | $run |"
}

# report

lassign [jobs::commit] commit tree
set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

proc items {list empty} {
    if {[llength $list] == 0} {
        return [list $empty]
    }
    set lines {}
    foreach item $list {
        lappend lines "- $item"
    }
    return $lines
}

set lines {}
lappend lines "# Ronquad at the crossed conditions"
lappend lines ""
lappend lines "This file is generated. \`make crossings\` (crossings/run.tcl) wrote it on $when from commit $commit$tree."
lappend lines ""
lappend lines "The crossed conditions are the combinations of process, supply, temperature and resistor corner that the specification allows and that the CI corners of signoff/ronquad.toml do not cover. Every bench of signoff/ronquad.toml was run once at each of them with \`signoff sim -j 1 crossings/crossings.toml\`, conv_gain at the default LO of 2.4 GHz alone and offset with 30 fixed-seed samples. crossings/saturation.sp was run at all eight conditions. Logs are in build/crossings/logs/."
lappend lines ""
lappend lines "## Conditions"
lappend lines ""
lappend lines {*}$condition_table
lappend lines ""
lappend lines "benches/startup.sp and crossings/saturation.sp give no figure unless the reference current lies within 0.5 and 1.5 times its design current. At the CI corners the decks take it from their own table, and at a crossing from the parameter iref_design_ua of crossings/crossings.toml."
lappend lines ""
lappend lines "## Bench figures"
lappend lines ""
lappend lines {*}$bench_table
lappend lines ""
lappend lines "Each cell is the figure and the verdict that signoff sim printed for the row at that condition, against the limits of signoff/ronquad.toml and the locked limits that it includes. signoff sim judges every row at every condition it is given, so the rows that the limits state at one corner (conv_gain_typ and power at tt, pd_current at ff_hot) are judged here too and are reported for information. The offset row is the sigma of 30 fixed-seed samples. The noise row is a stretch row. A cell reads failed where no verdict was printed, and the run is listed under Findings."
lappend lines ""
lappend lines "## Saturation margins and node voltages"
lappend lines ""
lappend lines {*}$saturation_table
lappend lines ""
lappend lines "Margins are |Vds| - |Vdsat| from the operating point of the reference, bias, core and CMFB with the LO frozen in one state, as benches/offset.sp builds them. A collapsed operating point (reference current outside 0.5 to 1.5 times its design value, or IF common mode outside 0.4 to 0.8 vdd) gives no figure."
lappend lines ""
lappend lines "## Findings"
lappend lines ""
lappend lines "Rows missed at a crossing:"
lappend lines ""
lappend lines {*}[items $missed "None."]
lappend lines ""
lappend lines "Rows that the limits state at one corner alone, outside their limit at a crossing, for information:"
lappend lines ""
lappend lines {*}[items $missed_elsewhere "None."]
lappend lines ""
lappend lines "Current sources with a negative margin:"
lappend lines ""
lappend lines {*}[items $negative "None."]
lappend lines ""
lappend lines "Runs that failed or gave no figure:"
lappend lines ""
set failed_runs {}
dict for {job names} $failures {
    lassign $job bench condition
    lappend failed_runs "$bench at $condition, [failure $job], without [join [lsort -unique $names] {, }]"
}
lappend lines {*}[items [concat $failed_runs $row_failures] "None."]
lappend lines ""
lappend lines "## Sources"
lappend lines ""
lappend lines "Every figure above is simulated. crossings/saturation.sp always runs with --schematic, since its device probes need the schematic's instance names. The bench runs use whatever netlist signoff sim chooses for the configuration. [join $source_lines { }]"

set channel [open $report w]
puts $channel [join $lines \n]
close $channel

puts "wrote $report: [llength $missed] rows missed, [llength $missed_elsewhere] outside a one-corner limit, [llength $negative] negative margins, [expr {[dict size $failures] + [llength $row_failures]}] runs or rows without a figure"
exit [expr {[dict size $failures] > 0 || [llength $row_failures] > 0}]
