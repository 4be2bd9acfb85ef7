#!/usr/bin/env tclsh
# conversion gain at tt against switch width, on the schematic

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# the loads and the cmfb hold the quad current at (vdd - 0.6 vdd) / R_L
# whatever the switch width, so only the density moves
set finger 3.0
set finger_counts {1 2 4 6 8 12}
set parallel 3
set cells {ronquad_ref ronquad_bias ronquad_rfin ronquad_loin ronquad_gm ronquad_quad ronquad_load ronquad_cmfb}
set build [file join build quad_density]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# drain and source strips of one device, the fold node on the inner ones
proc switch_line {name drain gate source count} {
    global finger
    set inner [expr {$count / 2}]
    set outer [expr {$count + 1 - $inner}]
    if {$count == 1} {
        set inner 1
        set outer 1
    }
    set area [expr {0.29 * $finger}]
    set perimeter [expr {2 * $finger + 0.58}]
    format "%s %s %s %s vss sky130_fd_pr__nfet_01v8 w=%g l=0.15 nf=%d ad=%g as=%g pd=%g ps=%g" \
        $name $drain $gate $source [expr {$count * $finger}] $count \
        [expr {$outer * $area}] [expr {$inner * $area}] \
        [expr {$outer * $perimeter}] [expr {$inner * $perimeter}]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# one configuration and cell folder a width
proc prepare {count} {
    global root build cells
    set folder [file join $build w$count]
    file delete -force $folder
    file mkdir $folder
    foreach cell $cells {
        file copy [file join cells $cell.spice] [file join $folder $cell.spice]
    }

    set quad [file join $folder ronquad_quad.spice]
    set lines {}
    set replaced 0
    foreach line [split [read_file $quad] \n] {
        if {[regexp {^(xsw[1-4]) (\S+) (\S+) (\S+) vss sky130_fd_pr__nfet_01v8 } $line -> name drain gate source]} {
            set line [switch_line $name $drain $gate $source $count]
            incr replaced
        }
        lappend lines $line
    }
    if {$replaced != 4} {
        fail "found $replaced of the 4 switches in cells/ronquad_quad.spice"
    }
    write_file $quad [join $lines \n]

    set list [join [lmap cell $cells {format {"%s"} $cell}] ", "]
    write_file [file join $folder quad_density.toml] [subst -nocommands {kind = "models"
kit = "sky130"

[models]
no_liberty = "a sweep of the switch width on the schematic, not a sign-off"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = [$list]
schematic = "$folder/{cell}.spice"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "conv_gain"
deck = "benches/conv_gain.sp"
post = "tclsh meas/fft.tcl \$(cat \$SIGNOFF_DIR/tones.txt) \$SIGNOFF_DIR/conv.txt"
minutes = 20
}]
    return $folder
}

proc start {count} {
    set folder [prepare $count]
    set command [list signoff sim [file join $folder quad_density.toml] conv_gain --corner tt --out [file join $folder run]]
    return [open "|$command 2>@1" r]
}

# the figures of one run, or a failure
proc finish {channel count} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        fail "the run at $count fingers failed: $message\n$output"
    }
    set figures {}
    foreach name {gain_db power_mw} {
        if {![regexp "(?:^|\[ ,\])$name=(\[-+0-9.eE\]+)" $output -> value]} {
            fail "the run at $count fingers printed no $name\n$output"
        }
        dict set figures $name $value
    }
    return $figures
}

file mkdir $build
set results {}
for {set index 0} {$index < [llength $finger_counts]} {incr index $parallel} {
    set batch [lrange $finger_counts $index [expr {$index + $parallel - 1}]]
    set running {}
    foreach count $batch {
        lappend running $count [start $count]
    }
    foreach {count channel} $running {
        dict set results $count [finish $channel $count]
    }
}

set current_ua 400.0
set table [list "switch width and density at balance, conversion gain and supply power at tt, schematic" \
    [format "%-10s %-14s %-10s %-10s" width_um density_ua_um gain_db power_mw]]
foreach count $finger_counts {
    set width [expr {$count * $finger}]
    lappend table [format "%-10g %-14.1f %-10.3f %-10.3f" $width [expr {$current_ua / 2 / $width}] \
        [dict get $results $count gain_db] [dict get $results $count power_mw]]
}
write_file [file join $build results.txt] "[join $table \n]\n"
puts [join $table \n]
