#!/usr/bin/env tclsh
# usage, from the project root: tclsh signoff/check.tcl CONFIG ...

set slots [exec nproc]
set folder build/check
file mkdir $folder

# job count and ngspice processes of each configuration
# signoff may run every corner of the model bench at once, and each of those
# runs two decks side by side, so a job of a configuration that holds the
# bench counts twice. The first configuration, the longest chain, takes up to
# half the cores, and every other one runs a single job. Its faults rerun
# one row at a time on one core for about eight minutes, while the cores
# that it holds stay idle, so a larger share only delays the others.
proc plan {config first} {
    global slots
    set channel [open $config r]
    set text [read $channel]
    close $channel
    set width [expr {[string match {*model/fit.tcl*} $text] ? 2 : 1}]
    set jobs [expr {$first ? max(1, $slots / 2 / $width) : 1}]
    list $jobs [expr {min($slots, $jobs * $width)}]
}

set waiting {}
set names {}
set failed {}
foreach config $argv {
    set name [file rootname [file tail $config]]
    lappend names $name
    if {[catch {plan $config [expr {[llength $names] == 1}]} counts]} {
        puts "$name could not start: $counts"
        lappend failed $name
        continue
    }
    lappend waiting $name $config {*}$counts
}

# the log is written here, so that the pipe to signoff stays open until it exits
proc finish {name channel log} {
    global free weight failed elapsed
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failed $name
    }
    close $log
    set elapsed($name) [expr {[clock seconds] - $elapsed($name)}]
    incr free $weight($name)
    puts "$name ended after $elapsed($name) s"
    set ::ended $name
}

set free $slots
set running 0
while {[llength $waiting] > 0 || $running > 0} {
    while {[llength $waiting] > 0 && [lindex $waiting 3] <= $free} {
        set waiting [lassign $waiting name config jobs processes]
        set weight($name) $processes
        set log [open [file join $folder $name.log] w]
        if {[catch {open |[list signoff run -j $jobs $config 2>@1] r} channel]} {
            puts $log "could not start: $channel"
            close $log
            puts "$name could not start: $channel"
            lappend failed $name
            continue
        }
        incr free -$processes
        incr running
        set elapsed($name) [clock seconds]
        puts "$name started: signoff run -j $jobs $config, $processes of $slots cores"
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $name $channel $log]
    }
    if {$running > 0} {
        vwait ended
        incr running -1
    }
}

# every log, then every verdict
foreach name $names {
    puts "\nsignoff run signoff/$name.toml"
    if {[file exists [file join $folder $name.log]]} {
        puts -nonewline [exec cat [file join $folder $name.log]]
    }
}
puts ""
foreach name $names {
    set verdict "no log"
    if {[file exists [file join $folder $name.log]]} {
        set verdict [lindex [split [string trim [exec cat [file join $folder $name.log]]] \n] end]
    }
    puts "$name: $verdict"
}
if {[llength $failed] > 0} {
    puts "failed: [join $failed]"
    exit 1
}
