.subckt ronquad_load vdd vss if_p if_n vcm

* loads
* 1.8 kohm in two series segments, 167 um2 of body each, which keeps the load offset near 1.6 mV sigma
xrl_p1 vdd rl_p vss sky130_fd_pr__res_high_po_5p73 l=14.58
xrl_p2 rl_p if_p vss sky130_fd_pr__res_high_po_5p73 l=14.58
xrl_n1 vdd rl_n vss sky130_fd_pr__res_high_po_5p73 l=14.58
xrl_n2 rl_n if_n vss sky130_fd_pr__res_high_po_5p73 l=14.58

* common-mode sense
* 100.5 kohm each in six series segments
xrs_p1 if_p rs_p1 vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_p2 rs_p1 rs_p2 vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_p3 rs_p2 rs_p3 vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_p4 rs_p3 rs_p4 vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_p5 rs_p4 rs_p5 vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_p6 rs_p5 vcm vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_n1 if_n rs_n1 vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_n2 rs_n1 rs_n2 vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_n3 rs_n2 rs_n3 vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_n4 rs_n3 rs_n4 vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_n5 rs_n4 rs_n5 vss sky130_fd_pr__res_high_po_0p35 l=15.86
xrs_n6 rs_n5 vcm vss sky130_fd_pr__res_high_po_0p35 l=15.86

.ends ronquad_load
