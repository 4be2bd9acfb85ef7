source layout/draw.tcl
snap internal
load ronquad_bias -silent

set cuts {}
array set track {}
array set span {}

proc cut {layer x0 y0 x1 y1} {
    lappend ::cuts [list $layer $x0 $y0 $x1 $y1]
}

# Every row is aligned on the top edge of its diffusion, with the gates contacted on top.
# The m2 tracks run across the row from the top down.
proc row {name kind top nets} {
    set ::rowkind($name) $kind
    set ::rowtop($name) $top
    set k 0
    foreach net $nets {
        set ::track($name,$net) [expr {$top - 0.4 - 0.6 * $k}]
        incr k
    }
    set strap [expr {$top + ($kind eq "p" ? 0.205 : 0.16)}]
    set ::strap($name) $strap
    set ::track($name,gate) [expr {$strap + 0.17}]
}

proc reach {key x} {
    lappend ::span($key) $x
}

# device with its diffusion starting at x, returns the contact column centres
proc device {row name w l nf x} {
    set kind $::rowkind($row)
    set top $::rowtop($row)
    set generator sky130::sky130_fd_pr__${kind}fet_01v8
    set params [dict merge [${generator}_defaults] [list w $w l $l nf $nf guard 0 topc 1 botc 0]]

    # The generator's cell box includes its own n-well, 0.18 um outside the pdiff and 0.31 um
    # below it. An nfet box starts 0.13 um below the diffusion.
    if {$kind eq "p"} {
        place $generator $name $params [expr {$x - 0.18}] [expr {$top - $w - 0.31}]
    } else {
        place $generator $name $params $x [expr {$top - $w - 0.13}]
    }
    set ::bottom($name) [expr {$top - $w}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + 0.145 + $k * ($l + 0.29)}]
    }
    set ::columns($name) $columns
    return [expr {$x + $nf * $l + ($nf + 1) * 0.29}]
}

# contact column down to its track, grown below the diffusion where needed
proc tie {row device index net} {
    set x [lindex $::columns($device) $index]
    set y $::track($row,$net)
    if {$y - 0.16 < $::bottom($device)} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $::bottom($device)
    }
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    reach $row,$net $x
}

# alternate columns to two nets, starting with the first
proc ties {row device first second} {
    set index 0
    foreach x $::columns($device) {
        tie $row $device $index [expr {$index % 2 ? $second : $first}]
        incr index
    }
}

# gate strap over a group of devices
proc strap {row net devices} {
    set x0 [lindex $::columns([lindex $devices 0]) 0]
    set x1 [lindex $::columns([lindex $devices end]) end]
    set y $::strap($row)
    rect m1 [expr {$x0 - 0.115}] $y [expr {$x1 + 0.115}] [expr {$y + 0.34}]
}

# drain column up into the gate strap
proc diode {row device index} {
    set x [lindex $::columns($device) $index]
    rect m1 [expr {$x - 0.115}] $::rowtop($row) [expr {$x + 0.115}] [expr {$::strap($row) + 0.1}]
}

# strap to its own m2 segment
proc lift {row net x} {
    set y $::track($row,gate)
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    reach $row,gate,$net $x
}

# vertical m3 through a list of row and net pairs, a via2 at each
proc riser {x stops} {
    set ys {}
    foreach {row net} $stops {
        if {[string match g:* $net]} {
            set net [string range $net 2 end]
            lift $row $net $x
            set y $::track($row,gate)
        } else {
            set y $::track($row,$net)
            reach $row,$net $x
        }
        cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.18}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.18}] [expr {[lindex $ys end] + 0.25}]
}

proc tracks {} {
    foreach key [array names ::span] {
        set parts [split $key ,]
        set row [lindex $parts 0]
        if {[llength $parts] == 3} {
            set y $::track($row,gate)
        } else {
            set y $::track($key)
        }
        set xs [lsort -real $::span($key)]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.16}]
    }
}

# floorplan
row n1 n 6.2 {sink_bp sink_gp sink_rf vss fold_copy}
row n2 n 14.0 {sink_bp sink_gp sink_rf vbp vgp vcm_rf copy_d fold_copy vss vbn_cm vcm_lo}
row p1 p 21.1 {vdd gp_s cm_s lo_s vcm_lo vbn_cm pd_i}
row p2 p 32.2 {vdd pair_s copy_d level vbp vgp en_i}

