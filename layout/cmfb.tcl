source layout/draw.tcl
snap internal
load ronquad_cmfb -silent

# cuts are painted last, since paint laid over a contact can replace it
set cuts {}

proc cut {layer x0 y0 x1 y1} {
    lappend ::cuts $layer $x0 $y0 $x1 $y1
}

proc via1 {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    foreach layer {m3 m4} {
        rect $layer [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    }
    cut via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal m2 track of 0.32 um on a centre line
proc track {y x0 x1} {
    rect m2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.16}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.16}]
}

# vertical m3 riser of 0.36 um on a centre line
proc riser {x y0 y1} {
    rect m3 [expr {$x - 0.18}] [expr {min($y0, $y1) - 0.18}] [expr {$x + 0.18}] [expr {max($y0, $y1) + 0.18}]
}

set nfet sky130::sky130_fd_pr__nfet_01v8
set pfet sky130::sky130_fd_pr__pfet_01v8
set ndefault [${nfet}_defaults]
set pdefault [${pfet}_defaults]

set width 79.6
set height 46.5

# substrate ring, and the vss rail along the bottom
tap_ring p 0 0 $width $height
rect m1 0 0 $width 0.6
rect m2 0 0 $width 0.6
cut via1 0.5 0.17 [expr {$width - 0.5}] 0.43

# compensation capacitor, four units in two columns
set cap [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 19.93 l 19.93 nx 2 ny 2}]
place sky130::sky130_fd_pr__cap_mim_m3_1 cc $cap 0.8 1.2

# bottom plates joined into one sheet down to the rail
rect m3 0.8 0.1 45.58 43.66
cut via2 1.0 0.2 45.3 0.48

# top plates joined above the array, out to the vsink riser
rect m4 10.705 43.9 11.225 45.25
rect m4 33.695 43.9 34.215 45.25
rect m4 10.705 44.65 64.22 45.25

# divider, D r3 r1 r4 r2 r5 D
set divider [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 40 nx 7 guard 0}]
place sky130::sky130_fd_pr__res_high_po_0p35 rdiv $divider 46.3 1.4
for {set k 0} {$k < 7} {incr k} {set strip($k) [expr {46.475 + 0.83 * $k}]}
foreach k {0 6} {
    rect m1 [expr {$strip($k) - 0.125}] 0.3 [expr {$strip($k) + 0.125}] 1.6
    rect m1 [expr {$strip($k) - 0.125}] 45.3 [expr {$strip($k) + 0.125}] [expr {$height - 0.2}]
}

# bottom ends: dm1, dm2, dbot
track 1.81 $strip(2) $strip(4)
track 2.41 $strip(1) $strip(3)
track 3.01 $strip(5) 52.2
foreach k {2 4} {via1 $strip($k) 1.81}
foreach k {1 3} {via1 $strip($k) 2.41}
via1 $strip(5) 3.01

# top ends: vref, dm3, dtop
track 43.81 $strip(1) 54.2
track 44.41 $strip(3) $strip(5)
track 45.01 $strip(2) 55.805
foreach k {1 4} {via1 $strip($k) 43.81}
foreach k {3 5} {via1 $strip($k) 44.41}
via1 $strip(2) 45.01

# source degeneration, one strip
set degeneration [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 20 nx 1 guard 0}]
place sky130::sky130_fd_pr__res_high_po_0p35 rdeg $degeneration 52.6 1.0
via1 52.775 2.36
via1 52.775 24.08

# tails, ABBA
set tail [dict merge $ndefault {w 4 l 0.5 nf 6 guard 0 botc 0}]
foreach i {0 1 2 3} side {1 2 2 1} {
    set x [expr {55.0 + 5.5 * $i}]
    place $nfet tail_${side}_$i $tail $x 1.0
    for {set k 0} {$k <= 6} {incr k} {
        set col [expr {$x + 0.145 + 0.79 * $k}]
        if {$k % 2 == 0} {
            rect m1 [expr {$col - 0.115}] 0.3 [expr {$col + 0.115}] 1.2
        } else {
            via1 $col [expr {$side == 1 ? 2.36 : 3.46}]
        }
    }
}
rect m1 55.31 5.29 76.22 5.52
rect m1 75.83 5.29 76.15 5.9
via1 75.99 5.74
track 5.74 75.99 $width
track 2.36 52.775 75.595
track 3.46 53.5 70.095

