namespace eval jobs {
    variable queue {}
    variable command
    variable log
    variable label
    variable text
    variable exit
    variable started
    variable seconds
    variable running 0
    variable finished 0
    variable total 0
    variable most 3
    variable done
}

proc jobs::add {job command log label} {
    variable queue
    lappend queue $job
    set jobs::command($job) $command
    set jobs::log($job) $log
    set jobs::label($job) $label
}

# runs every queued command, at most this many at a time, and returns when all have ended
proc jobs::run {most} {
    variable queue
    set jobs::most $most
    set jobs::total [llength $queue]
    set jobs::finished 0
    set jobs::running 0
    launch
    if {$jobs::finished < $jobs::total} {
        vwait jobs::done
    }
}

proc jobs::launch {} {
    variable queue
    while {$jobs::running < $jobs::most && [llength $queue] > 0} {
        set queue [lassign $queue job]
        set jobs::text($job) ""
        set jobs::started($job) [clock seconds]
        if {[catch {open |[concat $jobs::command($job) {2>@1}] r} channel]} {
            set jobs::text($job) $channel
            set jobs::exit($job) "could not start"
            finish $job
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list jobs::collect $channel $job]
        incr jobs::running
    }
}

proc jobs::collect {channel job} {
    append jobs::text($job) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set jobs::exit($job) 0
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set jobs::exit($job) "exit [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set jobs::exit($job) "killed by [lindex $code 2]"
        } else {
            set jobs::exit($job) $message
        }
    }
    incr jobs::running -1
    finish $job
    launch
}

proc jobs::finish {job} {
    set jobs::seconds($job) [expr {[clock seconds] - $jobs::started($job)}]
    set channel [open $jobs::log($job) w]
    puts $channel [join $jobs::command($job)]
    puts $channel $jobs::text($job)
    puts $channel "status: $jobs::exit($job), $jobs::seconds($job) s"
    close $channel
    incr jobs::finished
    puts [format "%2d/%d %s %s, %d s" $jobs::finished $jobs::total $jobs::label($job) \
        [expr {[ran $job] ? "done" : $jobs::exit($job)}] $jobs::seconds($job)]
    if {$jobs::finished == $jobs::total} {
        set jobs::done 1
    }
}

# signoff sim exits 1 where it judges a row missed, which is a result and not a failed run
proc jobs::ran {job} {
    if {$jobs::exit($job) eq "0"} {
        return 1
    }
    return [expr {$jobs::exit($job) eq "exit 1" && [regexp -line {^row [^,]+, missed } $jobs::text($job)]}]
}

# figures as printed, the line "BENCH CONDITION[ AT]: name=value, ..."
proc jobs::figures {text bench condition} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp "^${bench} ${condition}(?: \[^:\]*)?: (.*)\$" $line -> list]} {
            continue
        }
        foreach pair [split $list ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] && [string is double -strict $value]} {
                dict set result $name $value
            }
        }
    }
    return $result
}

# what a run simulated, from the line in which signoff sim names the blocks that
# it simulated as schematics, "Not a sign-off. Schematic of A, B and 3 more;",
# or says that every block was simulated as configured, here all extracted
proc jobs::netlist {text} {
    if {[regexp {Not a sign-off\. Configured netlists;} $text]} {
        return "extracted blocks"
    }
    if {![regexp {Not a sign-off\. Schematic of ([^;]*);} $text -> blocks]} {
        return unknown
    }
    if {[regexp {and [0-9]+ more} $blocks]} {
        return "schematic core"
    }
    foreach block {ronquad_core ronquad_gm ronquad_quad ronquad_load} {
        if {[string first $block $blocks] >= 0} {
            return "schematic core"
        }
    }
    return "extracted core"
}

# short commit and a note when tracked files differ from it
proc jobs::commit {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        set commit unknown
    }
    set tree ""
    if {[catch {exec git diff --quiet HEAD}]} {
        set tree ", with uncommitted changes to tracked files"
    }
    return [list $commit $tree]
}
