package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# runs a measurement script; returns exit code and its figures as a dict
proc measure {script args} {
    global root
    set command [list [info nameofexecutable] [file join $root meas $script] {*}$args]
    set code [catch {exec {*}$command 2>@1} output options]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    }
    return [list $code $figures]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
