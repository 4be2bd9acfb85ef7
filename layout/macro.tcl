source layout/draw.tcl
snap internal

# The bias and the CMFB amplifier share a generated pfet name, and the two
# coupling networks a MIM unit name. Unique names on read keep each block's own.
gds unique yes
foreach block {core ref bias cmfb rfin loin} {
    gds read build/layout/ronquad_$block.gds
}
load ronquad -silent

# placement
# Each block is placed by the lower-left corner of its outline after the turn:
# h mirrors left to right, v top to bottom, 270 turns a quarter anticlockwise.
set outline {
    core {-2 0 81 59.72} ref {0 0 47.02 34.2} bias {0 0 43.34 34.44}
    cmfb {0 0 79.6 46.5} rfin {0 0 57.2 49.4} loin {0 0 57.6 25.6}
}

proc block {name orient left bottom} {
    global outline origin
    lassign [dict get $outline $name] x0 y0 x1 y1
    switch $orient {
        0   {set x [expr {$left - $x0}]; set y [expr {$bottom - $y0}]}
        h   {set x [expr {$left + $x1}]; set y [expr {$bottom - $y0}]}
        v   {set x [expr {$left - $x0}]; set y [expr {$bottom + $y1}]}
        270 {set x [expr {$left + $y1}]; set y [expr {$bottom - $x0}]}
    }
    dict set origin $name [list $orient $x $y]
    select clear
    getcell ronquad_$name $orient child 0 0 parent [um $x] [um $y]
    identify x$name
    select clear
}

# a point of a block, in the macro's um
proc at {name x y} {
    global origin
    lassign [dict get $origin $name] orient ox oy
    switch $orient {
        0   {list [expr {$ox + $x}] [expr {$oy + $y}]}
        h   {list [expr {$ox - $x}] [expr {$oy + $y}]}
        v   {list [expr {$ox + $x}] [expr {$oy - $y}]}
        270 {list [expr {$ox - $y}] [expr {$oy + $x}]}
    }
}

# the core's origin, and the axis of the gate lines just left of it
set cx 43.9
set cy 62.0
set axis [expr {$cx - 6.5}]

block core 0 [expr {$cx - 2}] $cy
block rfin h [expr {$axis - 28.6}] [expr {$cy - 53.4}]
block loin v [expr {$axis - 28.8}] [expr {$cy + 63.72}]
block bias 0 [expr {$cx + 81 - 43.34}] [expr {$cy - 38.44}]
set column [expr {$cx + 88.5}]
block cmfb 270 $column [expr {$cy + 11.115 - 64.0}]
block ref 0 $column [expr {$cy + 38.5}]

