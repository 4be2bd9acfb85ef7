proc draw_gm {x y} {
    # every coordinate is on the 5 nm grid, finer than lambda
    set saved_snap [snap]
    snap internal

    set rect {{layer x0 y0 x1 y1} {
        upvar 1 x ox y oy
        box [format %.3fum [expr {$ox + $x0}]] [format %.3fum [expr {$oy + $y0}]] \
            [format %.3fum [expr {$ox + $x1}]] [format %.3fum [expr {$oy + $y1}]]
        paint $layer
    }}
    set place {{generator name params px py} {
        upvar 1 x ox y oy
        set px [format %.3fum [expr {$ox + $px}]]
        set py [format %.3fum [expr {$oy + $py}]]
        box $px $py $px $py
        magic::gencell $generator $name {*}$params
        select cell $name
        move to $px $py
        select clear
    }}
    # tap strip on a centre line, contacts pulled back from the ends
    set tap {{x0 y0 x1 y1 contact diffusion} {
        upvar 1 rect rect x x y y
        foreach {layer half trim} [list li 0.085 -0.085 $diffusion 0.085 -0.085 \
                $contact 0.085 0.3 mcon 0.085 0.3 m1 0.15 -0.15] {
            if {$y0 == $y1} {
                apply $rect $layer [expr {$x0 + $trim}] [expr {$y0 - $half}] \
                    [expr {$x1 - $trim}] [expr {$y0 + $half}]
            } else {
                apply $rect $layer [expr {$x0 - $half}] [expr {$y0 + $trim}] \
                    [expr {$x0 + $half}] [expr {$y1 - $trim}]
            }
        }
    }}
    # m3 pad with via2 and via3 stacked at one point
    set stack {{cx cy} {
        upvar 1 rect rect x x y y
        apply $rect m3 [expr {$cx - 0.22}] [expr {$cy - 0.3}] [expr {$cx + 0.22}] [expr {$cy + 0.3}]
        apply $rect via2 [expr {$cx - 0.14}] [expr {$cy - 0.14}] [expr {$cx + 0.14}] [expr {$cy + 0.14}]
        apply $rect via3 [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
    }}

    set pfet sky130::sky130_fd_pr__pfet_01v8
    set nfet sky130::sky130_fd_pr__nfet_01v8
    set res sky130::sky130_fd_pr__res_high_po_5p73
    set pdefault [${pfet}_defaults]
    set ndefault [${nfet}_defaults]
    set rdefault [${res}_defaults]

    set source_bus {p 19.85 n 20.75}
    set fold_bus {p 15.8 n 17.1}
    set gate_bus {p {22.65 23.05} n {21.95 22.35}}
    set sink_bus {p {8.6 9.2} n {7.5 8.1}}

    # rails
    apply $rect m1 0 0 81.0 2.6
    apply $rect m2 0 0 81.0 2.0
    apply $rect via1 0.3 0.5 80.7 1.5
    apply $rect m2 0 23.3 81.0 24.3

    # n-well and its ring, closed around the pair and around the tails
    apply $rect nwell 0.35 16.95 71.1 23.9
    apply $rect nwell 41.45 11.55 71.1 23.9
    foreach segment {
        {0.7 17.3 0.7 23.5} {0.7 23.5 70.8 23.5} {70.8 11.9 70.8 23.5}
        {0.7 17.3 41.8 17.3} {41.8 11.9 70.8 11.9} {41.8 11.9 41.8 23.5}
    } {
        apply $tap {*}$segment nsc nsd
    }
    apply $rect m1 0.55 23.33 70.95 23.67
    apply $rect via1 1.0 23.37 70.5 23.63

    # input pair, ABBAABBA with a dummy at each end
    # viasrc +20 keeps the drain metal on the lowest fifth of each fold column, clear of
    # the source metal, which takes about 6 fF off each fold node.
    set unit [dict merge $pdefault {w 3 l 0.18 nf 8 guard 0 viasrc +20}]
    set dummy [dict merge $pdefault {w 3 l 0.18 nf 2 guard 0}]
    apply $place $pfet gm_pair_dummy_l $dummy 1.2 17.7
    apply $place $pfet gm_pair_dummy_r $dummy 39.69 17.7
    apply $rect m1 0.55 17.765 2.6 21.635
    apply $rect m1 39.9 17.765 41.95 21.635
    foreach i {0 1 2 3 4 5 6 7} side {p n n p p n n p} bar {l l l r l r r r} {
        set ll [expr {2.905 + 4.6 * $i}]
        set c [expr {$ll + 2.245}]
        apply $place $pfet gm_pair_${side}$i $unit $ll 17.7

        # gates: pads alternate top and bottom, joined by a side bar
        # the gaps after units 2 and 4 carry no bar, because the fold pins pass there
        if {$bar eq "l"} {
            apply $rect m1 [expr {$ll - 0.155}] 17.765 [expr {$ll + 0.045}] 21.635
            apply $rect m1 [expr {$ll - 0.155}] 21.405 [expr {$ll + 4.07}] 21.635
            apply $rect m1 [expr {$ll - 0.155}] 17.765 [expr {$ll + 3.59}] 17.995
        } else {
            apply $rect m1 [expr {$ll + 4.445}] 17.765 [expr {$ll + 4.645}] 21.635
            apply $rect m1 [expr {$ll + 0.9}] 21.405 [expr {$ll + 4.645}] 21.635
            apply $rect m1 [expr {$ll + 0.42}] 17.765 [expr {$ll + 4.645}] 17.995
        }
        lassign [dict get $gate_bus $side] b0 b1
        apply $rect m1 [expr {$c - 0.13}] 21.405 [expr {$c + 0.13}] $b1
        apply $rect via1 [expr {$c - 0.13}] [expr {$b0 + 0.03}] [expr {$c + 0.13}] [expr {$b1 - 0.03}]

        # drains low in the row, sources high
        apply $rect m2 [expr {$ll + 0.675}] 18.35 [expr {$ll + 3.815}] 18.75
        apply $rect m2 [expr {$ll + 0.195}] 19.55 [expr {$ll + 4.295}] 21.05
        for {set k 0} {$k <= 8} {incr k} {
            set col [expr {$ll + 0.325 + 0.48 * $k}]
            lassign [expr {$k % 2 ? {18.35 18.75} : {19.55 21.05}}] v0 v1
            apply $rect m1 [expr {$col - 0.13}] $v0 [expr {$col + 0.13}] $v1
            apply $rect via1 [expr {$col - 0.13}] [expr {$v0 + 0.03}] [expr {$col + 0.13}] [expr {$v1 - 0.03}]
        }
        apply $stack $c [dict get $source_bus $side]

        # drain stub down to its fold bus
        set fold [dict get $fold_bus $side]
        apply $rect m3 [expr {$c - 0.18}] [expr {$fold - 0.2}] [expr {$c + 0.18}] 18.75
        apply $rect via2 [expr {$c - 0.14}] 18.41 [expr {$c + 0.14}] 18.69
        apply $rect via3 [expr {$c - 0.16}] [expr {$fold - 0.16}] [expr {$c + 0.16}] [expr {$fold + 0.16}]
    }
    apply $rect m2 0 21.95 32.88 22.35
    apply $rect m2 0 22.65 37.48 23.05

    # tails, ABBA, gates along the bottom
    set unit [dict merge $pdefault {w 10 l 0.5 nf 8 guard 0 topc 0}]
    foreach i {0 1 2 3} side {p n n p} {
        set ll [expr {42.3 + 7.0 * $i}]
        set c [expr {$ll + 3.485}]
        apply $place $pfet gm_tail_${side}$i $unit $ll 12.3
        apply $rect m2 [expr {$ll + 0.985}] 19.55 [expr {$ll + 5.985}] 21.05
        for {set k 0} {$k <= 8} {incr k} {
            set col [expr {$ll + 0.325 + 0.79 * $k}]
            lassign [expr {$k % 2 ? {19.55 21.05} : {21.45 22.8}}] v0 v1
            apply $rect m1 [expr {$col - 0.13}] $v0 [expr {$col + 0.13}] $v1
            apply $rect via1 [expr {$col - 0.13}] [expr {$v0 + 0.03}] [expr {$col + 0.13}] [expr {$v1 - 0.03}]
        }
        apply $stack $c [dict get $source_bus $side]
        apply $rect via1 [expr {$c - 0.13}] 12.295 [expr {$c + 0.13}] 12.565
    }
    apply $rect m2 42.495 21.45 70.075 24.3
    apply $rect m1 42.79 12.265 69.78 12.595
    apply $rect m2 42.79 12.265 81.0 12.595

    # source buses
    apply $rect m4 4.85 19.55 67.085 20.15
    apply $rect m4 9.45 20.45 60.085 21.05

    # folding sinks, ABBA with a dummy at each end, inside a p-tap ring
    set unit [dict merge $ndefault {w 4 l 0.3 nf 4 guard 0 topc 0}]
    set dummy [dict merge $ndefault {w 4 l 0.3 nf 2 guard 0 topc 0}]
    foreach segment {
        {13.0 10.5 29.5 10.5} {13.0 16.1 29.5 16.1} {13.0 10.5 13.0 16.1} {29.5 10.5 29.5 16.1}
    } {
        apply $tap {*}$segment psc psd
    }
    apply $place $nfet gm_sink_dummy_l $dummy 13.605 11.0
    apply $place $nfet gm_sink_dummy_r $dummy 27.425 11.0
    apply $rect m1 12.85 11.05 15.045 15.44
    apply $rect m1 27.455 11.05 29.65 15.44
    foreach i {0 1 2 3} side {p n n p} {
        set ll [expr {15.425 + 3.0 * $i}]
        set c [expr {$ll + 1.325}]
        apply $place $nfet gm_sink_${side}$i $unit $ll 11.0
        apply $rect m2 [expr {$ll + 0.015}] 11.6 [expr {$ll + 2.635}] 12.6
        apply $rect m2 [expr {$ll + 0.605}] 14.5 [expr {$ll + 2.045}] 15.0
        for {set k 0} {$k <= 4} {incr k} {
            set col [expr {$ll + 0.145 + 0.59 * $k}]
            lassign [expr {$k % 2 ? {14.5 15.0} : {11.6 12.6}}] v0 v1
            apply $rect m1 [expr {$col - 0.13}] $v0 [expr {$col + 0.13}] $v1
            apply $rect via1 [expr {$col - 0.13}] [expr {$v0 + 0.03}] [expr {$col + 0.13}] [expr {$v1 - 0.03}]
        }
        apply $rect via1 [expr {$c - 0.13}] 10.98 [expr {$c + 0.13}] 11.25

        # source down to its degeneration bus, drain up to its fold bus
        lassign [dict get $sink_bus $side] b0 b1
        apply $rect m3 [expr {$c - 0.18}] $b0 [expr {$c + 0.18}] 12.6
        apply $rect via2 [expr {$c - 0.14}] 11.96 [expr {$c + 0.14}] 12.24
        apply $rect via2 [expr {$c - 0.14}] [expr {($b0 + $b1) / 2 - 0.14}] \
            [expr {$c + 0.14}] [expr {($b0 + $b1) / 2 + 0.14}]
        set fold [dict get $fold_bus $side]
        apply $rect m3 [expr {$c - 0.25}] 14.5 [expr {$c + 0.25}] [expr {$fold + 0.2}]
        apply $rect via2 [expr {$c - 0.14}] 14.61 [expr {$c + 0.14}] 14.89
        apply $rect via3 [expr {$c - 0.16}] [expr {$fold - 0.16}] [expr {$c + 0.16}] [expr {$fold + 0.16}]
    }
    apply $rect m1 15.72 10.95 26.78 11.28
    apply $rect m2 15.72 10.95 81.0 11.28

    # fold buses and the pins up to the top edge
    apply $rect m4 4.95 15.6 37.55 16.0
    apply $rect m4 9.55 16.9 32.95 17.3
    apply $rect m3 16.47 15.6 16.83 24.3
    apply $rect via3 16.49 15.64 16.81 15.96
    apply $rect m3 25.67 16.9 26.03 24.3
    apply $rect via3 25.69 16.94 26.01 17.26

    # sink degeneration, D A B B A D
    apply $place $res gm_sdeg [dict merge $rdefault {l 2.24 nx 6}] 2.03 2.2
    apply $rect m1 12.85 9.9 13.15 10.6
    apply $rect m1 29.35 9.9 29.65 10.6
    apply $rect m1 2.4 7.325 2.9 9.37
    apply $rect m1 39.6 7.325 40.1 9.37
    foreach k {0 1 2 3 4 5} side {- p n n p -} {
        set c [expr {5.725 + 6.21 * $k}]
        apply $rect m1 [expr {$c - 2.0}] 2.3 [expr {$c + 2.0}] 3.2
        if {$side ne "-"} {
            lassign [dict get $sink_bus $side] b0 b1
            apply $rect via1 [expr {$c - 1.0}] $b0 [expr {$c + 1.0}] $b1
        }
    }
    apply $rect m2 9.09 8.6 33.41 9.2
    apply $rect m2 9.09 7.5 33.41 8.1

    # degeneration between the sources, D A A A A D
    apply $place $res gm_deg [dict merge $rdefault {l 1.54 nx 6}] 42.3 2.2
    apply $rect m1 42.7 6.625 43.2 8.67
    apply $rect m1 42.7 3.09 43.2 5.135
    apply $rect m1 79.85 6.625 80.35 8.67
    apply $rect m1 79.85 3.09 80.35 5.135
    foreach k {1 2 3 4} {
        set c [expr {45.995 + 6.21 * $k}]
        apply $rect via1 [expr {$c - 1.0}] 7.2 [expr {$c + 1.0}] 8.2
        apply $rect via1 [expr {$c - 1.0}] 3.6 [expr {$c + 1.0}] 4.6
    }
    apply $rect m2 41.6 7.2 73.68 8.2
    apply $rect m2 40.9 3.6 73.68 4.6
    apply $rect m3 41.6 7.2 41.96 20.15
    apply $rect via2 41.64 7.56 41.92 7.84
    apply $rect via3 41.62 19.69 41.94 20.01
    apply $rect m3 40.9 3.6 41.26 21.05
    apply $rect via2 40.94 3.96 41.22 4.24
    apply $rect via3 40.92 20.59 41.24 20.91

    # metal on the resistor rings, which the generator leaves in li
    foreach {x0 y0 x1 y1} {2.295 2.465 40.205 9.995 42.565 2.465 80.475 9.295} {
        foreach segment [list "$x0 $y0 $x1 $y0" "$x0 $y1 $x1 $y1" "$x0 $y0 $x0 $y1" "$x1 $y0 $x1 $y1"] {
            apply $rect m1 {*}[lmap v {-0.15 -0.15 0.15 0.15} c $segment {expr {$c + $v}}]
            apply $rect mcon {*}[lmap v {-0.085 -0.085 0.085 0.085} c $segment {expr {$c + $v}}]
        }
    }

    snap $saved_snap
}

proc draw_quadload {x y} {
    set rect {{layer x1 y1 x2 y2} {
        upvar 1 x x y y
        box [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]] \
            [format %.3fum [expr {$x + $x2}]] [format %.3fum [expr {$y + $y2}]]
        paint $layer
    }}
    set point {{x1 y1} {
        upvar 1 x x y y
        set at [list [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]]]
        box {*}$at {*}$at
    }}
    set cuts {}

    # floorplan
    set width 50.7
    set qx 8.48
    set cy 4.3
    set xrl 0.8
    set xrs 38.78
    set yarr 11.4
    set gate_bus {lg_n {6.35 6.67} lg_p {7.27 7.59}}
    set lg_n_run {5.2 5.52}
    set fold_bus {fold_p {0.88 1.2} fold_n {1.8 2.12}}
    set fold_pin {fold_n 6.68 fold_p 7.7}
    set if_bus {if_n {8.8 9.3} if_p {9.8 10.3}}
    set vcm_bus {10.7 11.02}

    # switch units, two fingers each
    set nfet [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 3 l 0.15 nf 2 guard 0}]
    set groups {
        {sw1a lg_p fold_p sw4a lg_n fold_n if_p}
        {sw2a lg_n fold_p sw3a lg_p fold_n if_n}
        {sw3b lg_p fold_n sw2b lg_n fold_p if_n}
        {sw4b lg_n fold_n sw1b lg_p fold_p if_p}
    }
    set fold_x {fold_p {} fold_n {}}
    set gate_x {lg_p {} lg_n {}}
    set riser_x {if_p {} if_n {}}
    set group 0
    foreach spec $groups {
        set c [expr {$qx + 2.375 + 2.71 * $group}]
        foreach {name gate fold} [lrange $spec 0 5] u [list $c [expr {$c + 0.96}]] {
            apply $point [expr {$u - 0.625}] [expr {$cy - 1.94}]
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 ql_$name {*}$nfet
            dict lappend fold_x $fold $u
            dict lappend gate_x $gate $u

            # The kit staggers the gate contacts at this length. A poly strap ties the
            # lower finger to the top contact, so the bottom edge is left to the fold.
            apply $rect poly [expr {$u - 0.315}] [expr {$cy + 1.61}] [expr {$u + 0.155}] [expr {$cy + 1.94}]

            # unused bottom contact, grown to the m1 minimum area
            apply $rect m1 [expr {$u - 0.385}] [expr {$cy - 2.0}] [expr {$u - 0.095}] [expr {$cy - 1.66}]

            lassign [dict get $gate_bus $gate] b0 b1
            apply $rect m1 [expr {$u + 0.095}] [expr {$cy + 1.66}] [expr {$u + 0.385}] $b1
            lappend cuts via1 [expr {$u + 0.11}] [expr {$b0 + 0.03}] [expr {$u + 0.37}] [expr {$b1 - 0.03}]

            lassign [dict get $fold_bus $fold] b0 b1
            apply $rect m1 [expr {$u - 0.145}] [expr {$cy - 0.82}] [expr {$u + 0.145}] [expr {$cy - 0.5}]
            apply $rect m2 [expr {$u - 0.185}] [expr {$cy - 1.14}] [expr {$u + 0.185}] [expr {$cy - 0.5}]
            apply $rect m3 [expr {$u - 0.165}] [expr {$b0 - 0.005}] [expr {$u + 0.165}] [expr {$cy - 0.81}]
            lappend cuts via1 [expr {$u - 0.13}] [expr {$cy - 0.79}] [expr {$u + 0.13}] [expr {$cy - 0.53}]
            lappend cuts via2 [expr {$u - 0.14}] [expr {$cy - 1.115}] [expr {$u + 0.14}] [expr {$cy - 0.835}]
            lappend cuts via2 [expr {$u - 0.14}] [expr {$b0 + 0.02}] [expr {$u + 0.14}] [expr {$b1 - 0.02}]
        }

        # drain strap and riser
        set net [lindex $spec 6]
        apply $rect m2 [expr {$c - 0.64}] [expr {$cy + 0.5}] [expr {$c + 1.6}] [expr {$cy + 1.14}]
        foreach d [list [expr {$c - 0.48}] [expr {$c + 0.48}] [expr {$c + 1.44}]] {
            apply $rect m1 [expr {$d - 0.145}] [expr {$cy + 0.82}] [expr {$d + 0.145}] [expr {$cy + 1.14}]
            lappend cuts via1 [expr {$d - 0.13}] [expr {$cy + 0.85}] [expr {$d + 0.13}] [expr {$cy + 1.11}]
        }
        lassign [dict get $if_bus $net] b0 b1
        apply $rect m3 [expr {$c - 0.645}] [expr {$cy + 0.52}] [expr {$c - 0.315}] [expr {$b0 + 0.415}]
        lappend cuts via2 [expr {$c - 0.62}] [expr {$cy + 0.545}] [expr {$c - 0.34}] [expr {$cy + 0.825}]
        lappend cuts via2 [expr {$c - 0.62}] [expr {$b0 + 0.11}] [expr {$c - 0.34}] [expr {$b0 + 0.39}]
        dict lappend riser_x $net [expr {$c - 0.48}]
        incr group
    }

    # dummies
    foreach name {dummy1 dummy2} u [list [expr {$qx + 0.625}] [expr {$qx + 13.215}]] {
        apply $point [expr {$u - 0.625}] [expr {$cy - 1.94}]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 ql_$name {*}$nfet
        apply $rect m1 [expr {$u - 0.595}] [expr {$cy - 1.94}] [expr {$u + 0.595}] [expr {$cy + 1.94}]
    }

    # guard ring
    set left [expr {$qx - 0.6}]
    set right [expr {$qx + 14.44}]
    set bottom [expr {$cy - 3.71}]
    set top [expr {$cy + 3.7}]
    foreach side [list \
            [list [expr {$left - 0.29}] [expr {$bottom - 0.29}] [expr {$right + 0.29}] $bottom] \
            [list [expr {$left - 0.29}] $top [expr {$right + 0.29}] [expr {$top + 0.29}]] \
            [list [expr {$left - 0.29}] [expr {$bottom - 0.29}] $left [expr {$top + 0.29}]] \
            [list $right [expr {$bottom - 0.29}] [expr {$right + 0.29}] [expr {$top + 0.29}]]] {
        foreach layer {psd li m1} {apply $rect $layer {*}$side}
    }
    foreach cut [list \
            [list [expr {$left + 0.2}] [expr {$bottom - 0.23}] [expr {$right - 0.2}] [expr {$bottom - 0.06}]] \
            [list [expr {$left + 0.2}] [expr {$top + 0.06}] [expr {$right - 0.2}] [expr {$top + 0.23}]] \
            [list [expr {$left - 0.23}] [expr {$bottom + 0.2}] [expr {$left - 0.06}] [expr {$top - 0.2}]] \
            [list [expr {$right + 0.06}] [expr {$bottom + 0.2}] [expr {$right + 0.23}] [expr {$top - 0.2}]]] {
        lappend cuts psc {*}$cut mcon {*}$cut
    }
    apply $rect m1 [expr {$left - 0.1}] [expr {$cy - 0.3}] [expr {$qx + 0.1}] [expr {$cy + 0.3}]
    apply $rect m1 [expr {$qx + 13.7}] [expr {$cy - 0.3}] [expr {$right + 0.1}] [expr {$cy + 0.3}]
    apply $rect m1 0 [expr {$cy - 0.3}] $left [expr {$cy + 0.3}]

    # gate buses
    set jog [expr {$left - 1.2}]
    foreach net {lg_n lg_p} {
        lassign [dict get $gate_bus $net] b0 b1
        apply $rect m2 $jog $b0 [expr {[lindex [lsort -real [dict get $gate_x $net]] end] + 0.4}] $b1
    }
    lassign [dict get $gate_bus lg_p] b0 b1
    apply $rect m2 0 $b0 $jog $b1

    # The lg_n run to the edge drops well clear of lg_p to keep the LO pair coupling down.
    lassign [dict get $gate_bus lg_n] b0 b1
    lassign $lg_n_run r0 r1
    apply $rect m2 $jog $r0 [expr {$jog + 0.32}] $b1
    apply $rect m2 0 $r0 [expr {$jog + 0.32}] $r1

    # fold buses and pins
    foreach net {fold_p fold_n} {
        lassign [dict get $fold_bus $net] b0 b1
        set xs [lsort -real [dict get $fold_x $net]]
        apply $rect m2 [expr {[lindex $xs 0] - 0.185}] $b0 [expr {[lindex $xs end] + 0.185}] $b1
        set u [expr {$qx + [dict get $fold_pin $net]}]
        apply $rect m3 [expr {$u - 0.165}] 0 [expr {$u + 0.165}] [expr {$b1 + 0.005}]
        lappend cuts via2 [expr {$u - 0.14}] [expr {$b0 + 0.02}] [expr {$u + 0.14}] [expr {$b1 - 0.02}]
    }

    # loads, two series segments each between dummies
    set res [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] {l 14.58 nx 6 guard 0}]
    apply $point $xrl $yarr
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 ql_rl {*}$res
    select cell ql_rl
    set top_rl [expr {$yarr + [magic::i2u [box height]]}]

    # sense resistors, six segments each between dummies
    set res [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 15.86 nx 14 guard 0}]
    apply $point $xrs $yarr
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ql_rs {*}$res
    select cell ql_rs
    set top_rs [expr {$yarr + [magic::i2u [box height]]}]
    select clear

    # supply rail
    set rail [expr {$top_rs + 0.4}]
    apply $rect m3 0 $rail $width [expr {$rail + 1.6}]

    # load wiring
    for {set i 0} {$i < 6} {incr i} {set strip($i) [expr {$xrl + 2.865 + 6.21 * $i}]}
    foreach i {0 1 2 5} {
        set u $strip($i)
        apply $rect m2 [expr {$u - 1.0}] [expr {$yarr + 0.4}] [expr {$u + 1.0}] [expr {$yarr + 1.75}]
        apply $rect m3 [expr {$u - 1.0}] [expr {$yarr + 1.1}] [expr {$u + 1.0}] [expr {$rail + 0.1}]
        lappend cuts via1 [expr {$u - 0.9}] [expr {$yarr + 0.5}] [expr {$u + 0.9}] [expr {$yarr + 0.9}]
        lappend cuts via2 [expr {$u - 0.9}] [expr {$yarr + 1.15}] [expr {$u + 0.9}] [expr {$yarr + 1.6}]
    }
    foreach i {0 5} {
        set u $strip($i)
        apply $rect m2 [expr {$u - 1.0}] [expr {$top_rl - 1.75}] [expr {$u + 1.0}] [expr {$top_rl - 0.4}]
        lappend cuts via1 [expr {$u - 0.9}] [expr {$top_rl - 0.9}] [expr {$u + 0.9}] [expr {$top_rl - 0.5}]
        lappend cuts via2 [expr {$u - 0.9}] [expr {$top_rl - 1.6}] [expr {$u + 0.9}] [expr {$top_rl - 1.15}]
    }
    apply $rect m2 [expr {$strip(1) - 1.0}] [expr {$top_rl - 1.0}] [expr {$strip(4) + 1.0}] [expr {$top_rl - 0.4}]
    foreach i {1 4} {
        lappend cuts via1 [expr {$strip($i) - 0.9}] [expr {$top_rl - 0.9}] [expr {$strip($i) + 0.9}] [expr {$top_rl - 0.5}]
    }
    apply $rect m1 $strip(2) [expr {$top_rl - 1.8}] $strip(3) [expr {$top_rl - 0.3}]
    foreach i {3 4} net {if_n if_p} {
        set u $strip($i)
        lassign [dict get $if_bus $net] b0 b1
        apply $rect m1 [expr {$u - 0.5}] $b0 [expr {$u + 0.5}] [expr {$yarr + 0.5}]
        lappend cuts via1 [expr {$u - 0.4}] [expr {$b0 + 0.08}] [expr {$u + 0.4}] [expr {$b1 - 0.08}]
    }

    # sense wiring
    for {set j 0} {$j < 14} {incr j} {set strip($j) [expr {$xrs + 0.175 + 0.83 * $j}]}
    foreach {a b} {1 4 5 8 9 12} {
        apply $rect m2 [expr {$strip($a) - 0.16}] [expr {$top_rs - 1.2}] [expr {$strip($b) + 0.16}] [expr {$top_rs - 0.88}]
        foreach j [list $a $b] {
            apply $rect m1 [expr {$strip($j) - 0.145}] [expr {$top_rs - 1.2}] [expr {$strip($j) + 0.145}] [expr {$top_rs - 0.88}]
            lappend cuts via1 [expr {$strip($j) - 0.13}] [expr {$top_rs - 1.17}] [expr {$strip($j) + 0.13}] [expr {$top_rs - 0.91}]
        }
    }
    foreach {a b} {2 3 6 7 10 11} {
        apply $rect m1 $strip($a) [expr {$top_rs - 1.8}] $strip($b) [expr {$top_rs - 0.3}]
    }
    foreach {a b} {3 6 7 10} {
        apply $rect m2 [expr {$strip($a) - 0.16}] [expr {$yarr + 0.88}] [expr {$strip($b) + 0.16}] [expr {$yarr + 1.2}]
        foreach j [list $a $b] {
            apply $rect m1 [expr {$strip($j) - 0.145}] [expr {$yarr + 0.88}] [expr {$strip($j) + 0.145}] [expr {$yarr + 1.2}]
            lappend cuts via1 [expr {$strip($j) - 0.13}] [expr {$yarr + 0.91}] [expr {$strip($j) + 0.13}] [expr {$yarr + 1.17}]
        }
    }
    foreach {a b} {4 5 8 9} {
        apply $rect m1 $strip($a) [expr {$yarr + 0.3}] $strip($b) [expr {$yarr + 1.8}]
    }
    set span [expr {$top_rs - $yarr}]
    foreach j {0 13} {
        set u $strip($j)
        foreach {p0 p1 v0 v1 w0 w1} [list 0.27 1.12 0.3 0.56 0.75 1.03 \
                [expr {$span - 1.12}] [expr {$span - 0.27}] [expr {$span - 0.56}] [expr {$span - 0.3}] \
                [expr {$span - 1.03}] [expr {$span - 0.75}]] {
            apply $rect m1 [expr {$u - 0.145}] [expr {$yarr + $v0 - 0.03}] [expr {$u + 0.145}] [expr {$yarr + $v1 + 0.03}]
            apply $rect m2 [expr {$u - 0.14}] [expr {$yarr + $p0}] [expr {$u + 0.14}] [expr {$yarr + $p1}]
            lappend cuts via1 [expr {$u - 0.13}] [expr {$yarr + $v0}] [expr {$u + 0.13}] [expr {$yarr + $v1}]
            lappend cuts via2 [expr {$u - 0.14}] [expr {$yarr + $w0}] [expr {$u + 0.14}] [expr {$yarr + $w1}]
        }
        apply $rect m3 [expr {$u - 0.165}] [expr {$yarr + 0.725}] [expr {$u + 0.165}] [expr {$rail + 0.1}]
    }
    foreach j {1 2} net {if_p if_n} {
        lassign [dict get $if_bus $net] b0 b1
        apply $rect m1 [expr {$strip($j) - 0.145}] $b0 [expr {$strip($j) + 0.145}] [expr {$yarr + 0.5}]
        lappend cuts via1 [expr {$strip($j) - 0.13}] [expr {$b0 + 0.12}] [expr {$strip($j) + 0.13}] [expr {$b0 + 0.38}]
    }
    lassign $vcm_bus b0 b1
    foreach j {11 12} {
        apply $rect m1 [expr {$strip($j) - 0.145}] $b0 [expr {$strip($j) + 0.145}] [expr {$yarr + 0.5}]
        lappend cuts via1 [expr {$strip($j) - 0.13}] [expr {$b0 + 0.03}] [expr {$strip($j) + 0.13}] [expr {$b1 - 0.03}]
    }
    apply $rect m2 [expr {$strip(11) - 0.16}] $b0 $width $b1

    # output buses
    foreach net {if_p if_n} {
        lassign [dict get $if_bus $net] b0 b1
        set xs [lsort -real [dict get $riser_x $net]]
        apply $rect m2 [expr {[lindex $xs 0] - 0.3}] $b0 $width $b1
    }

    # Cuts go in last, because paint over a contact can replace it.
    foreach {layer x1 y1 x2 y2} $cuts {
        apply $rect $layer $x1 $y1 $x2 $y2
    }

    # pins
    lassign [dict get $gate_bus lg_p] b0 b1
    set pins [list lg_p metal2 0 $b0 0.5 $b1]
    lassign $lg_n_run b0 b1
    lappend pins lg_n metal2 0 $b0 0.5 $b1
    lappend pins vss metal1 0 [expr {$cy - 0.3}] 0.5 [expr {$cy + 0.3}]
    lappend pins vdd metal3 0 $rail 0.5 [expr {$rail + 1.6}]
    foreach net {fold_n fold_p} {
        set u [expr {$qx + [dict get $fold_pin $net]}]
        lappend pins $net metal3 [expr {$u - 0.165}] 0 [expr {$u + 0.165}] 0.3
    }
    foreach {net span} [concat $if_bus vcm [list $vcm_bus]] {
        lassign $span b0 b1
        lappend pins $net metal2 [expr {$width - 0.5}] $b0 $width $b1
    }
    return $pins
}

