namespace eval record {}

# header lines "# key: text" as a dict of lists, the first "# text" as its
# title, then the column names and the rows
proc record::read {path} {
    set header {}
    set rows {}
    set columns {}
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^# (\w[\w -]*): (.*)$} $line -> key text]} {
            dict lappend header $key $text
        } elseif {[regexp {^# (.*)$} $line -> text]} {
            dict set header title $text
        } elseif {$columns eq ""} {
            set columns [split $line ,]
        } else {
            lappend rows [split $line ,]
        }
    }
    close $channel
    return [list $header $columns $rows]
}
