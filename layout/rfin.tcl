source layout/draw.tcl
snap internal
load ronquad_rfin -silent

set width 57.2
set height 49.4
set centre [expr {$width / 2}]

tap_ring p 0 0 $width $height

# coupling units, two a side
# The p units are flipped so that both bottom-plate contact strips face outwards.
set cap sky130::sky130_fd_pr__cap_mim_m3_1
set unit [dict merge [${cap}_defaults] {w 22.2 l 22.2}]
set plate_x [expr {$width - 1.5 - 24.06}]
place_flipped $cap rfin_cc_pb $unit 1.5 1.5
place_flipped $cap rfin_cc_pa $unit 1.5 25.3
place $cap rfin_cc_nb $unit $plate_x 1.5
place $cap rfin_cc_na $unit $plate_x 25.3

# bottom plates joined and down to the pins
mirror m3 1.5 24.0 25.56 25.4
mirror m3 12.5 0 14.5 1.6

# top plates joined across the gap
mirror m4 18.0 23.6 22.0 25.8

# gate ties in one row between the columns
set res sky130::sky130_fd_pr__res_high_po_0p69
set tie_y 27.5
place $res rfin_rb [dict merge [${res}_defaults] {l 15.5 nx 2 guard 0}] \
    [expr {$centre - 0.93}] $tie_y

# gate end of each tie to its top plate and up to the gate pin
set gate_y0 [expr {$tie_y + 0.3}]
set gate_y1 [expr {$tie_y + 1.9}]
# The stack sits on the tie's own contact, because metal3 must keep 1.34 um from the capacitor.
mirror m2 27.72 $gate_y0 28.31 $gate_y1
mirror m3 27.72 $gate_y0 28.31 $gate_y1
mirror m4 23.0 $gate_y0 28.31 $gate_y1
mirror m4 25.86 $gate_y0 26.66 $height

# bias ends joined and up to the bias pin
set bias_y0 [expr {$tie_y + 17.6}]
set bias_y1 [expr {$tie_y + 19.55}]
rect m1 27.72 $bias_y0 29.48 $bias_y1
rect m2 [expr {$centre - 0.4}] [expr {$bias_y0 + 0.1}] [expr {$centre + 0.4}] $height

# cuts last, since later paint can replace a contact
mirror via1 27.885 [expr {$gate_y0 + 0.1}] 28.145 [expr {$gate_y1 - 0.1}]
mirror via2 27.875 [expr {$gate_y0 + 0.1}] 28.155 [expr {$gate_y1 - 0.1}]
mirror via3 27.855 [expr {$gate_y0 + 0.1}] 28.175 [expr {$gate_y1 - 0.1}]
rect via1 [expr {$centre - 0.3}] [expr {$bias_y0 + 0.2}] [expr {$centre + 0.3}] [expr {$bias_y1 - 0.1}]

pin rf_p m3 12.5 0 14.5 0.5
pin rf_n m3 [expr {$width - 14.5}] 0 [expr {$width - 12.5}] 0.5
pin g_p m4 25.86 [expr {$height - 0.5}] 26.66 $height
pin g_n m4 [expr {$width - 26.66}] [expr {$height - 0.5}] [expr {$width - 25.86}] $height
pin vcm_rf m2 [expr {$centre - 0.4}] [expr {$height - 0.5}] [expr {$centre + 0.4}] $height
pin vss m1 0 20.0 0.34 22.0

finish ronquad_rfin
