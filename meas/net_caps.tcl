#!/usr/bin/env tclsh
# usage: net_caps.tcl NETLIST NET|NET:NET ...
# sums the capacitors of an extracted netlist on each net, or between the two
# nets of a pair, in fF

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# spice value with an optional scale letter
proc farads {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnua]?)$} $text -> number scale]
            && [string is double -strict $number]} {
        set factor 1.0
        if {$scale ne ""} {
            set factor [dict get $scales [string tolower $scale]]
        }
        return [expr {$number * $factor}]
    }
    return ""
}

if {[llength $argv] < 2} {
    fail "usage: net_caps.tcl NETLIST NET|NET:NET ..."
}
set items [lrange $argv 1 end]
set nets {}
set pairs {}
foreach item $items {
    if {[regexp {^([^:]+):([^:]+)$} $item -> first second] && $first ne $second} {
        lappend pairs $item
        lappend nets $first $second
    } elseif {[string first : $item] >= 0} {
        fail "not a pair of two nets: $item"
    } else {
        lappend nets $item
    }
}
set nets [lsort -unique $nets]
set path [lindex $argv 0]
if {![file readable $path]} {
    fail "cannot read $path"
}
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

foreach net $nets {
    set total($net) 0.0
    set ground($net) 0.0
    set count($net) 0
}
foreach pair $pairs {
    set between($pair) 0.0
}
set line_number 0
foreach line $lines {
    incr line_number
    if {![regexp -nocase {^c\S*\s} $line]} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 4} {
        fail "$path:$line_number: a capacitor needs two nodes and a value"
    }
    lassign $fields name first second value
    set capacitance [farads $value]
    if {$capacitance eq ""} {
        fail "$path:$line_number: not a capacitance: $value"
    }
    foreach net $nets {
        if {$first ne $net && $second ne $net} {
            continue
        }
        set total($net) [expr {$total($net) + 1e15 * $capacitance}]
        incr count($net)
        if {$first in {vss 0} || $second in {vss 0}} {
            set ground($net) [expr {$ground($net) + 1e15 * $capacitance}]
        }
    }
    foreach pair $pairs {
        if {[lsort [split $pair :]] eq [lsort [list $first $second]]} {
            set between($pair) [expr {$between($pair) + 1e15 * $capacitance}]
        }
    }
}

foreach net $nets {
    if {$count($net) == 0} {
        fail "no capacitor on $net in $path"
    }
}
foreach item $items {
    if {$item in $pairs} {
        lassign [split $item :] first second
        puts [format "%s_to_%s_ff = %.3f" $first $second $between($item)]
    } else {
        puts [format "%s_ff = %.3f" $item $total($item)]
        puts [format "%s_to_vss_ff = %.3f" $item $ground($item)]
    }
}