# input pair, D A B B A D, the B units raised to line up the diffusions
set unit_a [dict merge $ndefault {w 3 l 0.5 nf 1 guard 0 topc 0}]
set unit_b [dict merge $ndefault {w 3 l 0.5 nf 1 guard 0 botc 0}]
place $nfet pair_dummy_l $unit_a 55.2 6.5
place $nfet pair_1_a $unit_a 56.6 6.5
place $nfet pair_2_a $unit_b 58.0 6.81
place $nfet pair_2_b $unit_b 59.4 6.81
place $nfet pair_1_b $unit_a 60.8 6.5
place $nfet pair_dummy_r $unit_a 62.2 6.5

# s1 7.26, s2 7.91, mir 8.56, vsink 9.21
foreach {col y} {57.535 7.26 60.945 7.26 58.145 7.91 60.335 7.91
        56.745 8.56 61.735 8.56 58.935 9.21 59.545 9.21} {
    via1 $col $y
}
track 7.26 54.9 60.945
track 7.91 53.5 60.335
track 8.56 56.745 61.735
track 9.21 58.935 64.0

# gates: vcm below the row, vref above
foreach pad {57.14 61.34} {
    rect m1 [expr {$pad - 0.16}] 6.24 [expr {$pad + 0.16}] 6.78
    via1 $pad 6.4
}
track 6.4 57.14 $width
foreach pad {58.54 59.94} {
    rect m1 [expr {$pad - 0.16}] 10.1 [expr {$pad + 0.16}] 10.68
    via1 $pad 10.52
}
track 10.52 54.2 59.94

# dummies to the rail through m3
rect m1 55.2 6.55 56.28 9.94
rect m1 62.2 6.55 63.28 9.94
rect m1 62.58 9.84 62.9 10.16
foreach {x y} {55.74 8.5 62.74 10.0} {
    via1 $x $y
    via2 $x $y
    riser $x 0.3 $y
    via2 $x 0.3
}

# s1 and s2 between the rows, s2 on to the top of xrdeg
riser 54.9 2.36 7.26
via2 54.9 2.36
via2 54.9 7.26
riser 53.5 3.46 24.08
via2 53.5 3.46
via2 53.5 7.91
via2 53.5 24.08
track 24.08 52.775 53.5

# pmos row in one n-well
rect nwell 53.9 11.2 78.4 18.0

set mirror [dict merge $pdefault {w 5 l 0.5 nf 4 guard 0 topc 0}]
foreach i {0 1 2 3} side {3 4 4 3} {
    set x [expr {61.0 + 4.0 * $i}]
    place $pfet mirror_${side}_$i $mirror $x 11.6
    for {set k 0} {$k <= 4} {incr k} {
        set col [expr {$x + 0.325 + 0.79 * $k}]
        if {$k % 2 == 0} {
            via1 $col 15.9
        } elseif {$side == 3} {
            rect m1 [expr {$col - 0.115}] 11.665 [expr {$col + 0.115}] 12.2
        } else {
            via1 $col 13.36
        }
    }
}
rect m1 59.51 11.665 76.32 11.895

# mir from the pair drains up to the mirror gates
rect m1 61.49 11.62 62.23 11.94
via1 61.72 11.78
via2 61.72 11.78
riser 61.72 8.56 11.78
via2 61.72 8.56

# vsink from the pair to the mirror, the clamp and the capacitor
track 13.36 64.0 71.695
riser 64.0 9.21 [expr {$height - 0.18}]
via2 64.0 9.21
via2 64.0 13.36
via3 64.0 44.95

# supply switches and the hold switch
set switch [dict merge $pdefault {w 4 l 0.15 nf 2 guard 0}]
place $pfet xsup $switch 57.0 11.6
set divider_switch [dict merge $pdefault {w 2 l 0.15 nf 2 guard 0}]
place $pfet xdsw_p $divider_switch 55.0 11.6
set hold [dict merge $pdefault {w 1 l 0.15 nf 1 guard 0 botc 0}]
place $pfet xhold $hold 59.3 11.79