# sinks, the cmfb mirror interdigitated and the two vbn sinks together
set x 10.0
set units {}
foreach unit {r0 d0 r1 r2 d1 r3 r4 d2 r5} {
    if {[string index $unit 0] eq "r"} {
        set x [device n1 xm_sink_rf_$unit 5 0.5 2 $x]
        ties n1 xm_sink_rf_$unit vss sink_rf
        lappend units xm_sink_rf_$unit
    } else {
        set x [device n1 xm_cm_diode_$unit 4 0.5 2 $x]
        tie n1 xm_cm_diode_$unit 0 vss
        tie n1 xm_cm_diode_$unit 2 vss
        diode n1 xm_cm_diode_$unit 1
        lappend units xm_cm_diode_$unit
    }
    set x [expr {$x + 0.4}]
}
strap n1 vbn_cm $units
set x [expr {$x + 0.6}]
foreach unit {xm_sink_bp_a xm_sink_gp xm_sink_bp_b} {
    set w [expr {$unit eq "xm_sink_gp" ? 4 : 5}]
    set x [device n1 $unit $w 1 2 $x]
    ties n1 $unit vss [expr {$unit eq "xm_sink_gp" ? "sink_gp" : "sink_bp"}]
    set x [expr {$x + 0.4}]
}
strap n1 vbn {xm_sink_bp_a xm_sink_gp xm_sink_bp_b}

# enable switches and clamps
set x 10.0
foreach {name w drain source} {
    xm_sw_copy 4 copy_d vcm_rf
    xm_sw_rf_a 4 vcm_rf sink_rf
    xm_sw_rf_b 4 vcm_rf sink_rf
    xm_sw_bp 2 vbp sink_bp
    xm_sw_gp 2 vgp sink_gp
} {
    set x [device n2 $name $w 0.15 1 $x]
    ties n2 $name $drain $source
    set x [expr {$x + 0.6}]
}
strap n2 en_i {xm_sw_copy xm_sw_rf_a xm_sw_rf_b xm_sw_bp xm_sw_gp}
set x [expr {$x + 0.6}]
foreach {name drain} {xm_clamp_rf vcm_rf xm_clamp_cm vbn_cm xm_clamp_lo vcm_lo} {
    set x [device n2 $name 1 0.15 1 $x]
    ties n2 $name $drain vss
    set x [expr {$x + 0.6}]
}
strap n2 pd_i {xm_clamp_rf xm_clamp_cm xm_clamp_lo}

# quad replica under the lo feed
set x [device n2 xm_switch_copy_a 3 0.15 1 30.0]
tie n2 xm_switch_copy_a 1 fold_copy
diode n2 xm_switch_copy_a 0
set x [device n2 xm_switch_copy_b 3 0.15 1 [expr {$x + 0.6}]]
tie n2 xm_switch_copy_b 0 fold_copy
diode n2 xm_switch_copy_b 1
strap n2 vcm_lo {xm_switch_copy_a xm_switch_copy_b}

# supply switches and the pmos mirror
set x 10.2
foreach {name w source} {
    xm_sw_top_gp 4 gp_s
    xm_sw_top_cm 4 cm_s
    xm_sw_top_lo_a 5 lo_s
    xm_sw_top_lo_b 5 lo_s
} {
    set x [device p1 $name $w 0.15 1 $x]
    ties p1 $name vdd $source
    set x [expr {$x + 0.6}]
}
strap p1 pd_i {xm_sw_top_gp xm_sw_top_cm xm_sw_top_lo_a xm_sw_top_lo_b}
set x [expr {$x + 0.6}]
set units {}
foreach unit {l0 c0 l1 g0 l2 g1 l3 c1 l4} {
    set name [dict get {l xm_lo_feed c xm_cm_feed g xm_gp_diode} [string index $unit 0]]_$unit
    set x [device p1 $name 5 0.5 2 $x]
    switch [string index $unit 0] {
        l {ties p1 $name lo_s vcm_lo}
        c {ties p1 $name cm_s vbn_cm}
        g {
            tie p1 $name 0 gp_s
            tie p1 $name 2 gp_s
            diode p1 $name 1
        }
    }
    lappend units $name
    set x [expr {$x + 0.4}]
}
strap p1 vgp $units