# assembly
# The quad sits 2 um above the transconductor, with its fold_p pin over the
# transconductor's. fold_n arrives from the other side, so it crosses fold_p in
# the gap on metal4.
set gap 2.0
set quad_x 0.45
set quad_y [expr {24.3 + $gap}]

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

snap internal
load ronquad_core -silent
draw_gm 0 0
set quad_pins [draw_quadload $quad_x $quad_y]
snap internal

# fold nodes
rect m3 16.47 24.3 16.83 $quad_y
rect m3 25.67 24.3 26.03 25.45
rect m3 15.45 24.95 15.78 $quad_y
rect m3 15.43 24.95 15.80 25.45
rect m4 15.43 24.97 26.05 25.43
rect via3 15.455 25.04 15.775 25.36
rect via3 25.69 25.04 26.01 25.36

# vdd, quad rail down the right side to the transconductor's rail
set rail_y [expr {$quad_y + 31.82}]
rect m3 [expr {$quad_x + 50.7}] $rail_y 54.0 [expr {$rail_y + 1.6}]
rect m3 52.4 23.3 54.0 [expr {$rail_y + 1.6}]
rect via2 52.55 23.45 53.85 24.15

# vss, quad ring down the left side to the transconductor's rail
set vss_y [expr {$quad_y + 4.3}]
rect m1 -2.0 [expr {$vss_y - 0.3}] [expr {$quad_x + 0.5}] [expr {$vss_y + 0.3}]
rect m2 -2.0 [expr {$vss_y - 0.3}] -1.0 [expr {$vss_y + 0.3}]
rect via1 -1.9 [expr {$vss_y - 0.2}] -1.1 [expr {$vss_y + 0.2}]
rect m2 -2.0 0 0 2.0
rect m3 -2.0 0 -1.0 [expr {$vss_y + 0.3}]
rect via2 -1.85 0.2 -1.15 1.8
rect via2 -1.85 [expr {$vss_y - 0.15}] -1.15 [expr {$vss_y + 0.15}]

# ports
foreach {name layer x0 y0 x1 y1} [list \
    vdd   metal2 0    23.3   0.5  24.3 \
    vss   metal2 -2.0 0      -1.0 2.0 \
    g_p   metal2 0    22.65  0.3  23.05 \
    g_n   metal2 0    21.95  0.3  22.35 \
    vbp   metal2 80.7 12.265 81.0 12.595 \
    vsink metal2 80.7 10.95  81.0 11.28] {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}
foreach {name layer x0 y0 x1 y1} $quad_pins {
    if {$name in {lg_p lg_n if_p if_n vcm}} {
        box [format %.3fum [expr {$quad_x + $x0}]] [format %.3fum [expr {$quad_y + $y0}]] \
            [format %.3fum [expr {$quad_x + $x1}]] [format %.3fum [expr {$quad_y + $y1}]]
        label $name c $layer
    }
}

select top cell
drc check
drc catchup
puts "magic drc: [drc listall count total] errors"
file mkdir build/layout
gds write build/layout/ronquad_core.gds
quit -noprompt