# at l = 0.15 the kit staggers the gate contacts, so a poly strap joins both
# fingers at one contact (here and at xdsw_n)
rect poly 57.49 16.2 57.64 16.3
rect poly 57.49 16.255 57.88 16.585
rect poly 55.49 14.2 55.64 14.3
rect poly 55.49 14.255 55.88 14.585

# unused gate contacts, grown to the m1 minimum area
rect m1 55.42 11.605 55.71 11.895
rect m1 57.42 11.605 57.71 11.895
rect m1 67.72 21.2 68.01 21.49

# top: mirror sources, xsup drain, xhold
track 15.9 57.805 76.485
via1 57.805 15.9
rect m1 59.51 11.665 59.74 12.2
via1 60.065 12.6
rect m2 59.905 12.44 60.225 16.06

# vdd
foreach col {55.325 56.285 57.325 58.285} {via1 $col 12.46}
track 12.46 54.47 58.285
rect m1 57.21 16.0 57.44 17.66
via1 57.325 17.5
track 17.5 57.325 $width

# dtop down to xdsw_p
via1 55.805 13.4
via2 55.805 13.4
riser 55.805 13.4 45.01
via2 55.805 45.01

# vref down to the pair
riser 54.2 10.52 43.81
via2 54.2 10.52
via2 54.2 43.81

# n-well taps at both ends of the row
foreach {x0 y0 y1} {54.3 12.0 17.0 77.8 12.0 17.8} {
    set x1 [expr {$x0 + 0.34}]
    foreach layer {nsd li m1} {rect $layer $x0 $y0 $x1 $y1}
    cut nsc [expr {$x0 + 0.085}] [expr {$y0 + 0.5}] [expr {$x1 - 0.085}] [expr {$y1 - 0.5}]
    cut mcon [expr {$x0 + 0.085}] [expr {$y0 + 0.5}] [expr {$x1 - 0.085}] [expr {$y1 - 0.5}]
}
via1 54.47 12.46
via1 77.97 17.5

# pd_i and en_i
rect m1 55.9 14.3 56.19 18.32
via1 56.045 18.16
rect m1 57.9 16.3 58.19 18.32
via1 58.045 18.16
track 18.16 56.045 $width
rect m1 59.7 13.3 59.99 18.92
via1 59.845 18.76
track 18.76 59.845 $width

# clamp and the divider's low switch
set clamp [dict merge $ndefault {w 1 l 0.15 nf 1 guard 0 topc 0}]
place $nfet xclamp $clamp 64.5 19.6
set divider_switch [dict merge $ndefault {w 1 l 0.15 nf 2 guard 0}]
place $nfet xdsw_n $divider_switch 67.0 19.6
rect poly 67.22 19.6 67.94 19.93

via1 64.645 20.8
rect m2 63.84 20.64 64.8 20.96
via2 64.0 20.8
foreach col {65.085 67.145 68.105} {via1 $col 20.3}
track 20.3 65.085 [expr {$width - 0.17}]
via1 [expr {$width - 0.17}] 20.3

rect m1 64.72 18.0 65.01 19.88
via1 64.865 18.16
rect m1 67.24 18.6 67.53 19.88
via1 67.385 18.76

# dbot from the divider
riser 52.2 3.01 21.5
via2 52.2 3.01
via2 52.2 21.5
track 21.5 52.2 67.625
via1 67.625 20.8
rect m2 67.465 20.64 67.785 21.66

foreach {layer x0 y0 x1 y1} $cuts {
    rect $layer $x0 $y0 $x1 $y1
}

# ports
pin vss metal2 [expr {$width - 0.5}] 0 $width 0.6
pin vbn_cm metal2 [expr {$width - 0.5}] 5.58 $width 5.9
pin vcm metal2 [expr {$width - 0.5}] 6.24 $width 6.56
pin vdd metal2 [expr {$width - 0.5}] 17.34 $width 17.66
pin pd_i metal2 [expr {$width - 0.5}] 18.0 $width 18.32
pin en_i metal2 [expr {$width - 0.5}] 18.6 $width 18.92
pin vsink metal3 63.82 [expr {$height - 0.5}] 64.18 $height

finish ronquad_cmfb
