source layout/draw.tcl
snap internal
load ronquad_loin -silent

set width 57.6
set height 25.6
set centre [expr {$width / 2}]

tap_ring p 0 0 $width $height

# coupling units
# The p unit is flipped so that both bottom-plate contact strips face outwards.
set cap sky130::sky130_fd_pr__cap_mim_m3_1
set unit [dict merge [${cap}_defaults] {w 22.2 l 22.2}]
place_flipped $cap loin_cc_p $unit 1.5 1.5
place $cap loin_cc_n $unit [expr {$width - 1.5 - 24.06}] 1.5

# bottom plates down to the pins
mirror m3 12.5 0 14.5 1.6

# gate ties in one row, outer segments on the gates, inner ones on the bias
set res sky130::sky130_fd_pr__res_high_po_0p69
set tie_y 3.0
place $res loin_rb [dict merge [${res}_defaults] {l 15.5 nx 4 guard 0}] \
    [expr {$centre - 2.1}] $tie_y
set outer_x0 [expr {$centre - 2.05}]
set outer_x1 [expr {$centre - 1.46}]
set inner_x0 [expr {$centre - 0.88}]
set inner_x1 [expr {$centre - 0.29}]

# segments in series at the bottom
mirror m1 $outer_x0 [expr {$tie_y + 0.3}] $inner_x1 [expr {$tie_y + 1.9}]
foreach net {rb_p rb_n} x [list $outer_x1 [expr {$width - $outer_x1}]] {
    box [um $x] [um [expr {$tie_y + 1.0}]] [um $x] [um [expr {$tie_y + 1.0}]]
    label $net c m1
}

# gate end up to its top plate and the gate pin
# The stack sits on the tie's own contact, because metal3 must keep 1.34 um from the capacitor.
set top_y0 [expr {$tie_y + 17.6}]
set top_y1 [expr {$tie_y + 19.55}]
mirror m2 $outer_x0 $top_y0 $outer_x1 $top_y1
mirror m3 $outer_x0 $top_y0 $outer_x1 $top_y1
mirror m4 23.0 $top_y0 $outer_x1 $top_y1
mirror m4 $outer_x0 $top_y0 $outer_x1 $height

# bias ends joined and up to the bias pin
rect m1 $inner_x0 $top_y0 [expr {$width - $inner_x0}] $top_y1
rect m2 [expr {$centre - 0.4}] [expr {$top_y0 + 0.1}] [expr {$centre + 0.4}] $height

# cuts last, since later paint can replace a contact
set gate_x [expr {($outer_x0 + $outer_x1) / 2}]
set cut_y0 [expr {$top_y0 + 0.1}]
set cut_y1 [expr {$top_y1 - 0.1}]
mirror via1 [expr {$gate_x - 0.13}] $cut_y0 [expr {$gate_x + 0.13}] $cut_y1
mirror via2 [expr {$gate_x - 0.14}] $cut_y0 [expr {$gate_x + 0.14}] $cut_y1
mirror via3 [expr {$gate_x - 0.16}] $cut_y0 [expr {$gate_x + 0.16}] $cut_y1
rect via1 [expr {$centre - 0.3}] [expr {$top_y0 + 0.2}] [expr {$centre + 0.3}] $cut_y1

pin lo_p m3 12.5 0 14.5 0.5
pin lo_n m3 [expr {$width - 14.5}] 0 [expr {$width - 12.5}] 0.5
pin lg_p m4 $outer_x0 [expr {$height - 0.5}] $outer_x1 $height
pin lg_n m4 [expr {$width - $outer_x1}] [expr {$height - 0.5}] [expr {$width - $outer_x0}] $height
pin vcm_lo m2 [expr {$centre - 0.4}] [expr {$height - 0.5}] [expr {$centre + 0.4}] $height
pin vss m1 0 12.0 0.34 14.0

finish ronquad_loin
