source layout/draw.tcl
snap internal
load ronquad_ref -silent

set pfet sky130::sky130_fd_pr__pfet_01v8
set nfet sky130::sky130_fd_pr__nfet_01v8

# two channels of metal3 tracks, bottom to top: the lower one for the nmos
# row, the upper one for the pmos row, joined at the left end
set lower {vss sense_s kick_a kick_b drain_a pd en_i pd_i vbn vpg sense}
set upper {pd en_i pd_i vbn vpg sense source_a top_b source_b vdd_start vdd}
set track_y0 8.0
set track_pitch 0.8
set k 0
foreach net $lower {
    dict set track lower $net [expr {$track_y0 + $track_pitch * $k}]
    incr k
}
foreach net $upper {
    dict set track upper $net [expr {$track_y0 + $track_pitch * $k}]
    incr k
}

set nrow_y 4.0
set prow_y [expr {$track_y0 + $track_pitch * $k + 3.6}]
set height [expr {$prow_y + 5.0}]
set risers {}

# a device centred at cx cy, its size read back from magic
proc device {generator name params cx cy} {
    box 0 0 0 0
    magic::gencell $generator $name {*}[dict merge [${generator}_defaults] $params {guard 0}]
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set half_x [expr {($x1 - $x0) / 2}]
    set half_y [expr {($y1 - $y0) / 2}]
    move to [expr {round($cx * 200) - $half_x}] [expr {round($cy * 200) - $half_y}]
    select clear
}

