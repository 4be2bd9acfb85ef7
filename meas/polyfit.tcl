#!/usr/bin/env tclsh
# usage: polyfit.tcl ?-degree N? FILE
# FILE holds two columns, x and y; prints c0 to cN of the least-squares
# polynomial in x

namespace eval polyfit {}

proc polyfit::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set xs {}
    set ys {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            close $channel
            error "$path:$line_number: expected 2 columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                close $channel
                error "$path:$line_number: not a number: $field"
            }
        }
        lappend xs [lindex $fields 0]
        lappend ys [lindex $fields 1]
    }
    close $channel
    return [list $xs $ys]
}

# least squares by householder qr on x scaled to [-1, 1], which keeps the
# columns of a degree-9 fit well apart
proc polyfit::fit {xs ys {degree 5}} {
    if {![string is integer -strict $degree] || $degree < 0} {
        error "degree must be a whole number, not $degree"
    }
    set count [llength $xs]
    set columns [expr {$degree + 1}]
    if {[llength $ys] != $count} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    if {$count < $columns} {
        error "$count points are too few for degree $degree"
    }
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs($x))}]
    }
    if {$scale == 0.0} {
        error "every x is zero, so the system is singular"
    }

    # rows of the scaled vandermonde matrix, y appended as the last column
    set matrix {}
    foreach x $xs y $ys {
        set u [expr {$x / $scale}]
        set row {}
        set power 1.0
        for {set k 0} {$k < $columns} {incr k} {
            lappend row $power
            set power [expr {$power * $u}]
        }
        lappend row [expr {double($y)}]
        lappend matrix $row
    }

    set largest 0.0
    for {set k 0} {$k < $columns} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $count} {incr i} {
            set norm [expr {hypot($norm, [lindex $matrix $i $k])}]
        }
        set largest [expr {max($largest, $norm)}]
        if {$norm <= 1e-12 * $largest} {
            error "singular system at column $k: the x values cannot carry degree $degree"
        }
        set head [lindex $matrix $k $k]
        set alpha [expr {$head > 0 ? -$norm : $norm}]

        # reflector v = a_k - alpha e_k, applied to the remaining columns
        set v {}
        for {set i $k} {$i < $count} {incr i} {
            lappend v [lindex $matrix $i $k]
        }
        lset v 0 [expr {$head - $alpha}]
        set vv 0.0
        foreach value $v {
            set vv [expr {$vv + $value * $value}]
        }
        for {set j $k} {$j <= $columns} {incr j} {
            set dot 0.0
            set i $k
            foreach value $v {
                set dot [expr {$dot + $value * [lindex $matrix $i $j]}]
                incr i
            }
            set factor [expr {2.0 * $dot / $vv}]
            set i $k
            foreach value $v {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * $value}]
                incr i
            }
        }
    }

    # back substitution, then undo the scaling of x
    set scaled [lrepeat $columns 0.0]
    for {set k [expr {$columns - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $matrix $k $columns]
        for {set j [expr {$k + 1}]} {$j < $columns} {incr j} {
            set sum [expr {$sum - [lindex $matrix $k $j] * [lindex $scaled $j]}]
        }
        lset scaled $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    set coefficients {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend coefficients [expr {[lindex $scaled $k] / pow($scale, $k)}]
    }
    return $coefficients
}

proc polyfit::main {argv} {
    set degree 5
    set files {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {$word eq "-degree"} {
            if {[llength $argv] == 0} {
                error "-degree needs a value"
            }
            set argv [lassign $argv degree]
        } elseif {[string match -* $word]} {
            error "unknown option $word"
        } else {
            lappend files $word
        }
    }
    if {[llength $files] != 1} {
        error "usage: polyfit.tcl ?-degree N? FILE"
    }
    lassign [read_table [lindex $files 0]] xs ys
    set k 0
    foreach c [fit $xs $ys $degree] {
        puts [format "c%d = %.10g" $k $c]
        incr k
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {polyfit::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