# cuts go in last, since paint laid over a contact can replace it
set cuts {}
proc cut {layer x0 y0 x1 y1} {
    lappend ::cuts $layer $x0 $y0 $x1 $y1
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias stacked at one point from metal n0 up to metal n1, pads given as half
# sizes
proc stack {x y n0 n1 {sizes {}}} {
    set pad [dict merge {1 {0.2 0.2} 2 {0.2 0.2} 3 {0.25 0.25} 4 {0.25 0.25} 5 {0.8 0.8}} $sizes]
    if {$n1 == 5} {dict set pad 4 {0.65 0.65}}
    set via {1 0.13 2 0.14 3 0.16 4 0.59}
    for {set n $n0} {$n <= $n1} {incr n} {
        lassign [dict get $pad $n] half_x half_y
        rect m$n [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    for {set n $n0} {$n < $n1} {incr n} {
        set half [dict get $via $n]
        lappend ::cuts via$n [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# rf and lo inputs, each pair a mirror image about the axis
lassign [at rfin 14.5 0] rf_p0
lassign [at rfin 44.7 0] rf_n0
rect m3 $rf_p0 0 [expr {$rf_p0 + 2.0}] [expr {$cy - 52.9}]
rect m3 $rf_n0 0 [expr {$rf_n0 + 2.0}] [expr {$cy - 52.9}]
lassign [at loin 12.5 0] lo_p0 lo_top
lassign [at loin 43.1 0] lo_n0
set top [expr {$lo_top + 8.6}]
rect m3 $lo_p0 [expr {$lo_top - 0.5}] [expr {$lo_p0 + 2.0}] $top
rect m3 $lo_n0 [expr {$lo_top - 0.5}] [expr {$lo_n0 + 2.0}] $top

# rf gate lines
# rfin is mirrored, so g_p comes up right of the axis and g_n left of it. Both
# close in to the pitch of the core's pins just below it, g_n turns first and
# crosses under g_p on metal2, and the two runs have equal length because the
# pitch across the axis equals the pitch between the pins.
set gate_y [expr {$cy - 4.0}]
set jog_y [expr {$cy + 20.0}]
foreach net {g_p g_n} side {1 -1} core_y {22.85 22.15} {
    set outer [expr {$axis + $side * 2.34}]
    set inner [expr {$axis + $side * 0.35}]
    set y [expr {$cy + $core_y}]
    rect m4 [expr {$outer - 0.4}] $gate_y [expr {$outer + 0.4}] [expr {$jog_y + 0.2}]
    rect m4 [expr {min($inner - 0.2, $outer - 0.4)}] [expr {$jog_y - 0.2}] \
        [expr {max($inner + 0.2, $outer + 0.4)}] [expr {$jog_y + 0.2}]
    rect m4 [expr {$inner - 0.2}] [expr {$jog_y - 0.2}] [expr {$inner + 0.2}] [expr {$y + 0.2}]
    stack $inner $y 2 4 {3 {0.2 0.3} 4 {0.2 0.2}}
    rect m2 [expr {$inner - 0.2}] [expr {$y - 0.2}] [expr {$cx + 0.3}] [expr {$y + 0.2}]
}

# lo gate lines, the same crossing from above at the pitch of lg_p and lg_n
set gate_y [expr {$cy + 63.72}]
set jog_y [expr {$cy + 35.9}]
foreach net {lg_p lg_n} side {-1 1} core_y {33.73 31.66} {
    set outer [expr {$axis + $side * 1.755}]
    set inner [expr {$axis + $side * 1.035}]
    set y [expr {$cy + $core_y}]
    rect m4 [expr {$outer - 0.295}] [expr {$jog_y - 0.2}] [expr {$outer + 0.295}] [expr {$gate_y + 0.1}]
    rect m4 [expr {min($inner - 0.4, $outer - 0.295)}] [expr {$jog_y - 0.2}] \
        [expr {max($inner + 0.4, $outer + 0.295)}] [expr {$jog_y + 0.2}]
    rect m4 [expr {$inner - 0.4}] [expr {$y - 0.4}] [expr {$inner + 0.4}] [expr {$jog_y + 0.2}]
    stack $inner $y 2 4
    rect m2 [expr {$inner - 0.2}] [expr {$y - 0.16}] [expr {$cx + 0.95}] [expr {$y + 0.16}]
}

# coupling network biases
# Each leaves its network between the gate lines on metal2 and crosses under one
# of them, so a dead stub crosses under the other.
foreach net {vcm_rf vcm_lo} end_y [list [expr {$cy - 4.0}] [expr {$cy + 63.72}]] \
        run_y [list [expr {$cy - 1.2}] [expr {$cy + 61.0}]] {
    rect m2 [expr {$axis - 0.4}] [expr {min($end_y, $run_y) - 0.16}] \
        [expr {$axis + 0.4}] [expr {max($end_y, $run_y) + 0.16}]
    rect m2 [expr {$axis - 3.5}] [expr {$run_y - 0.16}] [expr {$axis + 0.4}] [expr {$run_y + 0.16}]
}

# channel right of the core: metal3 tracks, metal2 across them
# The tracks that turn left toward the core come first. Those that end on the
# reference end lower the further right they lie, so their metal3 turns into it
# cross no other track.
set k 0
foreach net {vcm_rf vbp vcm_lo vbn_cm vbn pd_i en_i} {
    dict set track $net [expr {$cx + 82.0 + 0.8 * $k}]
    incr k
}
set feed [expr {$column - 0.8}]

proc via2 {x y} {
    square m2 $x $y 0.16
    lappend ::cuts via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a track from y0 to y1, with a via to metal2 at each height in vias
proc track {net y0 y1 vias} {
    set x [dict get $::track $net]
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
    foreach y $vias {
        via2 $x $y
    }
}

proc hop {x0 x1 y} {
    rect m2 [expr {min($x0, $x1) - 0.2}] [expr {$y - 0.16}] [expr {max($x0, $x1) + 0.2}] [expr {$y + 0.16}]
}

# bias pins across to their tracks
foreach {net local_y} {vbn 6.53 vcm_rf 10.6 pd_i 17.1 vbn_cm 17.7 vcm_lo 18.3 en_i 28.2 vbp 29.4} {
    lassign [at bias 42.84 $local_y] x y
    dict set bias_y $net $y
    hop [expr {$x + 0.2}] [dict get $track $net] $y
}

# vcm_rf and vcm_lo out to the coupling networks, vbp into the core
foreach {net y x} [list \
        vcm_rf [expr {$cy - 1.2}] $axis \
        vcm_lo [expr {$cy + 61.0}] $axis \
        vbp [expr {$cy + 12.43}] [expr {$cx + 80.9}]] {
    set y0 [dict get $bias_y $net]
    track $net $y0 $y [list $y0 $y]
    hop $x [dict get $track $net] $y
}

# vsink straight across from the CMFB amplifier
lassign [at cmfb 64.0 46.25] x y
rect m3 [expr {$feed - 0.2}] [expr {$y - 0.18}] [expr {$column + 0.5}] [expr {$y + 0.18}]
stack $feed $y 2 3
hop [expr {$cx + 80.9}] $feed $y

# CMFB amplifier pins along its top edge: metal2 across the channel, metal3
# along the edge, and metal2 down to each pin
set k 0
foreach {net local_y} {en_i 18.76 pd_i 18.16 vcm 6.4 vbn_cm 5.74} {
    set y [expr {$cy + 27.6 + 0.8 * $k}]
    dict set strip_y $net $y
    lassign [at cmfb 79.6 $local_y] x pin_y
    rect m2 [expr {$x - 0.16}] [expr {$pin_y - 0.5}] [expr {$x + 0.16}] [expr {$y + 0.25}]
    rect m3 [expr {$feed - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $feed $y
    via2 $x $y
    incr k
}

# reference pins: the tracks turn right into its own metal3 tracks, and cross
# to the CMFB amplifier on the way
foreach {net local_y} {vbn 19.2 pd_i 18.4 en_i 17.6} {
    lassign [at ref 0 $local_y] x y
    set y0 [dict get $bias_y $net]
    set vias [list $y0]
    if {[dict exists $strip_y $net]} {
        lappend vias [dict get $strip_y $net]
        hop [dict get $track $net] $feed [dict get $strip_y $net]
    }
    track $net $y0 $y $vias
    rect m3 [expr {[dict get $track $net] - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.6}] [expr {$y + 0.17}]
}
set y0 [dict get $bias_y vbn_cm]
set y [dict get $strip_y vbn_cm]
track vbn_cm $y0 $y [list $y0 $y]
hop [dict get $track vbn_cm] $feed $y

# vcm from the core, down across the if lines on metal3
set vcm_x [expr {$cx + 55.2}]
set y [dict get $strip_y vcm]
hop [expr {$cx + 50.75}] $vcm_x [expr {$cy + 37.16}]
rect m3 [expr {$vcm_x - 0.2}] [expr {$y - 0.2}] [expr {$vcm_x + 0.2}] [expr {$cy + 37.36}]
via2 $vcm_x $y
via2 $vcm_x [expr {$cy + 37.16}]
hop $vcm_x $feed $y

# if outputs to the right edge, spread apart once clear of vcm
set right [expr {$column + 47.02 + 8.6}]
set spread [expr {$cx + 57.0}]
foreach net {if_n if_p} core_y {35.35 36.35} edge_y {34.1 37.6} {
    set y0 [expr {$cy + $core_y}]
    set y1 [expr {$cy + $edge_y}]
    rect m2 [expr {$cx + 50.75}] [expr {$y0 - 0.25}] [expr {$spread + 0.25}] [expr {$y0 + 0.25}]
    rect m2 [expr {$spread - 0.25}] [expr {min($y0, $y1) - 0.25}] [expr {$spread + 0.25}] [expr {max($y0, $y1) + 0.25}]
    rect m2 [expr {$spread - 0.25}] [expr {$y1 - 0.25}] $right [expr {$y1 + 0.25}]
}

# pd from the reference up to the top edge
lassign [at ref 0 16.8] x y
rect m3 [expr {$feed - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.6}] [expr {$y + 0.17}]
stack $feed $y 2 3
rect m2 [expr {$feed - 0.2}] $y [expr {$feed + 0.2}] $top

# supply rings, vertical sides on metal4 and horizontal ones on metal5,
# vss outside and vdd inside
set ring_width 2.4
proc ring {x0 y0 x1 y1} {
    set w $::ring_width
    rect m4 $x0 $y0 [expr {$x0 + $w}] $y1
    rect m4 [expr {$x1 - $w}] $y0 $x1 $y1
    rect m5 $x0 $y0 $x1 [expr {$y0 + $w}]
    rect m5 $x0 [expr {$y1 - $w}] $x1 $y1
    foreach x [list $x0 [expr {$x1 - $w}]] {
        foreach y [list $y0 [expr {$y1 - $w}]] {
            cut via4 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $w - 0.2}]
        }
    }
}
ring 0 0 $right $top
ring 4.2 4.2 [expr {$right - 4.2}] [expr {$top - 4.2}]
set vss_left 0
set vss_right [expr {$right - $ring_width}]
set vdd_left 4.2
set vdd_right [expr {$right - 4.2 - $ring_width}]
set vss_bottom 0
set vdd_bottom 4.2
set vdd_top [expr {$top - 4.2 - $ring_width}]

# metal4 strap from a metal5 side at side_y (its lower edge) to the point x y
proc strap_up {x width side_y y} {
    set w $::ring_width
    rect m4 [expr {$x - $width / 2}] [expr {min($side_y, $y)}] [expr {$x + $width / 2}] [expr {max($side_y + $w, $y)}]
    cut via4 [expr {$x - $width / 2 + 0.2}] [expr {$side_y + 0.2}] [expr {$x + $width / 2 - 0.2}] [expr {$side_y + $w - 0.2}]
}

# metal5 strap from a metal4 side at side_x (its left edge) to the point x y
proc strap_across {y side_x x} {
    set w $::ring_width
    rect m5 [expr {min($side_x, $x - 0.8)}] [expr {$y - 0.8}] [expr {max($side_x + $w, $x + 0.8)}] [expr {$y + 0.8}]
    cut via4 [expr {$side_x + 0.2}] [expr {$y - 0.6}] [expr {$side_x + $w - 0.2}] [expr {$y + 0.6}]
}

# core: vdd on its top rail, vss on its bottom rail with rfin's ring beside it
set x [expr {$cx + 41.0}]
strap_up $x 2.0 $vdd_top [expr {$cy + 58.2}]
cut via3 [expr {$x - 0.8}] [expr {$cy + 58.4}] [expr {$x + 0.8}] [expr {$cy + 59.5}]
rect m3 [expr {$x - 1.0}] [expr {$cy + 58.2}] [expr {$x + 1.0}] [expr {$cy + 59.72}]
set x [expr {$cx + 30.0}]
strap_up $x 2.0 $vss_bottom [expr {$cy + 1.8}]
rect m3 [expr {$x - 1.0}] [expr {$cy + 0.2}] [expr {$x + 1.0}] [expr {$cy + 1.8}]
cut via2 [expr {$x - 0.8}] [expr {$cy + 0.3}] [expr {$x + 0.8}] [expr {$cy + 1.7}]
cut via3 [expr {$x - 0.8}] [expr {$cy + 0.3}] [expr {$x + 0.8}] [expr {$cy + 1.7}]
lassign [at rfin 0 21.0] x0 y
rect m1 [expr {$x0 - 0.34}] [expr {$y - 0.8}] [expr {$x + 0.2}] [expr {$y + 0.8}]
stack $x $y 1 4

# bias: vss below it, vdd through the channel from a strap beside the CMFB amplifier
lassign [at bias 20.5 0] x y
rect m1 [expr {$x - 0.5}] [expr {$y - 1.6}] [expr {$x + 0.5}] [expr {$y + 0.3}]
strap_up $x 2.0 $vss_bottom [expr {$y - 0.9}]
stack $x [expr {$y - 0.9}] 1 4
lassign [at bias 42.84 20.7] x y
hop [expr {$x + 0.2}] $feed $y
strap_up $feed 1.6 $vdd_bottom $y
stack $feed $y 2 4

# reference: vss, and vdd with vdd_start tied to it
lassign [at ref 0 8.0] x y
rect m3 [expr {$feed - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.6}] [expr {$y + 0.17}]
stack $feed $y 3 5
strap_across $y $vss_right $feed
lassign [at ref 0 24.0] x y0
lassign [at ref 0 24.8] x y1
rect m3 [expr {$feed - 0.2}] [expr {$y0 - 0.17}] [expr {$x + 0.6}] [expr {$y1 + 0.17}]
set y [expr {($y0 + $y1) / 2}]
stack $feed $y 3 5
strap_across $y $vdd_right $feed

# CMFB amplifier: vdd and vss from its top edge
foreach {net local_y y side} [list \
        vdd 17.5 [expr {$cy + 31.2}] $vdd_right \
        vss 0.3 [expr {$cy + 27.8}] $vss_right] {
    lassign [at cmfb 79.6 $local_y] x pin_y
    set half [expr {$net eq "vss" ? 0.3 : 0.16}]
    rect m2 [expr {$x - $half}] [expr {$pin_y - 0.5}] [expr {$x + $half}] [expr {$y + 0.25}]
    stack $x $y 2 5
    strap_across $y $side $x
}

# loin: vss from the left side
lassign [at loin 0 13.0] x y
rect m1 [expr {$x - 1.3}] [expr {$y - 0.8}] [expr {$x + 0.34}] [expr {$y + 0.8}]
stack [expr {$x - 0.65}] $y 1 5
strap_across $y $vss_left [expr {$x - 0.65}]

foreach {layer x0 y0 x1 y1} $cuts {
    rect $layer $x0 $y0 $x1 $y1
}

# ports at the edges, in the schematic's order
set mid [expr {$top / 2}]
rect m5 0 [expr {$mid - 1.0}] [expr {$vdd_left + $ring_width}] [expr {$mid + 1.0}]
rect via4 [expr {$vdd_left + 0.2}] [expr {$mid - 0.8}] [expr {$vdd_left + $ring_width - 0.2}] [expr {$mid + 0.8}]
set index 0
foreach {name layer x0 y0 x1 y1} [list \
        vdd metal5 0 [expr {$mid - 1.0}] 0.5 [expr {$mid + 1.0}] \
        vss metal4 0 [expr {$mid - 6.0}] 0.5 [expr {$mid - 4.0}] \
        rf_p metal3 $rf_p0 0 [expr {$rf_p0 + 2.0}] 0.5 \
        rf_n metal3 $rf_n0 0 [expr {$rf_n0 + 2.0}] 0.5 \
        lo_p metal3 $lo_p0 [expr {$top - 0.5}] [expr {$lo_p0 + 2.0}] $top \
        lo_n metal3 $lo_n0 [expr {$top - 0.5}] [expr {$lo_n0 + 2.0}] $top \
        if_p metal2 [expr {$right - 0.5}] [expr {$cy + 37.35}] $right [expr {$cy + 37.85}] \
        if_n metal2 [expr {$right - 0.5}] [expr {$cy + 33.85}] $right [expr {$cy + 34.35}] \
        pd metal2 [expr {$feed - 0.2}] [expr {$top - 0.5}] [expr {$feed + 0.2}] $top] {
    pin $name $layer $x0 $y0 $x1 $y1
    port make [incr index]
}
foreach name {vdd vss} use {power ground} {
    port $name use $use
    port $name class inout
}
foreach name {rf_p rf_n lo_p lo_n pd} {port $name class input}
foreach name {if_p if_n} {port $name class output}

# magic's full rules, then the gds and the abstract
select top cell
drc check
drc catchup
puts "magic drc: [drc listall count total] errors"
file mkdir build/layout
gds write build/layout/ronquad.gds
lef write build/layout/ronquad.lef -hide
quit -noprompt
