#!/usr/bin/env tclsh
# writes doc/plots/gain_frequency.png, gain_lo_amplitude.png, iip3.png,
# wakeup_ss_cold.png, irr_frequency.png, BLOCK_layout.png for each drawn block and
# macro_layout.png with gnuplot, from the records in records/ and the GDS
# files of make layout; the gnuplot scripts are left in build/plots/
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source records/record.tcl
source records/printed.tcl

set plots doc/plots
set work build/plots
set lyp [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech klayout tech sky130A.lyp]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

file mkdir $plots $work

set terminal {set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced}

# a record's rows as lists of the named columns, and its header; a row whose
# status is not ok, or whose fields are not numbers, is counted and left out
proc columns {name wanted} {
    lassign [record::read records/$name] header columns rows
    set indices {}
    foreach column [concat $wanted status] {
        set index [lsearch -exact $columns $column]
        if {$index < 0} {
            error "records/$name has no column $column"
        }
        lappend indices $index
    }
    set kept {}
    set left 0
    foreach row $rows {
        set values [lmap index $indices {lindex $row $index}]
        if {[lindex $values end] ne "ok"} {
            incr left
            continue
        }
        set values [lrange $values 0 end-1]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "records/$name: not a number in an ok row: $row"
            }
        }
        lappend kept $values
    }
    if {[llength $kept] == 0} {
        error "records/$name holds no point that ran"
    }
    return [list $header $kept $left]
}

# the first number of a header line such as "result IIP3: -1.23 dBm, ..."
proc header_number {header key} {
    if {![dict exists $header $key] || ![regexp {^(-?[0-9.]+(?:e[-+]?[0-9]+)?)} [lindex [dict get $header $key] 0] -> value]} {
        error "no $key in the record's header"
    }
    return $value
}

# the small note under each plot
proc note {name header left} {
    set corner [lindex [dict get $header corner] 0 0]
    set figures [lindex [dict get $header figures] 0]
    set text "doc/plots.tcl from records/$name ($corner, $figures, commit [string trimright [lindex [dict get $header commit] 0 0] ,])"
    if {$left > 0} {
        append text ", $left failed points not drawn"
    }
    return "set label 1 \"$text\" at screen 0.01, screen 0.025 font \",8\" textcolor rgb \"#555555\""
}

proc data_block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc gnuplot {name script} {
    global work plots terminal
    set path $work/$name.gp
    set channel [open $path w]
    puts $channel $terminal
    puts $channel "set output \"$plots/$name.png\""
    puts $channel $script
    close $channel
    exec gnuplot $path 2>@1
    if {![file exists $plots/$name.png] || [file size $plots/$name.png] == 0} {
        error "gnuplot wrote no $plots/$name.png"
    }
}

set common {
set bmargin 4.5
set grid lc rgb "#dddddd"
set key top right box opaque
}

# conversion gain and power against RF frequency

proc gain_frequency {} {
    global common
    lassign [columns gain_frequency.csv {f_rf_ghz gain_db power_mw}] header rows left
    gnuplot gain_frequency [join [list $common [note gain_frequency.csv $header $left] [data_block data $rows] {
set xlabel "RF frequency (GHz), f_IF = 10 MHz"
set ylabel "Conversion gain (dB)"
set y2label "Supply power (mW)"
set ytics nomirror
set y2tics
set xrange [2.28:2.53]
set yrange [10:14]
set y2range [0:8]
plot $data using 1:2 with linespoints pt 7 lw 2 lc rgb "#1f5fa8" title "conversion gain", \
     $data using 1:3 axes x1y2 with linespoints pt 5 lw 1 dt 2 lc rgb "#b04020" title "supply power"
}] \n]
}

# quadrature mode, image rejection and path gains against RF frequency

proc irr_frequency {} {
    global common
    lassign [columns irr_frequency.csv {f_rf_ghz irr_db gain_i_db gain_q_db}] header rows left
    gnuplot irr_frequency [join [list $common [note irr_frequency.csv $header $left] [data_block data $rows] {
set xlabel "RF frequency (GHz), f_RF = f_LO + 10 MHz"
set ylabel "Image rejection (dB)"
set y2label "Path gain (dB)"
set ytics nomirror
set y2tics
set xrange [2.28:2.53]
set yrange [20:60]
set y2range [0:16]
plot $data using 1:2 with linespoints pt 7 lw 2 lc rgb "#1f5fa8" title "image rejection", \
     $data using 1:3 axes x1y2 with linespoints pt 5 lw 1 dt 2 lc rgb "#b04020" title "I path gain", \
     $data using 1:4 axes x1y2 with linespoints pt 4 lw 1 dt 3 lc rgb "#2a8a3a" title "Q path gain"
}] \n]
}

# conversion gain and power against LO amplitude

proc gain_lo_amplitude {} {
    global common
    lassign [columns gain_lo_amplitude.csv {lo_vpp_diff gain_db power_mw}] header rows left
    gnuplot gain_lo_amplitude [join [list $common [note gain_lo_amplitude.csv $header $left] [data_block data $rows] {
set xlabel "LO amplitude at the sources (V peak-to-peak differential)"
set ylabel "Conversion gain (dB)"
set y2label "Supply power (mW)"
set ytics nomirror
set y2tics
set xrange [0.3:1.3]
set key bottom right
set y2range [0:8]
plot $data using 1:2 with linespoints pt 7 lw 2 lc rgb "#1f5fa8" title "conversion gain", \
     $data using 1:3 axes x1y2 with linespoints pt 5 lw 1 dt 2 lc rgb "#b04020" title "supply power"
}] \n]
}

