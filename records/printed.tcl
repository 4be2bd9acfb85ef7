package require Tcl 8.6

namespace eval printed {}

# one signoff sim call, echoed and logged
# Exit 1 is a row missed or not measured, not a failed call, so the caller
# reads the code.
proc printed::sim {command log} {
    file mkdir [file dirname $log]
    set file [open $log w]
    puts $file [join $command]
    puts "[join $command]"
    set text ""
    set start [clock seconds]
    if {[catch {open |[concat $command {2>@1}] r} channel]} {
        puts $file "could not start: $channel"
        close $file
        return [list "could not start" $channel 0]
    }
    while {[gets $channel line] >= 0} {
        puts $line
        puts $file $line
        flush $file
        append text $line \n
    }
    set code 0
    if {[catch {close $channel} message details]} {
        set error [dict get $details -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } else {
            set code "$message"
        }
    }
    set seconds [expr {[clock seconds] - $start}]
    puts $file "exit $code after $seconds s"
    close $file
    return [list $code $text $seconds]
}

# runs of one bench by where they ran, with their figures or the reason
# that they have none
proc printed::runs {text bench} {
    if {![regexp -line {^Not a sign-off\. } $text]} {
        error "signoff sim did not finish: no \"Not a sign-off.\" line"
    }
    set runs {}
    foreach line [split $text \n] {
        if {![string match "$bench *" $line]} {
            continue
        }
        if {![regexp "^[string map {. \\.} $bench] (\[^:\]+): (.*)\$" $line -> where rest]} {
            error "cannot read the line: $line"
        }
        set words [split $where]
        # a mismatch summary, not a run
        if {[lindex $words end] eq "mismatch"} {
            continue
        }
        if {[dict exists $runs $where]} {
            error "two lines for $bench $where"
        }
        set settings {}
        foreach word [lrange $words 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> name value] || ![string is double -strict $value]} {
                error "cannot read the setting $word in: $line"
            }
            dict set settings $name $value
        }
        set run [dict create corner [lindex $words 0] settings $settings figures {} reason ""]
        if {[regexp {^\w+=} $rest]} {
            dict set run figures [figures $rest $line]
        } elseif {[string trim $rest] eq ""} {
            error "neither figures nor a reason in: $line"
        } else {
            dict set run reason [string trim $rest]
        }
        dict set runs $where $run
    }
    return $runs
}

proc printed::figures {list line} {
    set result {}
    foreach item [split $list ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] || ![string is double -strict $value]} {
            error "a figure that is not a number in: $line"
        }
        dict set result $name $value
    }
    return $result
}

# the run at a corner with these settings, or ""
proc printed::find {runs corner {settings {}}} {
    dict for {where run} $runs {
        if {[dict get $run corner] ne $corner} {
            continue
        }
        set given [dict get $run settings]
        if {[lsort [dict keys $given]] ne [lsort [dict keys $settings]]} {
            continue
        }
        set same 1
        dict for {name value} $settings {
            set printed [dict get $given $name]
            if {abs($printed - $value) > 1e-6 * max(abs($value), 1e-12)} {
                set same 0
            }
        }
        if {$same} {
            return $run
        }
    }
    return ""
}

# {value reason} of one figure of a run
proc printed::value {run name} {
    if {$run eq ""} {
        return [list "" "failed (signoff sim printed no line for this run)"]
    }
    if {[dict get $run reason] ne ""} {
        return [list "" "failed ([dict get $run reason])"]
    }
    if {![dict exists $run figures $name]} {
        return [list "" "failed (no $name printed)"]
    }
    return [list [dict get $run figures $name] ""]
}

# signoff's verdict on each row
proc printed::rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row (\w+), ([a-z ]+): (.+)$} $line -> name status rest]} {
            error "cannot read the row line: $line"
        }
        dict set rows $name [dict create status $status text $rest]
    }
    return $rows
}

# what the runs simulated, in signoff's words
proc printed::netlist {text} {
    if {[regexp -line {^Not a sign-off\. (\w+) netlists;} $text -> kind]} {
        return [string tolower $kind]
    }
    if {[regexp -line {^Not a sign-off\. Schematic of ([^;]+);} $text -> blocks]} {
        return "schematic of $blocks"
    }
    error "signoff sim does not say what it simulated"
}

# short commit, and a note where tracked files differ from it
proc printed::commit {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "unknown"
    }
    # the records and the report that a run rewrites do not count, so the
    # later parts of make records name the same commit as the first
    if {[catch {exec git diff --quiet HEAD -- . {:(exclude)records/*.csv} {:(exclude)records/README.md} {:(exclude)crossings/report.md}}]} {
        append commit ", with uncommitted changes to tracked files"
    }
    return $commit
}