# replicas of the pair and the tail, then the clamps
set x 10.2
foreach {name source drain} {
    xm_pair_copy_a pair_s copy_d
    xm_pair_copy_b copy_d pair_s
    xm_level_a level vbp
    xm_level_b vbp level
} {
    set x [device p2 $name 3 0.18 1 $x]
    ties p2 $name $source $drain
    set x [expr {$x + 0.6}]
}
strap p2 vcm_rf {xm_pair_copy_a xm_pair_copy_b xm_level_a xm_level_b}
set x [device p2 xm_tail_copy 10 0.5 1 [expr {$x + 0.6}]]
ties p2 xm_tail_copy vdd level
strap p2 vbp xm_tail_copy
set x [expr {$x + 1.2}]
foreach {name drain} {xm_clamp_bp vbp xm_clamp_gp vgp} {
    set x [device p2 $name 1 0.15 1 $x]
    ties p2 $name vdd $drain
    set x [expr {$x + 0.6}]
}
strap p2 en_i {xm_clamp_bp xm_clamp_gp}

# resistors, two series strips each
set res sky130::sky130_fd_pr__res_high_po_1p41
place $res xr_fold [dict merge [${res}_defaults] {l 21.38 nx 2 guard 0}] 0.9 2.1
# The generator rounds l to 10 nm, so the two halves of xr_headroom keep a length on that grid.
place $res xr_headroom_a [dict merge [${res}_defaults] {l 17.57 guard 0}] 4.9 10.31
place $res xr_headroom_b [dict merge [${res}_defaults] {l 17.57 guard 0}] 6.79 10.31
rect m1 0.95 25.8 4.15 27.7
rect m1 4.95 10.0 8.15 11.9
foreach {x y row net} {1.605 4.0 n1 vss 3.495 3.4 n1 fold_copy 5.605 31.8 p2 vdd 7.495 31.2 p2 pair_s} {
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    reach $row,$net $x
}

# connections between rows
riser 12.0 {n1 sink_rf n2 sink_rf}
riser 12.8 {n1 sink_bp n2 sink_bp}
riser 13.6 {n1 sink_gp n2 sink_gp}
riser 33.0 {n1 fold_copy n2 fold_copy}
riser 20.4 {n1 g:vbn_cm n2 vbn_cm p1 vbn_cm}
riser 31.0 {n2 vcm_lo n2 g:vcm_lo p1 vcm_lo}
riser 22.0 {n2 vgp p1 g:vgp p2 vgp}
riser [expr {([lindex $columns(xm_tail_copy) 0] + [lindex $columns(xm_tail_copy) 1]) / 2}] {n2 vbp p2 vbp p2 g:vbp}
riser 11.2 {n2 vcm_rf p2 g:vcm_rf}
riser 10.4 {n2 copy_d p2 copy_d}
riser 14.4 {n2 g:en_i p2 en_i}
riser [expr {([lindex $columns(xm_clamp_bp) 1] + [lindex $columns(xm_clamp_gp) 0]) / 2}] {p2 en_i p2 g:en_i}
riser 12.0 {p1 g:pd_i p1 pd_i}
riser 19.0 {n2 g:pd_i p1 pd_i}

# wells and taps
set right 43.34
set top 34.44
rect nwell 9.0 15.0 42.54 33.74
tap_ring n 9.2 15.2 42.34 33.54
tap_ring p 0 0 $right $top
foreach {x row net} {42.17 p1 vdd 42.17 p2 vdd 43.17 n1 vss 43.17 n2 vss} {
    set y $track($row,$net)
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    reach $row,$net $x
}

# ports on the right edge, vbn straight from its strap
lift n1 vbn 40.0
set pins {p1 vdd vdd p1 pd_i pd_i p1 vcm_lo vcm_lo p1 vbn_cm vbn_cm p2 vbp vbp p2 en_i en_i n2 vcm_rf vcm_rf n1 gate,vbn vbn}
foreach {row key name} $pins {
    reach $row,$key [expr {$right - 0.2}]
}
tracks

# cuts last, since paint over a contact can replace it
foreach {layer x0 y0 x1 y1} [concat {*}$cuts] {
    rect $layer $x0 $y0 $x1 $y1
}
foreach {row key name} $pins {
    set y [expr {[string match gate* $key] ? $track($row,gate) : $track($row,$key)}]
    pin $name m2 [expr {$right - 0.5}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]
}
pin vss m1 20.0 0 21.0 0.34

finish ronquad_bias