# two-tone fundamental and IM3 with the 1:1 and 3:1 lines to the intercept

proc iip3 {} {
    global common
    lassign [columns two_tone.csv {input_dbm fund_dbm im3_dbm}] header rows left
    set iip3 [header_number $header "result IIP3"]
    set oip3 [header_number $header "result OIP3"]
    set low [lindex [lsort -real [lmap row $rows {lindex $row 0}]] 0]
    gnuplot iip3 [join [list $common [note two_tone.csv $header $left] [data_block data $rows] \
        "iip3 = $iip3" "oip3 = $oip3" "low = $low" {
set xlabel "RF input level, each tone (dBm into 100 ohm differential)"
set ylabel "IF output, each tone (dBm, 100 ohm equivalent)"
set key top left
set xrange [low - 2 : iip3 + 12]
set yrange [*:oip3 + 10]
set arrow 1 from iip3, graph 0 to iip3, oip3 nohead dt 3 lc rgb "#555555"
set label 2 sprintf("IIP3 %.1f dBm", iip3) at iip3, oip3 left offset 1, 0
set object 1 circle at iip3, oip3 size char 0.4 fc rgb "#555555" fs solid
plot $data using 1:2 with points pt 7 lc rgb "#1f5fa8" title "fundamental", \
     $data using 1:3 with points pt 5 lc rgb "#b04020" title "IM3", \
     [u=low:iip3] oip3 + (u - iip3) with lines dt 2 lc rgb "#1f5fa8" title "1:1", \
     [u=low:iip3] oip3 + 3 * (u - iip3) with lines dt 2 lc rgb "#b04020" title "3:1"
}] \n]
}

# wake-up at ss_cold with pd

proc wakeup_ss_cold {} {
    global common
    lassign [columns wakeup_ss_cold.csv {time_ns if_mv pd_v}] header rows left
    set final [header_number $header "result final IF amplitude"]
    set release [header_number $header "result release"]
    set wake [header_number $header "result wake-up"]
    gnuplot wakeup_ss_cold [join [list $common [note wakeup_ss_cold.csv $header $left] [data_block data $rows] \
        "final = $final" "release = $release" "wake = $wake" {
set xlabel "Time (ns)"
set ylabel "IF amplitude over one IF cycle (mV)"
set y2label "pd (V)"
set ytics nomirror
set y2tics 0, 0.5, 2
set y2range [-0.1:4]
set yrange [0:final * 1.35]
set xrange [0:1000]
set key top right
set arrow 1 from release + wake, graph 0 to release + wake, graph 1 nohead dt 3 lc rgb "#555555"
set label 2 sprintf("%.0f ns after release", wake) at release + wake, graph 0.06 left offset 0.5, 0
plot $data using 1:2 with lines lw 2 lc rgb "#1f5fa8" title "IF amplitude", \
     final with lines dt 2 lc rgb "#555555" title "final", \
     final * 10**(-1/20.0) with lines dt 3 lc rgb "#555555" title "1 dB below final", \
     $data using 1:3 axes x1y2 with lines lw 1 lc rgb "#b04020" title "pd"
}] \n]
}

# a drawn block, rendered by klayout and framed in um

proc block_layout {block} {
    global common lyp python work
    set cell [expr {$block eq "macro" ? "ronquad" : "ronquad_$block"}]
    set gds build/layout/$cell.gds
    foreach path [list $gds $lyp] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set box [exec $python doc/layout_image.py $gds $lyp $work/${block}_raw.png 520 2>@1]
    if {[llength $box] != 6} {
        error "doc/layout_image.py printed \"$box\" for the box"
    }
    lassign $box x0 y0 x1 y1 width height
    set step [expr {($x1 - $x0) / $width}]
    set size [format "%.1f by %.1f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    set commit [lindex [split [printed::commit] ,] 0]
    gnuplot ${block}_layout [join [list $common \
        "set label 1 \"doc/plots.tcl from $gds ($cell as drawn, $size, commit $commit)\" at screen 0.01, screen 0.025 font \",8\" textcolor rgb \"#555555\"" \
        "set xrange \[$x0:$x1\]" "set yrange \[$y0:$y1\]" {
set size ratio -1
set grid front
set xlabel "x (um)"
set ylabel "y (um)"
set tics out
unset key} \
        "plot \"$work/${block}_raw.png\" binary filetype=png dx=$step dy=$step origin=($x0, $y0) with rgbimage notitle"] \n]
}

# every plot, or those named on the command line
set names {gain_frequency gain_lo_amplitude iip3 wakeup_ss_cold irr_frequency
    core_layout ref_layout bias_layout cmfb_layout rfin_layout loin_layout macro_layout}
if {$argc > 0} {
    foreach name $argv {
        if {$name ni $names} {
            puts stderr "no plot named $name"
            exit 1
        }
    }
    set names $argv
}

set failed 0
foreach name $names {
    if {[regexp {^(.*)_layout$} $name -> block]} {
        set command [list block_layout $block]
    } else {
        set command $name
    }
    if {[catch $command message]} {
        puts stderr "$plots/$name.png not written: $message"
        incr failed
        continue
    }
    puts [format "wrote %s/%s.png, %d bytes" $plots $name [file size $plots/$name.png]]
}
exit [expr {$failed > 0}]
