#!/usr/bin/env tclsh
# writes doc/characteristics.rst, and the README's results table on stdout,
# from the report.json, spec/table.md and spec/values.csv of each signoff run
# in a project folder
package require Tcl 8.6
package require csv
package require json

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: characteristics.tcl PROJECT_FOLDER \"RUN\""
}
lassign $argv project run
set project [file normalize $project]
set root [file normalize [file join [file dirname [info script]] ..]]

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# signoff's verdicts from report.json
# Binding rows are items of the spec check and stretch rows are its notes.
proc read_verdicts {path} {
    if {[catch {json::json2dict [read_file $path]} report]} {
        fail "$path: $report"
    }
    if {![dict exists $report checks spec items] || ![dict exists $report checks spec notes]} {
        fail "$path holds no spec check"
    }
    set binding {}
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq "corners"} {
            continue
        }
        set verdict [dict get $item status]
        if {[dict exists {pass met fail missed} $verdict]} {
            set verdict [dict get {pass met fail missed} $verdict]
        }
        lappend binding [dict create name [dict get $item name] verdict $verdict text [dict get $item text]]
    }
    set stretch {}
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\w+), ([a-z ]+): (.*)$} $note -> name status text]} {
            lappend stretch [dict create name $name verdict "$status, stretch" text $text]
        }
    }
    return [list $binding $stretch]
}

# rows of spec/table.md, in the configuration's order
proc read_table {path} {
    set rows {}
    foreach line [split [read_file $path] \n] {
        if {![string match "| *" $line] || [string match "| Row |*" $line] || [string match "|---*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail "$path: cannot read line: $line"
        }
        lappend rows [dict create about [lindex $cells 0] limit [lindex $cells 1] unit [lindex $cells 3] status [lindex $cells 7]]
    }
    if {[llength $rows] == 0} {
        fail "$path holds no row"
    }
    return $rows
}

# rows of one run with their verdicts
# report.json has no row text and table.md no row names, so the two are
# paired in order and a pair whose limit or unit differs stops the script.
proc read_rows {folder} {
    lassign [read_verdicts [file join $folder report.json]] binding stretch
    set rows {}
    foreach row [read_table [file join $folder spec table.md]] {
        if {[string match "*(stretch)" [dict get $row status]]} {
            set stretch [lassign $stretch verdict]
        } else {
            set binding [lassign $binding verdict]
        }
        if {$verdict eq ""} {
            fail "$folder: report.json has fewer rows than spec/table.md"
        }
        if {[regexp {^\S+ (\S+) \(((?:at least|at most) [^)]+)\)} [dict get $verdict text] -> unit limit]
                && ($unit ne [dict get $row unit] || $limit ne [dict get $row limit])} {
            fail "$folder: row [dict get $verdict name] ($limit $unit) does not pair with \"[dict get $row about]\""
        }
        lappend rows [dict merge $row $verdict]
    }
    if {[llength $binding] > 0 || [llength $stretch] > 0} {
        fail "$folder: report.json has more rows than spec/table.md"
    }
    return $rows
}

# values of one run: row -> list of {where value}
proc read_values {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header $header"
    }
    set values {}
    while {[gets $channel line] >= 0} {
        if {$line eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "$path: cannot read line: $line"
        }
        dict lappend values [lindex $fields 0] [list [lindex $fields 1] [lindex $fields 2]]
    }
    close $channel
    return $values
}

proc figure {value} {
    if {$value eq ""} {
        return ""
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.0f $value]
    } elseif {$magnitude >= 1} {
        return [format %.2f $value]
    }
    return [format %.3f $value]
}

proc source_of {row name} {
    switch -- [dict get $row name] {
        iip3 { return "model" }
        model_gain { return "model against extracted blocks" }
    }
    switch -- $name {
        ronquad_macro { return "extracted macro" }
        ronquad_iq { return "extracted blocks, LO cells as schematics" }
    }
    return "extracted blocks"
}

set configurations {ronquad ronquad_core ronquad_ref ronquad_bias ronquad_cmfb ronquad_rfin ronquad_loin ronquad_macro ronquad_iq}
cd $root

set table {}
foreach name $configurations {
    set folder [file join $project build signoff $name]
    set values [read_values [file join $folder spec values.csv]]
    foreach row [read_rows $folder] {
        set key [dict get $row name]
        if {![dict exists $values $key]} {
            lappend table [list $row {} {} {} {} $name]
            continue
        }
        set numbers {}
        set typical ""
        set wheres {}
        foreach pair [dict get $values $key] {
            lassign $pair where value
            lappend numbers $value
            lappend wheres [lindex [split $where " ,"] 0]
            # a mismatch sample is no typical figure
            if {$typical eq "" && [string match tt* $where] && ![regexp {sample [0-9]+$} $where]} {
                set typical $value
            }
        }
        set numbers [lsort -real $numbers]
        lappend table [list $row [lindex $numbers 0] $typical [lindex $numbers end] [lsort -unique $wheres] $name]
    }
}

# restructured text for the datasheet
set lines {}
lappend lines ".. generated by doc/characteristics.tcl from the signoff runs of $run; do not edit"
lappend lines ""
lappend lines ".. list-table::"
lappend lines "   :header-rows: 1"
lappend lines "   :widths: 34 12 8 8 8 6 14 10"
lappend lines ""
foreach heading {Parameter Limit Min Typ Max Unit Source Corners} {
    lappend lines [expr {$heading eq "Parameter" ? "   * - $heading" : "     - $heading"}]
}
foreach entry $table {
    lassign $entry row least typical most wheres name
    set about [dict get $row about]
    if {[string match "*stretch" [dict get $row verdict]]} {
        append about " (stretch)"
    }
    lappend lines "   * - $about"
    lappend lines "     - [dict get $row limit]"
    lappend lines "     - [figure $least]"
    lappend lines "     - [figure $typical]"
    lappend lines "     - [figure $most]"
    lappend lines "     - [dict get $row unit]"
    lappend lines "     - [source_of $row $name]"
    lappend lines "     - [join $wheres {, }]"
}
set channel [open [file join $root doc characteristics.rst] w]
puts $channel [join $lines \n]
close $channel

# markdown for the README
puts "| Configuration | Row | Limit | Min | Typ | Max | Unit | Source | Status |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach entry $table {
    lassign $entry row least typical most wheres name
    puts "| $name | [dict get $row name] | [dict get $row limit] | [figure $least] | [figure $typical] | [figure $most] | [dict get $row unit] | [source_of $row $name] | [dict get $row verdict] |"
}