# metal2 from a via1 at x y to the net's track, with via2 there
proc riser {net x y {channel ""}} {
    global track risers
    if {$channel eq ""} {
        set channel [expr {$y > 20 ? "upper" : "lower"}]
    }
    set ty [dict get $track $channel $net]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.14}] [expr {min($y, $ty) - 0.19}] [expr {$x + 0.14}] [expr {max($y, $ty) + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    lappend risers [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
}

# column pitch and gate contact height of the kit's transistors
proc pitch {type l} {
    expr {$l + ($type eq "p" ? 0.30 : 0.29)}
}
proc gate_y {type w} {
    expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}
}

# one transistor row: columns and gate to their tracks, towards the channel
# gate "drain" ties a diode's gates to its middle column, "fill" makes a shorted dummy
proc row_device {type name w l nf columns gate cx cy} {
    global pfet nfet
    set generator [expr {$type eq "p" ? $pfet : $nfet}]
    device $generator $name [list w $w l $l nf $nf] $cx $cy
    set p [pitch $type $l]
    set gy [gate_y $type $w]
    set toward [expr {$cy > 20 ? -1 : 1}]
    set left [expr {$cx - $nf * $p / 2}]
    set right [expr {$cx + $nf * $p / 2}]

    if {$gate eq "fill"} {
        rect m1 [expr {$left - 0.115}] [expr {$cy - $gy - 0.115}] [expr {$right + 0.115}] [expr {$cy + $gy + 0.115}]
        riser [lindex $columns 0] $cx $cy
        return [expr {$right + 1.0}]
    }

    # source and drain columns, via at the channel end
    foreach net $columns k [lsearch -all $columns *] {
        set x [expr {$left + $k * $p}]
        riser $net $x [expr {$cy + $toward * ($w / 2.0 - 0.17)}]
    }

    if {$gate eq "drain"} {
        # staggered contacts of two fingers, each joined to the middle column
        rect m1 [expr {$cx - 0.115}] [expr {$cy - $gy - 0.115}] [expr {$cx + 0.115}] [expr {$cy + $gy + 0.115}]
        rect m1 [expr {$cx - $p / 2 - 0.145}] [expr {$cy - $gy - 0.115}] $cx [expr {$cy - $gy + 0.115}]
        rect m1 $cx [expr {$cy + $gy - 0.115}] [expr {$cx + $p / 2 + 0.145}] [expr {$cy + $gy + 0.115}]
        return [expr {$right + 1.0}]
    }

    # gate straps above and below, joined beside the last column
    set tap_x [expr {$right + 0.55}]
    set first [expr {$left + $p / 2 - 0.145}]
    foreach side {-1 1} {
        set y [expr {$cy + $side * $gy}]
        rect m1 $first [expr {$y - 0.115}] [expr {$tap_x + 0.13}] [expr {$y + 0.115}]
    }
    rect m1 [expr {$tap_x - 0.13}] [expr {$cy - $gy - 0.115}] [expr {$tap_x + 0.13}] [expr {$cy + $gy + 0.115}]
    riser $gate $tap_x [expr {$cy + $toward * $gy}]
    return [expr {$tap_x + 0.75}]
}

# pmos row, vdd well
set x 5.0
foreach {name w l nf columns gate} {
    ref_en_p 2 0.15 1 {vdd en_i} pd
    ref_pd_p 2 0.15 1 {vdd pd_i} en_i
    ref_sw_top_a 4 0.15 1 {vdd source_a} pd_i
    ref_sw_top_b 4 0.15 1 {vdd top_b} pd_i
    ref_clamp_p 1 0.15 1 {vdd vpg} en_i
    ref_p1_dummy_l 1.2 0.18 1 {vdd vdd} fill
    ref_p1 1.2 0.18 2 {source_a vpg source_a} drain
    ref_p1_dummy_r 1.2 0.18 1 {vdd vdd} fill
    ref_su_hold 0.42 0.15 1 {vdd_start sense} en_i
    ref_su_pull 0.42 8 1 {vdd_start sense} vbn
} {
    set span [expr {$nf * [pitch p $l] / 2}]
    set x [row_device p $name $w $l $nf $columns $gate [expr {$x + $span}] $prow_y]
}
set well_a_right [expr {$x + 0.4}]

# xm_p2 in its own well on source_b
set x [expr {$x + 3.5}]
set well_b_left [expr {$x - 1.6}]
foreach {name w l nf columns gate} {
    ref_p2_dummy_l 1.2 0.18 1 {source_b source_b} fill
    ref_p2 1.2 0.18 8 {source_b vbn source_b vbn source_b vbn source_b vbn source_b} vpg
    ref_p2_dummy_r 1.2 0.18 1 {source_b source_b} fill
} {
    set span [expr {$nf * [pitch p $l] / 2}]
    set x [row_device p $name $w $l $nf $columns $gate [expr {$x + $span}] $prow_y]
}
set well_b_right [expr {$x + 0.4}]
set width [expr {$well_b_right + 5.0}]

# wells, each with its own tap ring
foreach {net x0 x1} [list vdd 3.4 $well_a_right source_b $well_b_left $well_b_right] {
    rect nwell $x0 [expr {$prow_y - 3.6}] $x1 [expr {$prow_y + 3.6}]
    tap_ring n [expr {$x0 + 0.3}] [expr {$prow_y - 3.3}] [expr {$x1 - 0.3}] [expr {$prow_y + 3.3}]
    riser $net [expr {$x0 + 0.47}] [expr {$prow_y - 2.8}]
}

# nmos row, on the substrate
set x 5.0
foreach {name w l nf columns gate} {
    ref_en_n 1 0.15 1 {vss en_i} pd
    ref_pd_n 1 0.15 1 {vss pd_i} en_i
    ref_clamp_n 1 0.15 1 {vss vbn} pd_i
    ref_sw_a 2 0.15 1 {drain_a vpg} en_i
    ref_su_sense_sw 1 0.15 1 {vss sense_s} en_i
    ref_su_sense 1 0.5 1 {sense_s sense} vbn
    ref_su_cut1 1 0.15 1 {vpg kick_a} en_i
    ref_su_cut2 1 0.15 1 {kick_a kick_b} en_i
    ref_su_kick 1 0.15 1 {kick_b vbn} sense
    ref_n_dummy_l 2 1 1 {vss vss} fill
    ref_n12 2 1 8 {vss drain_a vss vbn vss vbn vss drain_a vss} vbn
    ref_n_dummy_r 2 1 1 {vss vss} fill
} {
    set span [expr {$nf * [pitch n $l] / 2}]
    set x [row_device n $name $w $l $nf $columns $gate [expr {$x + $span}] $nrow_y]
}

# xr_deg, one strip on the right
set res_x [expr {$width - 2.6}]
set res_y [expr {$height / 2}]
device sky130::sky130_fd_pr__res_high_po_1p41 ref_deg {l 28.37} $res_x $res_y
riser top_b [expr {$res_x - 0.3}] [expr {$res_y + 15.18}] upper
riser source_b [expr {$res_x + 0.3}] [expr {$res_y - 15.18}] upper

# tracks, the jumpers between the channels, substrate ring
dict for {channel nets} $track {
    dict for {net y} $nets {
        rect m3 0 [expr {$y - 0.17}] [expr {$width - 1.0}] [expr {$y + 0.17}]
    }
}
set x 0.9
foreach net $lower {
    if {$net in $upper} {
        set y0 [dict get $track lower $net]
        set y1 [dict get $track upper $net]
        rect m2 [expr {$x - 0.14}] [expr {$y0 - 0.19}] [expr {$x + 0.14}] [expr {$y1 + 0.19}]
        rect via2 [expr {$x - 0.14}] [expr {$y0 - 0.14}] [expr {$x + 0.14}] [expr {$y0 + 0.14}]
        rect via2 [expr {$x - 0.14}] [expr {$y1 - 0.14}] [expr {$x + 0.14}] [expr {$y1 + 0.14}]
        set x [expr {$x + 0.5}]
    }
}
tap_ring p 0 0 $width $height
riser vss 0.17 1.5 lower

# risers that would touch
foreach a $risers {
    foreach b $risers {
        lassign $a xa ya0 ya1 na
        lassign $b xb yb0 yb1 nb
        if {$na ne $nb && abs($xa - $xb) < 0.41 && $ya0 < $yb1 + 0.3 && $yb0 < $ya1 + 0.3} {
            puts "riser clash: $a $b"
        }
    }
}

# ports on the tracks, and the nets that benches read
foreach net {vdd vss pd pd_i en_i vbn vdd_start top_b source_b} {
    set channel [expr {$net in $upper ? "upper" : "lower"}]
    set y [dict get $track $channel $net]
    box [um 0] [um [expr {$y - 0.17}]] [um 0.6] [um [expr {$y + 0.17}]]
    label $net c metal3
}

finish ronquad_ref
