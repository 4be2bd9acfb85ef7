#!/usr/bin/env tclsh
# usage: gain_match.tcl LIMIT_DB SCHEMATIC_LOG EXTRACTED_LOG
# each log is the output of signoff sim on the conv_gain bench at one corner

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# the one gain_db that the log holds for conv_gain
proc gain {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set gains [regexp -all -inline -line {^conv_gain [^:]*: (?:.*, )?gain_db=([^,\s]*)} $text]
    if {[llength $gains] != 2} {
        fail "$path holds [expr {[llength $gains] / 2}] conv_gain figures, not one"
    }

    # nan and inf pass string is double
    set value [lindex $gains 1]
    if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value] || ![string is double -strict $value]} {
        fail "$path gives gain_db as '$value'"
    }
    return $value
}

if {[llength $argv] != 3 || ![string is double -strict [lindex $argv 0]]} {
    fail "usage: gain_match.tcl LIMIT_DB SCHEMATIC_LOG EXTRACTED_LOG"
}
lassign $argv limit schematic_log extracted_log
set schematic [gain $schematic_log]
set extracted [gain $extracted_log]
set difference [expr {$schematic - $extracted}]

puts [format "schematic_db = %.3f" $schematic]
puts [format "extracted_db = %.3f" $extracted]
puts [format "difference_db = %.3f" $difference]
if {abs($difference) > $limit} {
    fail [format "the gains differ by %.3f dB, over %g dB" $difference $limit]
}
