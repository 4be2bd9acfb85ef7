# toml reading, enough for the project's configurations

proc toml_value {text} {
    set text [string trim $text]
    switch -- [string index $text 0] {
        \" {
            return [string range $text 1 [string first \" $text 1]-1]
        }
        \[ {
            set items {}
            foreach item [regexp -all -inline {"[^"]*"|[^,\[\]\s]+} $text] {
                lappend items [string trim $item \"]
            }
            return $items
        }
        \{ {
            set pairs {}
            foreach pair [split [string trim $text "{} "] ,] {
                if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $pair -> key value]} {
                    dict set pairs $key [toml_value $value]
                }
            }
            return $pairs
        }
    }
    return $text
}

# every table of a configuration and its includes, in order
proc toml_read {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set tables {}
    set section ""
    set entry {}
    set includes {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            if {$section ne ""} {
                lappend tables $section $entry
            }
            set section $name
            set entry {}
            continue
        }
        if {![regexp {^([\w.]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$section eq "" && $key eq "include"} {
            lappend includes [toml_value $value]
        } elseif {$section ne ""} {
            dict set entry $key [toml_value $value]
        }
    }
    if {$section ne ""} {
        lappend tables $section $entry
    }

    set result {}
    foreach include $includes {
        lappend result {*}[toml_read $include]
    }
    return [concat $result $tables]
}
